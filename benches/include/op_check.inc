* Operating-point check: no node more than 0.1 V below vss or above vdd
* Include this file ahead of the deck's own .control. Then, in the deck's .control:
*   op_check_tran                 after each tran, for the transient's own first point
*   print all > op_check.txt      right after an op that saves every node (no save
*   op_check_op                   before it)
* Either one prints an error and ends ngspice when a node, inner nodes of
* subcircuits and of the kit's resistor models included, lies beyond the rails.
*
* A transient's first point is read from the node table that ngspice prints in
* batch mode, so every node is checked without saving any. The whole-channel
* benches need this, since an op before their transient stops the correlator's
* co-simulation. ngspice must run in batch mode with its output in a file
* (signoff's runs, or ngspice -b deck.sp > deck.log with ROOT exported),
* line-buffered where the run goes on after the check (stdbuf -oL).
*
* 0.1 V is far above the solver's tolerances and well short of a junction's
* forward drop, so a node that far out is never a state of the circuit. The
* false operating point of res_xhigh_po sat hundreds of volts out.

vop_check_vdd op_check_vdd 0 dc {vdd}

* The script is linked into the run folder, because ngspice lowercases alias
* lines and a path in them breaks wherever the project's path holds capitals.
* Shell lines keep their case.
.control
set op_check_pid = "$$"
shell ln -sf $ROOT/scripts/op_check.py op_check.py
alias op_check_tran shell python3 op_check.py log /proc/$op_check_pid/fd/1 || kill $op_check_pid
alias op_check_op shell python3 op_check.py print op_check.txt || kill $op_check_pid
.endc
