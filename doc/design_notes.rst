coewake design notes
####################

These notes explain how coewake is built, sized and drawn, and record the figures that the sign-off does not hold as rows. Every figure names the run that gave it and says whether it comes from the schematic netlists or from the extracted layout. The detector pair and the OTA are drawn (the core), and every bench of the sign-off simulates them extracted, with capacitance only. fbnet, the slicer and the reference are simulated from their schematics, with junction areas and estimated wire loads. Figures from before the core was drawn are marked as schematic.

Channel
=======

The carrier reaches the main detector's gate ``rf`` through the off-core L-match. The detector is a source follower in weak to moderate inversion with a hold capacitor, so its source rises by the rectified step while the carrier is on. The replica detector, with its gate on ``vgate``, sits a designed threshold above the main detector's idle level. fbnet and the OTA amplify ``det - ref`` by 29.5 dB, and the slicer samples the result on every rising clock edge. A carrier drives ``outn`` above ``outp``, so the slicer's ``inp`` is wired to ``outn``.

.. list-table:: Operating levels at tt (``amp_loop`` and ``startup`` benches)
   :header-rows: 1

   * - Node
     - Level
   * - ``vgate``, ``vcm``
     - 0.85 V
   * - ``det``, ``ref``
     - about 0.30 V (0.23 V at ss_cold, 0.35 V at ff_hot)
   * - OTA outputs
     - ``vcm``, with ``outp - outn`` at about +0.2 V idle

Detector pair
=============

Each detector is nfet_01v8 in an isolated p-well over deep n-well, biased by a sink mirrored from ``ibias``. The main detector is six units of W 7 / L 1.25 um with its body tied to its source, on five 1 uA sink units. The replica is seven of the same units on six sink units, and its body sits on a resistor tap rather than on ``ref``. Both carry a 5 pF MIM hold capacitor, which gives a time constant near 44 ns with the follower's gm. Each hold capacitor is four 25 um units, because the kit's MIM generator draws at most 30 um a side and clamps a larger value with only a message. The sinks are repeated W 4 / L 8 units at 1 uA each, in strong inversion, so their mismatch adds little.

The slope factor of these devices at 5 uA is near 1.7, higher than the textbook weak-inversion value, because the detectors sit in moderate inversion. The gate-to-body capacitance also couples some of the carrier into the source once the body is tied to it, which is why the hold capacitor is large.

Threshold over temperature
--------------------------

The step of a 60 mV carrier falls from 18.3 mV at -40 C to 14.3 mV at 85 C, so the threshold must fall by about 16 uV/K to stay at half of it. A replica that differs from the main detector only in its current density gives nUT ln k, which rises with temperature. The first design used a 7:6 width ratio at equal currents, and its threshold rose from 5.7 to 8.0 mV, 31% of the step when cold and 57% when hot.

The replica's p-well now sits on a tap of a divider across the replica's own gate-source voltage: 6 res_high_po units from ``ref`` to the tap and 84 from the tap to ``vgate`` (0.35 x 82 um each, 7.4 Mohm in all at tt). The well is therefore forward-biased by 6/90 of Vgs, about 36 mV at tt, and the replica's threshold voltage drops by gmbs/gm of that, so ``ref`` rises by about 9 mV. This part follows Vgs, which falls by about 0.8 mV/K. On its own it falls a little slower than the step (a ratio of 1.17 between -40 and 85 C against the step's 1.28), so the replica also runs 36/35 denser than the main detector (seven units on six sinks against six on five), which takes a small PTAT part, nUT ln(36/35), back off. The result holds theta between 0.49 and 0.51 over ss, tt and ff at -40, 27 and 85 C for det_pair alone (operating points of the schematic with ideal ``vgate``).

The threshold depends on a resistor ratio and on Vgs, so neither the resistor corner nor the bias current moves it much. With 0.77, 1 and 1.28 uA into ``ibias`` (the reference's spread over the corners) it moved by at most 0.12 mV at any of the nine corners. The divider takes 70 to 76 nA from ``vgate`` into ``ref`` (ff_hot to ss_cold), about 1.2% of the replica's current, and its ratio error moves the threshold by about 0.01 mV (a 0.2% ratio sigma). The body node also carries the replica's drain junction leakage, 0.84 nA at ff_hot, which reached ``ref`` through the tied body before.

The tap is a high-impedance node (0.5 Mohm), and the replica's drain junctions and p-wells couple ``vdd`` onto it, which the body effect passes on to ``ref``. Without a bypass, a ripple on ``vdd`` reached ``det - ref`` at -31 dB near 2 MHz, against -56 dB at worst for the tied body of the first design (AC runs of det_pair alone, extracted, at tt). A 1.3 pF MIM unit from the tap to ``ref`` (Cbody) holds the body to ``ref`` above 0.2 MHz and brings the worst case to -43 dB near 1 MHz and -59 dB at 100 MHz. Tying the deep n-well to ``vgate`` instead of ``vdd`` would remove the p-wells' 34 fF as well and gave -50 dB, but it loads the reference's ``vgate`` with the well's junction, so it was left out.

A threshold at half the step costs delay when cold, where the first design's sat at 31%. At ss_cold the chain now takes 391 ns from the carrier's edge to the threshold at 60 mV and 516 ns at 50 mV, and the flag came 0.656 us after the frame in both runs (``wake`` and ``wake50``, core extracted). At ff_hot and 50 mV the chain takes 366 ns. The 391 ns at 60 mV is past the latency budget's 375 ns for the chain, so the flag delay at the worst slicer phase at ss_cold can reach about 0.77 us, inside the specification's 1 us, and ``make phases`` found 0.749 us at the worst phase (Frame timing).

.. list-table:: Detector threshold and step, det_pair alone extracted, 60 mV peak (``det_margin``, mV)
   :header-rows: 1

   * - Corner
     - Threshold
     - Step
     - theta
     - Lower margin
     - Upper margin
   * - ss_cold
     - 9.33
     - 18.41
     - 0.507
     - 9.33
     - 9.09
   * - tt
     - 8.10
     - 16.04
     - 0.505
     - 8.10
     - 7.94
   * - ff_hot
     - 7.07
     - 14.15
     - 0.500
     - 7.07
     - 7.08

At 1.62 V, -40 C and ss, with ``vgate`` at the reference's 0.839 V and 0.75 uA into ``ibias``, an operating point of det_pair alone puts ``det`` at 0.236 V. The sinks then have 0.236 V across them against a Vdsat of 0.087 V, a margin of 0.149 V, and the detectors have 1.38 V against 0.039 V.

Both margins must be at least four offset sigmas. ``make margins`` takes the step from det_pair alone and the chain's own threshold at the gate, and over ss, tt and ff at -40, 27 and 85 C it gave theta between 0.49 and 0.52 at 60 mV, with both margins at 7.8 sigmas of 0.89 mV or more (Corners). At 50 mV the step shrinks roughly with the square of the amplitude, to 10.0 to 10.2 mV at 85 C, and the upper margin there is 2.8 to 2.9 mV, 3.1 to 3.3 sigmas, against 1.8 to 2.1 sigma with the first design's 7:6 ratio. Four sigmas at 50 mV would need an offset sigma of 0.72 mV, so those margins are printed as stretch figures. The datasheet states this limit of the stretch level, with the model's chance of a missed wake-up.

Amplifier
=========

The amplifier is a fully differential folded-cascode OTA (``schematic/ota.sch``) closed by a
resistive feedback network (``schematic/fbnet.sch``) to a gain of 31.5, just under 30 dB. It takes
the detector outputs ``det`` and ``ref`` near 0.3 V and drives the slicer inputs around ``vcm``,
about 0.8 V. With no carrier, ``ref`` sits 5.5 to 7.5 mV above ``det`` in the ``amp_loop``
bench, so the idle output ``outp - outn`` is +0.16 to +0.22 V. A 60 mV carrier lifts ``det`` past
``ref`` and swings the output negative.

OTA
---

A PMOS input pair folds into NMOS current sinks. NMOS cascodes carry the folded current up to
the outputs, and PMOS cascode loads close the stack from ``vdd``. The pair's drains fold into the
opposite branch, so ``outp - outn`` follows ``inp - inn``. The tail carries 14 uA (7 uA a side),
the sinks 9 uA each and the loads 2.5 uA each, which leaves 2 uA in each cascode branch.

Common-mode feedback senses the outputs through two 20 Mohm ``res_xhigh_po`` strings bypassed by
matched 64 fF MIM capacitors. An NMOS differential pair compares the midpoint ``cmsense`` with
``vcm``. Its sense side takes current out of the PMOS load nodes, about 0.5 uA a side at
balance, so a high output common mode takes current from the loads and pulls the outputs down.
We inject there rather than at the sinks because the sink gates carry over 2 pF and would put a
slow pole in the common-mode loop. The error amplifier's tail of 2 uA sets the correction range
to about ±0.5 uA a side.

Every bias comes from the 1 uA ``ibias`` input through a weak-inversion NMOS diode. Mirrors that
set currents the common-mode balance depends on are built from repeated identical units, because
the binned models give different current densities for different widths and finger counts. The
bias devices that feed the sink and tail diodes are large (192 um2) for the same reason, since
their mismatch moves the common-mode balance directly. The cascode gates come from long diodes,
a composite NMOS diode 40 um long for ``vcn`` and a PMOS diode 20 um long for ``vcp``.

Note that pfet_01v8 has a threshold near 1 V in the kit, and its gm/ID in these models stays
around 17 to 21 over two decades of current density. True weak inversion (gm/ID above 25) would
need the pair over 3000 um wide at 7 uA, and the input capacitance would then set the closed-loop
bandwidth far below 1 MHz. The pair therefore runs at gm/ID 18.5 at tt, 340 um2 a side
(W 680 um, L 0.5 um), which gives 0.45 mV of offset for the pair alone.

Groups at tt (27 C, 1.8 V), from an operating point with ideal inputs:

================================  ========  ==========  =======  =====
Group                             Device    W / L (um)  Current  gm/ID
================================  ========  ==========  =======  =====
Input pair                        pfet      680 / 0.5   7.1 uA   18.5
Tail, 14 units                    pfet      24 / 8      1.0 uA   14.1
Folding sinks, 9 units a side     nfet      2.5 / 18    1.0 uA   7.7
NMOS cascodes                     nfet      4 / 1       2.0 uA   19.7
PMOS loads, 5 units a side        pfet      5 / 16      0.5 uA   8.6
PMOS cascodes                     pfet      20 / 0.5    2.0 uA   17.7
CMFB pair, 2 + 2 devices          nfet      20 / 2      0.5 uA   24.2
CMFB tail and bias mirrors        nfet      10 / 4      0.5 uA   22.2
``vcn`` diode, two in series      nfet      0.6 / 20    0.5 uA   4.6
``vcp`` diode                     pfet      1.2 / 20    0.5 uA   3.8
================================  ========  ==========  =======  =====

The gm/ID tables in ``gmid/`` (``make gmid``) cover these lengths at tt, ss (-40 C) and ff
(85 C) for a 10 um wide device at a drain-source voltage of 0.6 V.

The OTA draws 23.6 uA from ``vdd`` at tt (22.6 uA at ss_cold, 24.3 uA at ff_hot), plus the 1 uA
that the reference sources into ``ibias``.

Headroom
--------

The stack is tightest at 1.62 V, -40 C and ss. The margins below are ``|Vds| - |Vdsat|`` from the
operating point of the ``ota_ol`` deck at ss_cold, with the inputs at 0.32 V and the outputs at
0.73 V (the bench's ``vcm`` divider gives 0.72 V at 1.62 V). The run is
``signoff sim signoff/coewake.toml ota_ol --corner ss_cold``, with the device operating points
printed from its deck.

==================  ========  ==========  =======
Device              abs(Vds)  abs(Vdsat)  Margin
==================  ========  ==========  =======
Input pair          0.924 V   0.036 V     0.888 V
Tail                0.325 V   0.088 V     0.237 V
Folding sinks       0.371 V   0.174 V     0.196 V
NMOS cascodes       0.359 V   0.061 V     0.298 V
PMOS loads          0.362 V   0.167 V     0.195 V
PMOS cascodes       0.528 V   0.051 V     0.477 V
CMFB sense devices  1.127 V   0.035 V     1.091 V
CMFB tail           0.132 V   0.044 V     0.087 V
``vcp`` bias sink   0.092 V   0.044 V     0.048 V
==================  ========  ==========  =======

The tail keeps 0.24 V at this corner, against the 0.15 V asked for. The input pair's source sits
at 1.29 V, so ``vdd`` less the input common mode (1.30 V) exceeds ``|Vgs|`` of 0.97 V by 0.32 V.
The PMOS stack (loads, cascodes and the ``vcp`` diode) uses nearly the whole supply at this
corner, which is why the PMOS cascodes have a short channel. The outputs can swing down to about
0.43 V and up to about 1.2 V here.

Feedback network
----------------

``fbnet`` uses ``res_high_po`` rather than ``res_xhigh_po``. For the same ratio match it needs
about a quarter of the area, and so adds about a quarter of the substrate capacitance. It is
also linear, and it keeps its temperature coefficient in ngspice. All resistors are units
0.35 um wide and 89.4 um long (90.0 kohm).

=========================  =====================================================
Element                    Value
=========================  =====================================================
C_in (pair Cgg, measured)  0.94 pF at tt, 1.02 pF at ss_cold, 0.93 pF at ff_hot
Rin                        2 units, 180 kohm, 63 um2, 0.27% sigma
Rf                         63 units in series, 5.67 Mohm, ratio 31.5
Cf                         MIM 5.1 x 5.1 um, 55 fF
=========================  =====================================================

Rin C_in is 170 ns. We chose Rin a little above the 160 kohm that 160 ns would give, so that the
DC current from the outputs into the detectors stays under 0.1 uA at the low resistor corner.
With the outputs at 0.8 V and the detectors at 0.3 V, it is 85 nA at tt, 80 nA at ss_cold and
94 nA at ff_hot. At the real idle point the ``det`` side carries more, because ``outp`` sits
above ``vcm``. There it is 101 nA at tt, 80 nA at ss_cold and 127 nA at ff_hot (the bench's
``vcm`` is 0.88 V at 1.98 V). In the whole chain, where ``vgate`` follows ``vcm`` and Rf carries
a detector's Vgs, ``make fbnet-current`` measured 93 to 132 nA into ``det`` over ss, tt and ff at
-40, 27 and 85 C, 1.77 to 2.83% of the detector's sink current against the plan's 2%, with the
threshold at the gate moved by 0.05 mV at most (fbnet current).

Cf is not C_in / 31.5 (30 fF). Rf's own capacitance to substrate, about 200 fF spread along
5.7 Mohm, makes it a distributed RC line with a time constant near 1 us. At 1 MHz the line delays
and weakens the feedback, and with 30 fF the closed-loop response peaked by 4.4 dB. A
first-order view of the line is a negative capacitance of a sixth of its own across it, so we
added about 25 fF and then settled Cf on the simulated response. The feedback factor is
therefore flat at low frequency and rises above 1 MHz, which only adds phase margin. The
junctions between resistor units are short jumpers and carry no wire load of their own, because
the model already gives each unit about 3 fF to substrate.

Limiter and fall sink
---------------------

A strong carrier used to break the channel in two ways, and fbnet now holds a cure for each. Both parts are biased by one 0.5 uA mirror unit of the reference (``ibias_fb``), take 4.0 uA at tt together with that unit (limiter_dc deck), and stay off in normal reception, so the drawn OTA and det_pair are unchanged.

The limiter keeps the OTA from steering its whole tail. A PMOS pair compares two taps of the feedback strings, ``rf_n[44]`` (44 units from ``inn`` towards ``outp``) against ``rf_p[8]``. Because the taps sit at different fractions of the strings, the pair balances at outn - outp = 1.38 (vcm - inp), about 0.73 V at tt and 0.68 V at ff_hot, and no current is spent on an offset. A 0.5 uA sink takes the active device's current until it passes half the 1 uA tail, so the 60 mV swing (about 0.5 V) leaves the output mirror off, and beyond the knee six output units sink up to 3 uA from ``inn``. Sinking from ``inn`` alone opposes the step on ``det`` and leaves the input common mode where it was. Six dummy units on ``inp``, held off, match its leakage and load.

The fall sink adds current on ``det`` alone while det - ref is above about 0.13 V. A second PMOS pair compares ``ref`` with ``det``, with its active source 90 mV under the other (1 uA through one 90 kohm unit), and the same dead zone as the limiter. Twenty output units then sink 7 to 14 uA from ``det`` over the corners, about twice the detector's own sink. Clamping ``det`` against ``ref`` would not help, because the clamp's follower lifts ``ref`` and both fall together.

The overload deck sends 1, 0, 1 at 600 mV peak at the gate after a calibration burst at the same level, with the chain started at its operating point and no correlator. It counts the slicer decisions of the lone 0 and the lone 1 as the correlator samples them, and checks every decision against the sign of the slicer input. ``det`` counts as back once it is within 5 mV of its level before the bits. Before the bits the deck prints the state of the chain at rest, whatever it is: the output common mode's distance from ``vcm`` (``overload_settled_cm``, 3.2 to 6.9 mV over the corners) and how many of the four slicer decisions read 1 (``overload_settled_ones``, none at every corner). It counts the lone bits only when both rows hold, so a chain that has latched fails its rows rather than voiding the run or reading a count that passes.

.. list-table:: Overload deck at 600 mV, core extracted, before and after the cure
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss_cold before
     - ss_cold after
     - ff_hot before
     - ff_hot after
   * - Lone 0 samples (at least 5)
     - 1
     - 8
     - 0
     - 7
     - 3
     - 8
   * - Lone 1 samples (at least 6)
     - 8
     - 8
     - 8
     - 8
     - 8
     - 8
   * - det above ref at its peak
     - 478 mV
     - 438 mV
     - 491 mV
     - 461 mV
     - 467 mV
     - 420 mV
   * - det back after the 1
     - 0.67 us
     - 0.37 us
     - 0.96 us
     - 0.50 us
     - 0.50 us
     - 0.27 us
   * - Slicer input back below 0
     - 1.75 us
     - 0.22 us
     - 2.27 us (a)
     - 0.29 us
     - 1.38 us
     - 0.20 us
   * - Peak of ref above its rest
     - 15.5 mV
     - 9.4 mV
     - 10.5 mV
     - 9.2 mV
     - 15.7 mV
     - 8.6 mV
   * - OTA inputs apart at most
     - 389 mV
     - 129 mV
     - 403 mV
     - 167 mV
     - 373 mV
     - 109 mV

(a) At ss_cold before the cure the slicer input stayed high into the next 1, so this figure comes from the same deck with the second 1 left out.

Before the cure the stretch had two parts of about equal size at tt: ``det`` came back 0.67 us after the 1 ended, and the outputs, at 0.08 and 1.78 V with the inputs 389 mV apart, crossed back 1.1 us later. With the cure the inputs stay within 110 to 170 mV and the slicer input is back 0.2 to 0.3 us after the carrier stops, but the outputs still reach the rails.

The limiter does not keep the loop closed through a 600 mV bit. At ss_cold ``outp`` falls to 0.046 V and ``outn`` rises to 1.607 V during the first 1, with the OTA's inputs 170 mV apart (overload deck at ss_cold on 8b199b0, core extracted). With its outputs at the rails the amplifier no longer holds its inputs together, so the recovery rests on the fall sink, which takes ``det`` down as soon as the carrier stops. The limiter's part is to shorten the outputs' return after that. With the limiter dead (its tail's gate on ``vdd``, the planted fault ``limiter_tail_off``) the lone 0 reads only 1, 3 and 4 samples at ss_cold, tt and ff_hot (the patched copy in signoff's fault check on db3c1d4, core extracted). With both parts it reads 7 samples at ss_cold, against the row's 5, and 8 at tt and ff_hot.

The margin of two samples at ss_cold is spent by about 0.9 V at the gate. ``make overload-levels`` runs the overload deck at ss_cold from 600 mV to 2 V, with the calibration burst scaled to each level (``doc/sweeps/overload-levels.txt``, run on 62291b5 at the earlier time steps, ``trtol=0.5`` and breakpoints every 0.5 ns, core extracted). Returns are counted from the end of the first 1.

.. list-table:: Overload deck above 600 mV at ss_cold, core extracted
   :header-rows: 1

   * - Level set (mV)
     - At the gate (mV)
     - Lone 0 (at least 5)
     - Lone 1 (at least 6)
     - det back (us)
     - Slicer input back below 0 (us)
     - OTA inputs apart at most (mV)
     - outp lowest (V)
     - outn highest (V)
   * - 600
     - 607
     - 7
     - 8
     - 0.50
     - 0.29
     - 170
     - 0.046
     - 1.607
   * - 800
     - 799
     - 6
     - 8
     - 0.51
     - 0.64
     - 277
     - 0.032
     - 1.610
   * - 900
     - 891
     - 5
     - 8
     - 0.58
     - 0.83
     - 334
     - 0.029
     - 1.611
   * - 1000
     - 984
     - 4
     - 8
     - 0.68
     - 1.08
     - 393
     - 0.021
     - 1.611
   * - 1300
     - 1237
     - 3
     - 8
     - 0.89
     - 1.42
     - 557
     - 0.015
     - 1.614
   * - 1600
     - 1465
     - 2
     - 8
     - 1.04
     - 1.58
     - 820
     - 0.016
     - 1.615
   * - 2000
     - 1794
     - 2
     - 8
     - 1.13
     - 1.68
     - 988
     - 0.016
     - 1.614

The lone 0 reads 5 samples at 900 mV set (891 mV at the gate) and 4 at 1 V set (984 mV), and the lone 1 reads 8 at every level. The amplifier's return goes first. At 800 mV ``det`` is back as soon as at 600 mV, but the OTA's inputs are 277 mV apart against 170 mV, and the slicer input takes 0.64 us to come back against 0.29 us, because the limiter's current, 2.0 uA at most at ss_cold (``make limiter-sweep``), falls further short of what Rin carries as ``det`` rises higher (637 mV above ``ref`` against 458 mV). From 900 mV on ``det`` comes back later too. The chain had settled before the bits in every run, with at most 26 mV of common-mode error and no 1 from the slicer.

Neither part moves the small-signal chain. At tt the slicer-input step of the same deck at 60 mV is 458.20 mV without and 460.93 mV with the cure (+0.6%), and at 50 mV 323.33 and 322.44 mV (-0.3%). At 60 mV it is 559.10 and 561.37 mV at ss_cold (+0.4%), and 384.88 and 383.83 mV at ff_hot (-0.3%). The offset deck's sigma over 30 samples at tt and 27 C is 0.885 mV without and 0.877 mV with the cure. The new devices take mismatch draws of their own, so a sample's draws on the other devices are not the same in the two runs, and single samples moved by up to 0.5 mV. ``make limiter-sweep`` sweeps det - ref through fbnet and the OTA in DC (``doc/sweeps/limiter-sweep.txt``). At 20 mV, above any small-signal level, the limiter leaks 0.255 nA into ``inn`` at ff_hot against its dummy's 0.009 nA on ``inp``, and the fall sink 0.079 nA into ``det``. Nothing is added on ``ref`` but a gate. The OTA's tail keeps 192 mV of Vds - Vdsat at 0.55 V at ss_cold, with the input common mode at its highest. The sweep also shows the limiter's limit: at 0.55 V in DC its 2.0 to 3.0 uA do not match the 3 uA that Rin carries, so the outputs reach the rails and the output cascodes leave saturation. In the transient the fall sink takes ``det`` down as soon as the carrier stops, and that is why the lone bits read right. ota_ol, amp_loop and cmfb_loop are unchanged to within 0.5 degrees and 0.01 dB with the limiter in place.

CMFB values
-----------

==========================  =============================================
Element                     Value
==========================  =============================================
Divider, each side          4 x ``res_xhigh_po`` 0.35 x 680 um, 20.1 Mohm
Bypass, each side           MIM 5.5 x 5.5 um, 64 fF
Sense gates on ``cmsense``  about 330 fF
==========================  =============================================

The divider, its bypass capacitors and the sense gates form a doublet near 35 kHz (pole) and
125 kHz (zero), a decade below the common-mode crossover, so it costs no phase there. The
divider nodes were checked in every corner's operating point and sit at the output common mode,
so none of the ``res_xhigh_po`` units lands on a false operating point.

Benches
-------

All three benches load the OTA outputs with the ``slicer`` cell, its clock held low. A PMOS
mirror in the bench delivers the 1 uA bias currents and fbnet's 0.5 uA, and ``vcm`` comes from a 225 k / 180 k
divider of ``vdd`` (0.8 V at 1.8 V, 100 kohm source resistance).

``ota_ol`` biases the inputs at 0.32 V. A 1 GH choke from a servo closes the loop at DC only,
so the outputs sit at ``vcm``, and a 1 F capacitor couples the test signal to ``inn``.

``amp_loop`` instantiates ``det_pair``, ``fbnet`` and the OTA. A slow servo stands in for the
reference and sets ``vgate`` (through 100 kohm, with 1 nF to ground) so that ``ref`` sits at
0.31 V at every corner. The loop is opened at both OTA inputs at once, driven in antiphase, with
Tian's double injection (a series voltage source and a shunt current source at each input). A
plain inductor break would drop the pair's 0.94 pF from the feedback node and misstate the
feedback factor. The closed-loop gain and bandwidth are measured from ``det - ref`` to
``outp - outn``, which leaves the detectors' own hold-capacitor pole out of the figure.

``cmfb_loop`` cannot open the common-mode loop at the OTA's pins, since the divider and the error
amplifier are both inside the cell. It drives ``vcm``, the error amplifier's other input, and
reads ``cmsense``. With r = v(cmsense) / v(vcm), and f the same ratio with the outputs shorted
for AC (the feedthrough from ``vcm`` through the pair's tail and gate capacitance), the loop gain
is (r - f) / (1 - r). As a check, the loop was opened inside a scratch copy of the OTA netlist at
the sense gates and measured with Tian's method there. That gave 106, 105 and 104 degrees at tt, ss_cold
and ff_hot, within 3 degrees of the bench's figures.

Results
-------

These figures come from the drawn OTA and det_pair, extracted, with fbnet and the slicer from their
schematics, by ``signoff sim signoff/coewake.toml BENCH --corner CORNER`` for each bench and corner.

=========================  =====  =======  ======  =====
Figure                     tt     ss_cold  ff_hot  Row
=========================  =====  =======  ======  =====
``ota_ol.gain_db``         66.7   68.3     65.4    >= 50
``ota_ol.idd_ua``          23.5   22.5     24.2
``amp_loop.pm_deg``        117.6  114.7    101.7   >= 60
``amp_loop.loop_gain_db``  25.0   26.2     24.2
``amp_loop.acl_db``        29.46  29.53    29.40
``amp_loop.bw_mhz``        0.79   0.68     0.96
``cmfb_loop.pm_deg``       103.4  103.9    97.4    >= 45
=========================  =====  =======  ======  =====

The closed-loop gain is 5.7% under the resistor ratio, mostly because of the DC loop gain of 25 dB.
Rf's 5.7 Mohm, not the CMFB divider, is the main load that limits that loop gain. The closed-loop
response peaks by 0.46, 0.68 and 0.30 dB at tt, ss_cold and ff_hot.

Extracted, the amplifier's loop crosses unity at 1.05, 1.95 and 0.99 MHz (tt, ss_cold, ff_hot)
and the common-mode loop at 0.49, 0.66 and 0.42 MHz. On the schematic netlists (the same runs with
``--schematic``) the two crossed at 4.9, 5.2 and 4.6 MHz and at 1.4, 1.5 and 1.1 MHz, with phase
margins of 98.0, 94.4 and 102.3 degrees, and the closed-loop bandwidth was 0.89, 0.74 and 1.10 MHz.
The outputs' wiring sets the difference: each output net carries about 140 fF in the extraction,
25 fF of it to the other output and 19 to 27 fF each to a PMOS cascode's source, a folding
node, the load gate line and the CMFB amplifier's tail. With
the output nets' capacitors removed from a scratch copy of the extracted OTA, the loop crossed at
4.0 MHz again at tt. The lower crossing adds phase margin and takes the closed-loop bandwidth down
by 8 to 13%, which lengthens the chain's delay to the threshold (Frame timing). On the
schematic, a 30 mV step at the detector gate overshot by 7.5% (tt) and 8.5% (ss_cold) at the
output.

On the schematic, with 30 mismatch samples at tt (``--samples 30`` on ``ota_ol``), the input-referred offset read
from the servo has a sigma of 0.50 mV. The pair gives 0.45 mV of that, and the sinks, loads and
CMFB sense devices give about 0.13, 0.07 and 0.07 mV. The output common mode has a sigma of
15 mV, and the gain stays between 66.2 and 67.0 dB.

Output common-mode error
------------------------

The CMFB loop holds the output common mode at ``vcm`` only as well as its DC gain allows. The
sense devices carry what the load nodes have left over from three larger currents, the loads
(2.5 uA a side), the sinks (9 uA a side) and the input pair's tail (14 uA), so any ratio error of
the mirrors that set those currents must be taken up by the error amplifier. Its pair has about
12 uS for both sides together. In the offset bench's operating point at tt (nominal, core
extracted) 10 nA pushed into each output raises the common mode by 1.65 mV, 165 kohm a side, and
the nominal error is -6.2 mV.

We estimated the spread in that operating point by moving the threshold of each device of the
extracted OTA by 1 mV in turn (its ``delvto``) and weighting the move of the common mode with the
device's threshold sigma from the kit: 3.36 mV um for nfet_01v8, times the kit's growth for small
devices, and 5.86 mV um for pfet_01v8, over the square root of the device's whole area. A relative
mismatch e between the two halves of the sense strings moves ``cmsense`` by e (outp - outn) / 4,
and each 340 um strip of res_xhigh_po has a sigma of 0.43% (4.64% um over the square root of its
area).

.. list-table:: Sigma of the output common mode at tt by group, from the kit's mismatch figures (nominal operating point of the offset bench, core extracted)
   :header-rows: 1

   * - Group
     - Devices
     - Sigma (mV)
   * - ``Mbias_s``, the PMOS feed of the sink diode
     - 24 / 8 um
     - 9.5
   * - ``Mdiode_s``, the sink diode
     - 2.5 / 18 um
     - 6.3
   * - ``Mbias_l``, the NMOS feed of the load diode
     - 10 / 4 um
     - 4.9
   * - ``Mbias_t``, the NMOS feed of the tail diode
     - 2 x 10 / 4 um
     - 2.8
   * - ``Mdiode_l``, the load diode
     - 5 / 16 um
     - 2.4
   * - ``Mdiode_t``, the tail diode
     - 24 / 8 um
     - 2.0
   * - Tail
     - 14 x 24 / 8 um
     - 1.9
   * - Folding sinks
     - 9 + 9 x 2.5 / 18 um
     - 1.4
   * - PMOS loads
     - 5 + 5 x 5 / 16 um
     - 0.8
   * - CMFB pair
     - 2 + 2 x 20 / 2 um
     - 0.5
   * - CMFB tail
     - 4 x 10 / 4 um
     - 0.4
   * - Sense strings
     - 8 + 8 strips, 0.35 x 340 um
     - 0.12
   * - All, root sum of squares
     -
     - 13.4

The samples agree. CI's 30 at tt and 27 C gave a sigma of 13.1 mV and a mean of -9.6 mV
(``cm_error_mv``, ``signoff sim signoff/coewake.toml offset --corner tt --at temp=27``, core
extracted), and 100 samples of ``--seed 11`` at ff_hot and 85 C gave 12.5 mV and -4.4 mV, from
-35 to +31 mV. The sense strings and the error amplifier's pair add well under a millivolt. The
spread is set by the loop's gain against the current errors of the bias mirrors, most of all
the single diode and feed mirror of the sinks, whose 18 uA is many times the 1 uA that the sense
devices share.

The loop is linear only for small errors. Drawing equal currents out of both outputs in the same
operating point moved the common mode by -17, -37, -62 and -105 mV for 100, 200, 300 and 400 nA a
side, and pushing them in by +16, +33, +52 and +76 mV. At 600 nA drawn out the sense pair has run
out of its tail and the common mode falls by 0.48 V. Sample 10012 of the recorded ``make
offset-seeds``, 66 to 68 mV under ``vcm`` at every corner, was thus about 310 nA a side, 3.8 sigma
of the 81 nA a side that the estimate above gives, although it reads as 5 sigma in millivolts.
The common mode has a long low tail, and a current error of about 4.9 sigma takes it past the
offset bench's 0.1 V. That record was run on the circuit before the replica's body tap, whose
divider now comes ahead of the OTA in the netlist, so the same sample number is another draw
today: on the present circuit sample 10012 reads -1.8 mV at tt and 27 C and -1.4 mV at ff_hot
and 85 C (the sweep's own code on twelve samples, core extracted).

A low common mode lowers the limiter's knee. The limiter's taps balance at outn - outp = 1.38
times the gap between the output and input common modes, and the output common mode is what the
CMFB holds. In the limiter's DC sweep (limiter_dc deck, core extracted) with a 70 mV source in the
OTA's ``vcm`` lead, which holds the outputs 70 mV under ``vcm``, the output difference at which the
limiter holds the swing (det - ref of 30 to 40 mV) fell from 742 to 755 mV to 659 to 671 mV at tt,
and from 672 to 688 mV to 591 to 606 mV at ff_hot. At ff_hot the limiter then takes 3.59 nA from
``inn`` at det - ref of 20 mV, against 0.25 nA without the error and the 0.3 nA that the plan
allows there (Design failures, Limiter leakage at ff_hot). A 60 mV carrier takes outn - outp to
about +0.2 V at ff_hot, still 0.4 V under the lowered knee, and the trip itself is read where the
outputs balance. The overload bench was not run with such an error.

The outputs' window does not move with the common mode. At ss_cold they swing from about 0.43 V
to 1.2 V (Headroom) around ``vcm`` of 0.84 V, so a common mode 70 mV low takes 70 mV from each
output's downward swing, 0.41 to 0.34 V, and adds it upward, 0.36 to 0.43 V. A 60 mV carrier needs
about 0.18 V a side there. The slicer then sees its inputs near 0.77 V, inside the 0.7 to 0.95 V
that ``slicer_check`` covers.

Slicer
======

The slicer (``schematic/slicer.sch``) is a StrongARM latch with an NMOS input pair. It samples the
OTA outputs on the rising edge of the 4 MHz clock, and an SR latch holds the decision as ``q``
until the next edge. ``q`` is 1 when ``inp`` was above ``inn`` at the edge.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``clk``
     - in
     - 4 MHz sample clock, decides on the rising edge
   * - ``en``
     - in
     - high runs the slicer; low stops its clock and clears ``q``
   * - ``inp``, ``inn``
     - in
     - OTA outputs, common mode 0.7 to 0.95 V
   * - ``q``
     - out
     - decision, to the correlator

Operation
---------

While the gated clock ``clkg`` is low, four minimum PMOS switches precharge both latch outputs
(``la``, ``lb``) and both input-pair drains (``sp``, ``sn``) to ``vdd``, so no charge from the
previous decision is left behind. When ``clkg`` rises, the tail switch pulls the input pair's
sources down, the side with the higher gate discharges its drain faster, and the cross-coupled
NMOS and PMOS pairs regenerate until one of ``la`` and ``lb`` reaches ground. With ``inp`` high,
``la`` falls.

Each latch output drives one minimum inverter (``sa``, ``sb``), and these set and reset a NOR
latch. A first version drove a NAND SR latch straight from ``la`` and ``lb``. The gate
capacitance of a NAND input depends on the state of the latch, which made the loads of ``la``
and ``lb`` unequal and gave the slicer a memory of a few millivolts (1 mV inputs all came out as
the previous ``q``). The inverters remove that, since both see the same load whatever ``q``
holds.

The clock is gated by a NAND of ``clk`` and ``en`` followed by an inverter. The NAND uses
L = 0.5 um devices to keep the crowbar current on the 2 ns clock edges small. With ``en`` low,
``clkg`` stays low, the latch stays precharged, and the third input of the NOR that makes ``q``
holds ``q`` at 0.

.. list-table:: Sizes
   :header-rows: 1

   * - Devices
     - W / L (um)
     - Reason
   * - M1A to M1C, M2A to M2C
     - 2 / 0.5, three a side
     - input-referred offset, repeated units
   * - M3, M4 (NMOS cross pair)
     - 2 / 0.5
     - their mismatch adds to the offset
   * - M5, M6 (PMOS cross pair)
     - 1 / 0.5
     - as above
   * - M0 (tail)
     - 1 / 0.15
     - switch only; the input pair sets the current
   * - M7 to M10 (precharge)
     - 0.42 / 0.15
     - minimum
   * - MG1 to MG4 (clock NAND)
     - 0.42 / 0.5
     - limits crowbar current on slow edges
   * - buffers and latch
     - minimum, series PMOS doubled
     - light loads

Wire loads of 1 to 3 fF are placed on every internal node, and 5 fF on ``q`` for the route to
the correlator.

Results
-------

``benches/slicer_check.sp`` clocks three slicers through 1 kohm with 2 ns edges. Their inputs
come through 10 kohm at common modes of 0.7, 0.8 and 0.95 V, with a differential input of
+1 mV or -1 mV that changes sign in a fixed pattern of twelve cycles. The bench reads ``q``
100 ns after each rising edge and counts the wrong decisions. The delay is taken from the 0.8 V
crossing of ``clk`` at the pin to the 0.8 V crossing of ``q``. The time step is held to 0.1 ns,
because the latch regenerates in well under a nanosecond (Design failures, Slicer decision flipped by long time steps).

.. list-table:: ``signoff sim signoff/coewake.toml slicer_check --corner CORNER`` (schematic)
   :header-rows: 1

   * - Corner
     - Supply current (uA)
     - clk to q (ns)
     - Wrong decisions of 36
   * - tt
     - 0.48
     - 2.5
     - 0
   * - ss_cold
     - 0.40
     - 4.0
     - 0
   * - ff_hot
     - 0.69
     - 1.9
     - 0

The current is the average at 4 MHz, clock buffer included, against a budget of 3 uA. With
``en`` low and the clock running, ``q`` stays at 0 and the slicer draws 1.4 nA at tt and 47 nA
at ff_hot.

The offset was estimated from 20 mismatch samples at tt, in each of which the differential input
was ramped from -40 mV to +40 mV over 25 us. The switching point had an rms of 4.2 mV (mean
-1.5 mV), and every sample switched exactly once, so slow inputs do not make the latch stick.
At the detector output this is about 0.13 mV, well inside the chain's offset budget.

Reference
=========

The reference (``schematic/reference.sch``) makes every bias current of the channel, the
detector gate bias ``vgate`` and the OTA's output common mode ``vcm``. It runs from a beta
multiplier, and ``ready`` tells the correlator when the biases are up.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``vdd``, ``vss``
     - supply
     - 1.62 to 1.98 V
   * - ``en``
     - in
     - high runs the reference; low stops every current
   * - ``ibias_det``, ``ibias_ota``
     - out
     - 1 uA each, sourced by PMOS mirrors into an NMOS diode in the receiving block
   * - ``ibias_fb``
     - out
     - 0.5 uA, one mirror unit (ML) into the NMOS diode of fbnet's limiter and fall sink
   * - ``vgate``
     - out
     - detector gate bias, to the pad, the inductor's cold end and Cdec (100 pF to 1 nF)
   * - ``vcm``
     - out
     - about 0.85 V, one MOS gate in the OTA's CMFB amplifier
   * - ``ready``
     - out
     - rail-to-rail logic, high when the biases are settled

Core and outputs
----------------

The core is an NMOS beta multiplier with K = 4 (four repeated W 4 / L 1 units against one) and a
res_high_po resistor of about 95 kohm in the source of the K side. A PMOS mirror of W 4 / L 2
units closes the loop. The PMOS threshold of this kit is near 1 V at 0.5 uA, so the mirror units
work near weak inversion to leave headroom at 1.62 V. Each branch carries 0.50 uA at tt, and
every other current is a repeated unit of this mirror or of the NMOS diode ``n1``. Each bias
output is two PMOS units.

Both NMOS branches have a cascode (W 4 / L 1, as the unit) whose gate ``nc`` comes from a diode
of W 0.42 / L 8 in strong inversion fed by one PMOS unit. That holds the drains of MN1 and of the
K units at one level, 0.24 V at tt, whatever the supply. Without the cascodes the drain-induced
barrier lowering of the L = 1 units moved the core current by about 11% per volt of supply at ff
and 85 C, and the current at 1.6 V was 4% below that at 1.98 V. With them it moves by 1.3%
per volt at ff and 85 C (a DC sweep of the reference alone, 1.98 down to 1.6 V), so the core is settled as soon as its stack has
headroom. MN1's gate is its cascode's drain (``n1``), as in a wide-swing mirror, so the
replicas and mirrors keep their gate line.

.. list-table:: Core branch current and outputs (``.op`` of the running state as in the ``startup`` bench, schematic; at ss_cold the output is twice the core current, the ratio read at the other two)
   :header-rows: 1

   * - Corner
     - Core branch (uA)
     - Against tt
     - Each bias output (uA)
   * - tt
     - 0.499
     - 1.00
     - 1.00
   * - ss_cold
     - 0.386
     - 0.77
     - 0.77
   * - ff_hot
     - 0.639
     - 1.28
     - 1.29

The current is nearly proportional to absolute temperature, and the resistor corners add to
that spread. It stays within the 1.5 times that the budget allows.

Start-up and enable
-------------------

Node ``cur`` is pulled up by a long PMOS whose gate sits on ``vcm``, in series with a switch that
``en`` turns on. While the core is off, ``vcm`` is low, the pull-up is strong, ``cur`` rises and
the start-up device MST (W 0.42 / L 8) pulls the PMOS gate line down until the core conducts.
Once the core runs, a unit NMOS mirror (MSD) holds ``cur`` near ground, which turns MST off. The
pull-up then sees ``vcm`` on its gate and draws only 6 nA at tt (62 nA at ff_hot). MST carries
20 fA at tt and 0.75 pA at ff_hot, far under 1% of the core current. We keep MST long so that
its kick does not overshoot the core much.

With ``en`` low, switches pull the PMOS gate line to ``vdd``, the NMOS gate line, ``cur`` and
``vgate`` to ground, the output stage's gate to ``vdd``, and the ready comparator node to ground.
The reference then draws leakage only (0.3 nA at tt, 37 nA at ff_hot).

vcm and the detector replica
----------------------------

One PMOS unit feeds a replica of the detector device, nfet_01v8 W 4 / L 1.25 with its body on
its source, at 0.5 uA. This is the detector's current density (W 40 at 5 uA). Its source sits on
six resistor units of the same kind as the core resistor, so the source voltage is the core's
own I R product times six, about 0.3 V. The replica's gate node is ``vcm``, and it also sets the
level of ``vgate``. A 1 pF MIM capacitor on ``vcm`` slows its rise to about 2 us, so the core's
start-up overshoot does not reach ``vgate``.

The I R product rises with temperature while the detector's Vgs falls, and the two largely
cancel in ``vcm``.

.. list-table:: Levels (schematic, running state)
   :header-rows: 1

   * - Corner
     - Replica source (V)
     - ``vcm`` (V)
     - ``vgate`` (V)
   * - tt
     - 0.294
     - 0.850
     - 0.849
   * - ss_cold
     - 0.229
     - 0.843
     - 0.839
   * - ff_hot
     - 0.355
     - 0.865
     - 0.865

The replica source is where the detector outputs settle, from 0.23 V at ss_cold to 0.35 V at
ff_hot.

vgate driver
------------

``vgate`` is driven by a PMOS output stage (MF1, W 6 / L 0.5) biased at 0.5 uA by a unit NMOS
sink, under an error amplifier that compares ``vgate`` with ``vcm`` (NMOS pair, 1 uA tail, PMOS
mirror load). The output stage works for any supply because its gate swings toward ground,
whereas an NMOS follower would need its gate above 1.45 V at ss_cold.

Cdec makes the output the dominant pole. The amplifier's output node ``gp`` is loaded by a
small diode-connected copy of MF1 (MF3, about 30 nA) in series with a 0.4 Mohm res_xhigh_po
(RG), about 1.6 Mohm in all, which puts its pole well above the loop's crossover with 100 pF.
RG has no DC current apart from MF3's. During slewing the amplifier's full tail flows through
RG, which stops ``gp`` 0.5 to 0.9 V below its quiescent level and holds the slew current to
0.10 mA (ss_cold), 0.17 mA (tt) and 0.23 mA (ff_hot). A 2 uA load step moves ``vgate`` by 6 mV
at tt, and it recovers without ringing with 100 pF or 1 nF.

.. list-table:: Time for ``vgate`` to come within 10 mV of its final value (us)
   :header-rows: 1

   * - Corner
     - 100 pF, from en
     - 100 pF, from ramp start
     - 1 nF, from en
     - 1 nF, from ramp start
   * - tt
     - 3.5
     - 5.1
     - 8.4
     - 10.0
   * - ss_cold
     - 4.4
     - 6.4
     - 13.8
     - 15.8
   * - ff_hot
     - 2.7
     - 4.1
     - 6.4
     - 7.8

``vgate`` does not overshoot its final value in any of these cases. The 100 pF values come from
the ``startup`` bench with Cdec changed in a scratch copy.

ready
-----

``ready`` is the NOR of four conditions, buffered by two inverters:

* ``en`` low,
* ``cur`` high (the core is not running),
* ``vgate`` still slewing,
* ``hok`` low (the headroom replica has no headroom).

The headroom replica is one branch built as the core's tightest stack, the PMOS diode MH1 (as MP2) and the cascoded NMOS unit MHC and MHN (as MNC1 and MN1), with six resistor units of the core's kind in series between them. Its current is copied by MH2 against three quarters of a unit (MH3), so ``hok`` rises when the replica carries three quarters of its current, and the core, which needs six resistor drops less, then has about 0.13 V of headroom in hand. The replica tracks the core's own devices over process and temperature, which a fixed supply trip cannot: on a 1 ms ramp the core settles at 1.14, 1.29 and 1.20 V and ``ready`` rises at 1.28, 1.42 and 1.34 V (ff_hot, ss_cold, tt, ``ready_ramp``, schematic), and ``ready`` still passes at ss_cold with 0.2 V to spare below 1.62 V. The ``ready_ramp`` bench ramps the reference alone over 2 us, 200 us and 1 ms with ``en`` tied to the supply, and the ``ready_slow_ramps`` row holds the smallest time from the settled core to ``ready`` at every corner (5.9 us at ff_hot, on the 2 us ramp, where the slew and delay conditions come last).

The third comes from the error amplifier. A PMOS copy of its ``vgate`` side current is compared
with a third of the tail current, so ``vok`` goes high once ``vgate`` is within about 25 mV of
``vcm``. The NOR pulls up through three series PMOS devices of L = 8 um into 1 pF, which delays the
rise by 1 to 2 us and covers the races between ``cur`` and ``vok`` while the core starts. When
``ready`` rises with 1 nF, ``vgate`` is 8.5 mV (tt), 6.6 mV (ss_cold) and 11.4 mV (ff_hot) below
its final value. The NOR pulls down through minimum NMOS devices,
so ``ready`` falls 4 ns after ``en`` falls. When the supply sags to 0.9 V the core stops and
``ready`` falls about 0.2 us later.

Supply current
--------------

.. list-table:: Supply current at tt, outputs included (uA)
   :header-rows: 1

   * - Part
     - Current
   * - core, two branches
     - 1.00
   * - cascode bias
     - 0.50
   * - headroom replica and its copy
     - 0.96
   * - ``ibias_det`` and ``ibias_ota``
     - 2.06
   * - detector replica and ``vcm``
     - 0.51
   * - vgate output stage and MF3
     - 0.57
   * - error amplifier
     - 0.93
   * - ready comparator
     - 0.39
   * - start-up pull-up
     - 0.01
   * - total (``i_supply_ua``)
     - 6.91

The total is 5.33 uA at ss_cold and 8.94 uA at ff_hot (``startup``, schematic). ML, the 0.5 uA unit for fbnet's limiter and fall sink, was added after this table and raises the total to 7.41 uA at tt. The other parts were measured before the cascodes and the headroom replica were added, when the total was 5.50 uA at tt, and the core's branches then carried 1.03 uA.

Start-up bench
--------------

``benches/startup.sp`` holds three references with their loads: NMOS diodes (W 2 / L 2) on the
bias outputs, Cdec = 1 nF on ``vgate`` with a 150 nH inductor to a detector-sized gate and a
1 pF, 50 ohm match, and a PMOS gate on ``vcm``.

* ``xa`` has its supply ramped from 0 to ``vdd`` in 2 us with ``en`` tied to its supply.
* ``xb`` has full supply, and ``en`` rises at 10 us through 1 kohm with 2 ns edges.
* ``xr`` gives the running state. An ``.op`` with a nodeset on its running core gives the core
  branch current ``i_run_ua``. MST carries femtoamps in that state, so this equals the current
  with the start-up branch removed.

The settled time is the last moment the core's PMOS diode current enters the 5% band around
``i_run_ua``. The bench prints it only if the current stays in the band to the end of the 60 us
run. ``ready_us`` and ``t_vgate_us`` are taken from ``en``'s rise, and ``t_ramp_us`` from the
start of the ramp.

.. list-table:: ``signoff sim signoff/coewake.toml startup --corner CORNER`` (schematic)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``t_ramp_us``
     - 2.01
     - 2.17
     - 1.65
   * - ``t_enable_us``
     - 0.45
     - 0.79
     - 0.35
   * - ``i_run_ua``
     - 0.514
     - 0.377
     - 0.678
   * - ``i_startup_ua``
     - 2.0e-8
     - 4.3e-11
     - 7.5e-7
   * - ``t_vgate_us``
     - 8.40
     - 13.79
     - 6.43
   * - ``t_vgate_ramp_us``
     - 10.0
     - 15.8
     - 7.8
   * - ``ready_us``
     - 8.78
     - 15.54
     - 6.23
   * - ``i_supply_ua``
     - 5.50
     - 3.97
     - 7.39
   * - ``i_off_ua``
     - 0.0003
     - 0.00003
     - 0.037

The reference settles just after the supply ramp ends. Two planted faults on the reference, each a patch in ``tests/faults`` that the sign-off applies to a copy, show that the start-up rows catch a broken start-up branch (runs of the patched copies at tt, ss_cold and ff_hot, schematic):

.. list-table::
   :header-rows: 1

   * - Fault
     - What it does
     - Result
   * - ``startup_never_on``
     - MST's drain on ``n1`` in place of ``p1``, so it never kicks the core
     - the core never settles, no ``t_ramp_us`` is printed, and ``startup_ramp`` fails at every corner
   * - ``startup_held_on``
     - MSD's drain on ``su`` in place of ``cur``, so nothing pulls ``cur`` low once the core runs
     - MST stays on and ``startup_share_pct`` reads 378%, 436% and 401%, so ``startup_branch_off`` fails

A first choice for the never-on fault, the pull-up switch MSU1 driven by ``en`` in place of ``enb``, did not stop the core: it started from leakage alone and settled 3.2 us after the ramp at tt. The bench marks every settling and crossing measure that may find nothing, and then leaves out the figures that rest on it, so a dead reference fails its rows with no figure rather than voiding the run.

Drawn core
==========

The detector pair and the OTA are the core, the part whose matching sets the offset. Their schematics are drawn by hand in xschem, and their layouts come from one Magic script, ``layout/core.tcl``, which places the kit's device generators and joins them with straight metal (``make layout`` writes ``build/layout/det_pair.gds`` and ``build/layout/ota.gds``). ``signoff/core.toml`` checks both layouts (DRC in the kit's KLayout deck and in Magic, LVS with netgen, capacitance extraction) and holds one row on each block alone. ``signoff/coewake.toml`` gives both cells their layout and their extracted netlist, so every bench of the channel simulates them extracted. The netlist is Magic's extraction with parallel devices merged (``make extract``, ``layout/extract.tcl``), because Magic otherwise writes every finger as a device of its own, which doubled the CPU time of every run. Each merged device carries ``mult`` beside ``m``, since the kit divides a device's mismatch by the square root of ``mult``, so a merged group keeps the mismatch of its separate units. signoff checks the netlist against the schematic and against its own extraction's capacitance.

Schematics
----------

``schematic/det_pair.sch`` and ``schematic/ota.sch`` read as the circuit: supplies at top and bottom, signal from left to right, the two halves mirrored, and the reason for each size beside its device. Repeated units are one symbol with a vector name (``Mtail[13:0]``), which xschem netlists as separate instances, so each unit keeps its own mismatch draw. They carry no wire-load capacitors, since the extraction brings real ones. The OTA's sheet has the core and the CMFB on top and the bias generator below, joined by the bias labels.

Both were checked against the netlists that the old device tables gave (wire loads removed, hold capacitors in units) with ``netgen -batch lvs`` and the kit's setup file. Both match uniquely: det_pair with 32 devices (7 after parallel merging) and 7 nets, the OTA with 80 devices (31 after merging) and 21 nets after merging. A line-by-line comparison of the two netlists, with instance names set aside, found every card equal, junction areas included.

``schematic/fbnet.sch``, ``schematic/slicer.sch`` and ``schematic/reference.sch`` are drawn in the same way. They keep their estimated wire-load capacitors, drawn on the nets they load, because they are not laid out. A series string is one vector symbol whose ends carry bus labels (``Rf_n[1:63]`` from ``inn`` to ``outp``), so every unit keeps its own mismatch draw. Each was checked against the netlist that its device table gave, with ``netgen -batch lvs`` and the kit's setup file, and each matches uniquely. The tables and their writer were then removed.

.. list-table:: netgen against the device tables' netlists
   :header-rows: 1

   * - Cell
     - Devices
     - Nets
     - After netgen's merging
   * - fbnet
     - 134 (130 res_high_po units, 2 MIM, 2 wire loads)
     - 133
     - 8 devices, 7 nets
   * - slicer
     - 48 (37 MOS, 11 wire loads)
     - 22
     - 44 devices, 22 nets
   * - reference
     - 92 (62 MOS, 14 resistors, 2 MIM, 14 wire loads)
     - 44
     - 76 devices, 34 nets

A card-by-card comparison of each pair of netlists, with instance names set aside and inner nets matched through the ports, found every card equal, junction areas included. ``startup``, ``amp_loop``, ``slicer_check`` and the model bench gave the same figures at tt before and after, except in the tenth digit of ``amp_loop`` and the sixth of ``ready_ramp`` (7.203676 against 7.203724 us), since the netlists list their cards in another order.

.. image:: fbnet_schematic.png
   :width: 100%

.. image:: slicer_schematic.png
   :width: 100%

.. image:: reference_schematic.png
   :width: 100%

.. image:: det_pair_schematic.png
   :width: 100%

.. image:: ota_schematic.png
   :width: 100%

Detector pair layout
--------------------

The detector row is D R M R M R M R M R M R M R D (M main, R replica, D dummy), so both centroids fall on the middle unit. Each unit sits in its own p-well island over the deep n-well, and the islands are separated by n-well strips. A main unit's island is tied to its own source. A replica unit's island is tied through a contact on its tap ring to the body line, which runs in metal 1 under the row and hops to metal 2 over the end dummy's strap on its way to the divider. The deep n-well ring is tied to ``vdd`` at both ends, and the dummies are tied to their island, which goes to ``vss``. The sinks form one row, with the ``det`` units at slots -5, -3, 1, 3, 4 and the ``ref`` units at -4, -2, -1, 0, 2, 5, so both centroids fall on slot 0. Five and six units with the bias diode cannot share one centre in this row, so the diode sits at slot 6, where it moves both sides alike. The eight hold-capacitor units form a 2 x 4 array (det ref ref det over ref det det ref), with the bottom plates as one metal-3 sheet on ``vss``.

The body divider stands to the right of the pair inside the same tap ring: 92 vertical res_high_po strips at 0.83 um pitch, a dummy at each end tied to ``vss`` at both heads. The six strips from ``ref`` to the tap sit in the middle, between two runs of 42 strips from the tap to ``vgate``, so the ratio's centroids coincide. Strips are joined at alternate heads in metal 1. The two long runs meet on metal 3 across the middle run, ``vgate`` arrives on metal 3 at the left end, ``ref`` on its source band in metal 2, and the body line in metal 2 under the bottom heads. The bypass capacitor Cbody, one hold-capacitor unit, stands over the divider, its bottom plate reached from ``ref``'s band on metal 3 and its top plate from the body line on metal 4.

An island's p-well opening must sit exactly 0.13 um outside its tap ring. When a GDS is read back, p-well grows 0.13 um from the taps, and any gap left to the n-well joins every island into one node, which shorts ``det`` to ``ref``. The units are generated with ``sub_surround 0.13`` for the same reason.

The cell is 223.3 x 93.3 um, the divider taking 86 um of its width. Extraction gives 1015 fF of wiring capacitance: 280 and 300 fF to ``vss`` for ``det`` and ``ref``, and 20 fF between them. The replica's body node carries 34 fF to ``vdd`` (its p-wells over the deep n-well), 15 fF to ``vss`` and 7 fF to ``ref``. The replica gates reach the farther of the two gate lines, so their gate wires are 1.6 um longer than the main units'.

OTA layout
----------

The OTA is drawn in rows, each described by a letter pattern, in two columns above the divider. The west column holds the tail family (six rows, with the tail diode and the sink bias in the middle), the loads (``XPNPNNLPPNNPX``, common-centroid about the load diode), the two sink rows (``XPNNPPNNPPNX`` and ``XPNPNSNPNPX``), and the bypass capacitors with the bias mirrors. The east column holds the PMOS cascodes, the input pair, and the NMOS cascodes with the CMFB amplifier (sense_p, ref_p, ref_n, sense_n). Every row carries its source and drain nets on metal-2 tracks over the diffusion and its gate nets on tracks above, and every track ends on a metal-3 trunk in its column's channel. The nets that both columns use cross between the two channels on metal 4 over the east column, and the ports and ``cmsense`` are labelled on the trunks.

The input pair is ``|XABBA|ABBA|ABBA|ABBA|ABBAX|``: two-finger units of W 34 um, with one-finger dummies at both ends, in its own n-well tied to ``tail``, and vertical taps between the groups. With 9 + 9 sink units, exact common-centroid is impossible in one row, so the second sink row is exact and the first is off by a tenth of a slot. Every row has its own tap strip, and rows taller than 12 um a second one, which clears Magic's rule that diffusion lies within 15 um of a tap.

The CMFB divider runs across the bottom: 16 strips of res_xhigh_po 340 um long, two for each 680 um unit, in ABBA order with a dummy strip at each edge tied to ``vss`` at both ends. The strips are straight and joined by metal. A first drawing used 162 strips of 34 um to fit beside the pair. The kit's model of this resistor is a subcircuit with its own nonlinear body and parasitic capacitors, so each strip cost about as much as a transistor, and an offset run took 26 CPU s against 11 CPU s now (Design failures, Divider strips that slowed every extracted run).

The cell is 355.3 x 111.1 um, with 4785 fF of wiring capacitance. The divider strips set the width. A single column of rows above them left a third of the cell empty, so the rows were split into the two columns, which left only a strip of about 238 x 13 um under the west column.

.. image:: core_layout.png
   :width: 100%

``make layout-png`` draws the two cells side by side (KLayout with the kit's layer properties): det_pair on the left, the OTA on the right.

Checks and rows
---------------

``signoff run signoff/core.toml`` passed DRC with no violation in either deck, LVS for both cells and extraction, and met every row at every corner. netgen merges the divider's series strips and the parallel capacitor units, so det_pair compares as 17 devices on 8 nets. The OTA's figures are from CI's run on a fresh clone, det_pair's from the run on the drawn divider.

.. list-table:: ``signoff/core.toml``, extracted
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ``ota_dc_gain`` (``ota_ol``)
     - at least 50 dB
     - 66.7
     - 68.3
     - 65.4
   * - ``det_margin``, the smaller margin of det_pair alone at 60 mV
     - at least 3.6 mV
     - 7.94
     - 9.09
     - 7.07
   * - ``det_theta``, det_pair's threshold as a share of its 60 mV step
     - 0.45 to 0.55
     - 0.505
     - 0.507
     - 0.500

``det_margin`` feeds det_pair alone with ``vgate`` at 0.85 V through 1 kohm and 1 nF, and puts the carrier on ``rf`` through 10 ohm, riding on ``vgate``. Its time step is held at 0.1 ns (25 points a cycle). With the truncation-error control alone, a carrier that starts on a whole cycle could be stepped over unseen, and three of the first margin runs at 50 mV read a negative step.

The planted fault ``pair_pattern_typo`` mistypes one group of the input pair's pattern (ABAA for ABBA), so one two-finger unit of the ``inn`` side is drawn on the ``inp`` side. LVS catches it (``XMin_p`` 748 um wide in the layout against 680 um in the schematic).

Whole channel
=============

The whole-channel benches (``wake``, ``wake50``, ``near``, ``idle``, ``offset``) share the fixture ``benches/include/channel.inc``: the supply, ``en`` and the 4 MHz clock through 1 kohm with 2 ns edges, the address pins tied through 1 kohm, and the off-core L-match. The match is a 50 ohm source, a 0.8 pF series capacitor, a 100 nH shunt inductor with 12.6 ohm in series (Q of 20 at 400 MHz) returned to ``vgate``, 0.6 pF of pad and board capacitance on ``rf``, and Cdec of 1 nF, the largest that the ports allow. Every bench starts with ``en`` low and raises it at 1 us, and the correlator is the RTL through d_cosim.

The carrier level is set for the gate, not the source. During the hold-off, a 0.4 us burst at a nominal level is measured at the gate, from its mean square over the burst's last 100 carrier cycles, and the frame's level is scaled from it (Carrier time steps). ``wake`` at tt then reads 60.9 mV peak at the gate during the start bit, and ``wake50`` reads 50.6 mV, from the largest and smallest sampled points at about 17 points a cycle, against 60.3 mV for ``wake`` at 40 points a cycle (copies of the present decks run at tt, drawn core extracted).

The ``idle`` bench takes the channel's supply current from the transient with the clock running and no carrier, averaged over the last 10 us: 45.8 uA at tt, 34.4 uA at ss_cold and 59.7 uA at ff_hot, where the beta multiplier's current has moved with temperature and the resistor corner (CI's run on a fresh clone of b2e6892, core extracted, the other analog cells schematic). The correlator's own 4.9 uA (8.8 uW at 1.8 V from the flow) comes on top, since it runs here as a logic model, so the channel draws about 50.7 uA at tt, against the specification's 70 uA and the plan's 58 uA for the channel with fbnet's limiter and fall sink and the correlator (Budgets, Supply current). At typical process and 1.8 V the analog channel draws 38.9 uA at -40 C and 51.8 uA at 85 C, with ``flag`` low and no wrong decision of 313 and 314 (``signoff sim signoff/coewake.toml idle --corner tt --at temp=-40,85`` on the tree of 209af0e, whose circuits are those of b2e6892, core extracted).

The ``false_wake`` bench guards against a strong carrier read as another node's address. The node is 0xCC and the frame 0x88 (``1 10001000 0``) at 400 mV at the gate, at ss_cold. Were each 1 read one bit long, the frame would read as ``1 11001100 0``, a complete frame for 0xCC, so the flag rises only if the chain stretches a 1 into the next bit. The bench address 0xB4 has no such twin, since its lone 1 followed by a lone 0 cannot come out of a frame whose 1s all grew by one bit. Before the limiter and the fall sink the bench raised the flag 0.41 us after the frame (run on f0b720e, core extracted), and with them it stays low. The row ``reject_false_wake`` holds it at ss_cold only, where the chain recovers slowest, because a whole frame at 400 mV costs about 8 CPU minutes. ``make input-range`` runs the same pair at every level and corner. With the present time steps the pair outside the row's corner also kept the flag low: ``false_wake`` at tt and ff_hot gave ``flag_peak_frac`` 0, no wrong slicer decision, and a chain delay of 71 and 60 ns (``signoff sim signoff/coewake.toml false_wake --corner tt`` and ``--corner ff_hot`` on the tree of 109adba, drawn core extracted), and at ss_cold 0 as in CI. The gate read 491 and 484 mV peak there and 500 mV at ss_cold, not 400 mV: the carrier is scaled linearly from the burst at the nominal level, and the gate's capacitance falls at large swings, so this case runs about a fifth above its named level, which makes it the harder case for a stretched 1. The overload bench calibrates at its own level for that reason.

Frame timing
------------

The correlator arms 40 us after ``ready`` (96 clocks of hold-off and 64 zero samples). ``ready`` rises 8.5 us after ``en`` at tt and 14.6 us at ss_cold (``startup``), so the benches send their frame at 59.972 us. With the present circuit and time steps the chain's delay to the slicer's threshold at 60 mV is 327, 388 and 269 ns at tt, ss_cold and ff_hot, so that start puts the first threshold crossing 49, 110 and 241 ns after a slicer edge, and the flag delay is 0.656, 0.656 and 0.406 us against a budget of 0.225 to 0.75 us, with every lone 0 and the lone 1 read for all 8 of their samples. At 50 mV the chain takes 436 ns at tt and the flag rises 0.656 us after the frame, with the lone 1 read for 7 samples (copies of the present ``wake`` and ``wake50`` decks, drawn core extracted). The start keeps the crossing at 60 mV at least 9 ns from an edge at every corner (Design failures, Co-simulation error that voided a finished run). The table below is from the circuit of f91a2da. ``make phases`` steps the start over a whole period (Corners), and the datasheet plots the flag delay against the phase at tt.

.. list-table:: ``wake`` and ``wake50``, drawn core extracted (CI's run on a fresh clone of f91a2da)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - chain delay to the threshold, 60 mV (ns)
     - 295
     - 281
     - 303
   * - slicer-input step at 60 mV (mV)
     - 451
     - 533
     - 387
   * - flag delay, 60 mV (us)
     - 0.656
     - 0.656
     - 0.656
   * - lone 0s and lone 1 at 60 mV (samples of 8)
     - 8, 8 and 8
     - 6, 6 and 8
     - 8, 8 and 7
   * - chain delay to the threshold, 50 mV (ns)
     - 386
     - 353
     - 427
   * - flag delay, 50 mV (us)
     - 0.656
     - 0.656
     - 0.656

Offset
------

The ``offset`` bench is the channel without its correlator: the core, fbnet, the slicer and the reference, with the L-match and no carrier. A source in series with the shunt inductor ramps the main gate's DC through ``rf``, 16 mV from 2 us to 10 us, which is 0.5 mV a slicer clock. The figure is (det - ref) half a clock before the edge on which the slicer trips, less (det - ref) before the ramp, less the designed threshold (a straight line through det_pair's nominal thresholds of 9.13, 8.10 and 7.24 mV at -40, 27 and 85 C, from ``det_margin`` at tt). A drift of ``vgate`` moves both detectors alike and cancels. ``q`` is read through a 10 ns filter in the bench, because the clock edge couples spikes of under a nanosecond into ``q`` that the correlator never samples but a crossing measure would.

The run starts from the operating point with ``en`` high and a nodeset on the reference's running core. Started from ``en`` low, the amplifier's outputs sit at a rail until about 10 us and its output common mode comes back to ``vcm`` only about 14 us after ``en`` rises, because its bias mirrors charge several picofarads of gate from 0.5 to 1 uA. From the operating point the ramp can start at 2 us. At tt the two starts gave the same figure within 0.3 uV at all three temperatures (nominal runs, schematic). The bench checks before the ramp that the output common mode has settled (it moves by under 2 mV between 1 to 1.5 us and 1.5 to 2 us) within 0.1 V of ``vcm``, and that the slicer reads 0, and stops with an error otherwise. It once asked for 50 mV of ``vcm``, but once det_pair gained its divider, sample 29 of the fixed seeds drew a CMFB error of -51 mV that held from 0.5 to 10 us, and its figure (-0.86 mV at 27 C) was sound.

The ramp's step of 0.5 mV a clock adds its quantisation, about 0.14 mV rms, to every sample, which moves a 0.9 mV sigma by about 1%. It also biases the figure. With the ramp slowed to 0.125 mV a clock in a scratch copy, the nominal figure at tt is -0.31, -0.32 and -0.28 mV at -40, 27 and 85 C, against 0.16, -0.08 and 0.31 mV from the bench.

.. list-table:: Old figure (V(det) alone, ramp 16 mV over 12 us from 18 us, with the correlator) against the new one, schematic netlists of the drawn cells, tt (mV)
   :header-rows: 1

   * - Run
     - Old
     - ``vgate`` drift in the old run
     - New
   * - nominal, -40 C
     - 0.21
     - -0.07
     - 0.16
   * - nominal, 27 C
     - -0.03
     - -0.09
     - -0.08
   * - nominal, 85 C
     - 0.26
     - -0.08
     - 0.31
   * - seeds 1, 2, 3 at -40 C
     - 1.50, 1.88, 0.52
     - -0.06, 1.54, 0.23
     - 1.10, 0.07, 0.14
   * - seeds 1, 2, 3 at 27 C
     - 1.33, 0.03, -0.10
     - -0.06, 0.01, -0.07
     - 1.27, -0.16, -0.08
   * - seeds 1, 2, 3 at 85 C
     - 1.55, 0.23, 0.29
     - -0.07, -0.06, -0.08
     - 1.25, 0.01, 0.18

Once the old figure's ``vgate`` drift is taken off, the two agree within one ramp step (0.5 mV new, 0.33 mV old) in every run. The largest single difference is the second seed at -40 C, where the old run read 1.88 mV with 1.54 mV of it drift, and the new one reads 0.07 mV. The new figure reads 0.23 mV lower on average over the nine seeded runs (at most 0.46 mV), which is within the two benches' quantisation. The runs were ``signoff sim signoff/coewake.toml offset --corner tt --samples 0`` and ``--samples 3``, at ``--at temp=-40,27,85``, of each deck.

The nominal run gives the systematic part: 0.16, -0.08 and 0.31 mV at -40, 27 and 85 C on the schematic netlists, and 0.16, -0.08 and 0.31 mV with det_pair and the OTA extracted. With 30 fixed-seed mismatch samples at tt (``signoff sim signoff/coewake.toml offset --corner tt``, drawn core extracted), the sigma was 0.96, 0.92 and 0.93 mV at -40, 27 and 85 C, under the specification's 1.5 mV and its 1.0 mV stretch, and the means were 0.22, 0.15 and 0.27 mV. The samples are seeded, so CI repeats these figures as long as the netlists keep their order. The kit draws each device's mismatch in the order of the netlist's cards, so the hand-drawn fbnet, slicer and reference, whose netlists list the same devices in another order, gave another set of 30 samples: 0.87, 0.89 and 0.83 mV (CI's run on a fresh clone of f91a2da). Both sets are estimates of one sigma from 30 samples, whose own spread is about 13%.

The bench lets the simulator choose its step up to 50 ns, and the slicer decides at the clock edges. With the largest step held to 1 ns and to 0.1 ns in scratch copies, three seeded runs at 27 C gave the same figure within 0.1 uV (``signoff sim signoff/coewake.toml offset --corner tt --samples 3``, extracted).

With the replica's body tap, the nominal figure at tt is 0.03, 0.10 and 0.02 mV at -40, 27 and 85 C (the first design's 0.15, -0.10 and 0.29 mV against its own line). The 30 samples gave sigmas of 0.94, 0.99 and 0.93 mV and means of -0.18, -0.14 and -0.08 mV, against 0.87, 0.89 and 0.83 mV before. The divider adds 91 devices ahead of the OTA in the netlist, so every later device draws another mismatch and the two sets are different samples. With the same draws for every other device, the first design (the new netlist with the replica's body on ``ref``, its divider left open and five replica sinks) gave 0.96, 0.98 and 0.93 mV, so the tap moves the sigma by -0.01, +0.02 and -0.00 mV.

``make offset-seeds`` runs the bench on samples that CI's 30 do not include (``doc/sweeps/offset-seeds.txt``, samples 10001 and up, drawn core extracted): 200 at tt and 27 C, and 100 at ss_cold and at ff_hot at -40, 27 and 85 C. On the present circuit, with the present breakpoints and the nodeset but before ``noopiter``, 799 of the 800 runs were measured, with sigmas of 0.864 mV at tt, 0.902, 0.908 and 0.887 mV at ss_cold and 0.886, 0.892 and 0.872 mV at ff_hot, and 0 wrong of 29,716 decisions checked. The one lost, sample 10059 at ss_cold and -40 C, hit a false operating point of the CMFB strips, and with ``noopiter`` that set reads 100 of 100 (Operating point and slicer decisions). The earlier record, on the circuit before the replica's body tap and fbnet's limiter, had lost sample 10012 at every corner to a common mode 66 to 68 mV under ``vcm``. On the present circuit, a new draw, sample 10012 reads a common mode 1.8 mV under ``vcm`` at tt.

The bench prints the output common mode less ``vcm`` before the ramp as ``cm_error_mv``, ahead of its checks, so a voided run has one too, and the record lists it beside each sample's offset with its mean and sigma for each set (Amplifier, Output common-mode error). No row reads it.

The sign-off runs it with det_pair and the OTA extracted, like every other bench. One run takes about 5 CPU s, on the schematic netlists and on the merged extraction alike (11 CPU s with every finger a device of its own).

fbnet current
-------------

``vgate`` follows ``vcm``, so the amplifier's outputs sit about a detector's Vgs above its inputs, and Rf carries about 90 nA from each output into its detector. With no carrier ``ref`` sits a threshold above ``det``, the closed amplifier idles with ``outp`` about 0.2 V above ``outn``, and Rf carries about 35 nA more into ``det`` than into ``ref``. That difference shrinks (ref - det) at idle by Rin's load on the detectors, 1/gm of about 9 kohm against Rin of 180 kohm, but it does not move the trip: there the outputs balance, Rf carries the same current into both detectors, and a carrier trips the chain at the same level at the gate.

``make fbnet-current`` shows it over ss, tt and ff at -40, 27 and 85 C (``doc/sweeps/fbnet-current.txt``, core extracted). It runs the nominal offset deck with its ramp ten times slower (0.047 mV a slicer clock) and reltol 1e-4, with a 0 V source in each detector's lead to fbnet, once as it is and once with what arrives through each Rin drawn off the detector again. The gate threshold moves by 0.00 to 0.05 mV, one step of that ramp, against the 0.1 mV that the plan's budget is for, and (ref - det) at idle by 0.27 to 0.38 mV, about 5% of it. The current itself is 93 to 132 nA into ``det``, 1.77 to 2.83% of the detector's sink current: the plan's 2% is met at 85 C and missed at -40 and 27 C. Three attempts at the share each met it or came close only by spending another of the plan's figures, the detector current, the amplifier's headroom or the loop's bandwidth (Design failures, fbnet current over its budget), so the budget stays on the pending list with its figure as built.

The model gives the step and the threshold the same load (``detector_loading``), so its margins are counted at ``det`` and the load cancels; ``make margins`` counts them at the gate, with det_pair's own step and the chain's gate threshold.

Input range
-----------

A strong carrier lifts ``det`` by far more than the threshold, and the chain must come back out of it within the next bit. The correlator votes on samples 3 to 5 of each bit, so with one sample kept for the slicer's phase, a lone 0 after a 1 must read at least 5 of its 8 samples at ``q``, and a lone 1 at least 6. 0xB4 has lone 0s in bits 2 and 5 and a lone 1 in bit 6, and ``wake`` prints how many samples of each read right (``lone0_bit2``, ``lone0_bit5``, ``lone1_bit6``). At 60 mV every one reads all 8 at tt (``wake``), 6 to 8 at ss_cold and 7 or 8 at ff_hot over the eight slicer phases of ``make phases``, and at 50 mV at ss, 85 C, 1.62 V the lone 0s read 7 or 8 and the lone 1 6 or 7.

The table below is the chain before the limiter and the fall sink: the matching frame at 100, 150, 200, 400 and 600 mV (nominal) at tt and ss_cold, with det_pair and the OTA extracted (``make input-range`` on the circuits of 3934cfa). The fixture scales the source from its 60 mV calibration, and the gate reads 3 to 18% more than nominal at these levels.

.. list-table:: Matching frame at high carrier levels before the cure (extracted)
   :header-rows: 1

   * - Level at the gate
     - Corner
     - Flag delay
     - Lone 0s (bits 2 and 5)
     - Lone 1 (bit 6)
   * - 103 mV
     - tt
     - 0.406 us
     - 6 and 6
     - 8
   * - 105 mV
     - ss_cold
     - 0.406 us
     - 6 and 6
     - 8
   * - 160 mV
     - tt
     - 0.406 us
     - 6 and 6
     - 8
   * - 166 mV
     - ss_cold
     - 0.406 us
     - 4 and 4
     - 8
   * - 222 mV
     - tt
     - 0.406 us
     - 4 and 4
     - 8
   * - 230 mV
     - ss_cold
     - no flag
     - 3 and 3
     - 8
   * - 463 mV
     - tt
     - no flag
     - 2 and 2
     - 8
   * - 471 mV
     - ss_cold
     - no flag
     - 1 and 1
     - 8
   * - 691 mV
     - tt
     - no flag
     - 1 and 1
     - 8
   * - 701 mV
     - ss_cold
     - no flag
     - 0 and 0
     - 8

With a sample kept for the slicer's phase, the largest level that wakes is about 160 mV at the gate at tt and about 105 mV at ss_cold, where the lone 0s still read 6 samples. The frame at 166 mV (ss_cold) and 222 mV (tt) still woke at the bench's phase, but its lone 0s read only 4 samples, so at another phase of the slicer it may not. 230 mV at ss_cold and 400 and 600 mV at both corners are missed. The cause is the recovery from the strong bit: ``det`` falls back at its sink's I/C, and the OTA's folding sinks (9 uA) carry less than its tail (14 uA), so the fully steered pair cuts off a cascode and the outputs stay at the rails. The drawn core recovers later than the schematic did: on the schematic netlists a first run gave lone 0s of 5 samples at 216 mV at tt and 4 at 220 mV at ss_cold, where the extracted core reads 4 at 222 mV and 3 at 230 mV, which fits the outputs' extra wiring capacitance (Amplifier, Results). The direct cures cost about 24 uA (both detector sinks doubled and the folding sinks raised above the tail). fbnet's limiter and fall sink now cure both parts within 4.0 uA (Limiter and fall sink), and the ``overload`` rows hold the lone bits at 600 mV at every corner.

``make input-range`` now runs the matching frame and the false-wake pair of the ``false_wake`` bench (0x88 for node 0xCC) at 60, 100, 150, 200, 300, 400 and 600 mV at tt, ss_cold and ff_hot, and 0x94 for node 0xDE once at 300 mV at ff_hot and 600 mV at ss_cold (``doc/sweeps/input-range.txt``, drawn core extracted). The sweep was stopped for time after 32 of its 44 cases, and the record marks the rest as not run. Every case that ran passed: the matching frame woke at every level from 60 to 300 mV at all three corners and at 400 mV at tt, with the flag 0.406 to 0.656 us after the frame and the lone 0s of 0xB4 reading 6 to 8 samples (6 at 100 and 200 mV at tt and 150 mV at ss_cold), and the frame 0x88 never raised the flag of node 0xCC. Before the cure the chain missed every matching frame from 230 mV at ss_cold. 400 mV at ss_cold and ff_hot, 600 mV at every corner and both 0x94 cases are not run yet, and the pending list keeps them. At 600 mV the ``overload`` rows hold the lone bits at every corner, and CI's ``false_wake`` holds 0x88 at 400 mV at ss_cold.

Corners
-------

Four make targets close the corners outside CI, beside ``make input-range`` (Input range) and ``make fbnet-current`` (fbnet current). Each runs ``signoff sim`` on a configuration of its own, with det_pair and the OTA extracted and the other cells from their schematics, and writes its figures, failures too, to ``doc/sweeps/``. All six were last run on the circuits of 3934cfa, after the reference gained its cascodes and headroom replica and the frame benches' start moved to 59.972 us, and the figures below are from those runs.

``make crossings`` runs each block's shortest bench once at seven corners beyond the locked three: ss, -40 C, 1.98 V; ff, 85 C, 1.62 V; ss, 85 C, 1.62 V; and the passives against the transistors (ss with resistors and capacitors low, ff with both high, at -40 and 85 C). Every row held at every one (``doc/sweeps/crossings.txt``): the OTA's gain 64.1 to 68.9 dB, the closed loop's phase margin 97.5 to 125.7 degrees, the CMFB loop's 97.1 to 107.3 degrees, the reference settled 1.82 to 2.16 us after the supply ramp and 0.41 to 0.77 us after ``en``, ``vgate`` settled in 8.0 to 11.5 us, and det_pair's smaller margin alone at 60 mV 5.72 to 6.40 mV against 3.6 mV. At every one the three slicers decided all 36 of their inputs right, with a delay of 1.93 to 4.0 ns. The first run read one wrong decision at ff, 1.98 V, -40 C with the passives high, which came from the simulator's time step and not the circuit (Design failures, Slicer decision flipped by long time steps), and the slicer bench now holds its step to 0.1 ns.

``make margins`` takes the detector step and det_pair's own threshold from det_pair alone (the ``det_margin`` deck at 60 and 50 mV) and the chain's nominal threshold at the gate from the offset deck, with its ramp ten times slower and reltol 1e-4 (fbnet current), over ss, tt and ff at -40, 27 and 85 C (ss at 1.62 V with the passives high, ff at 1.98 V with them low). Step and threshold are both counted at the gate, before fbnet's load on the detectors. It counts both margins in offset sigmas of 0.89 mV, the largest of the offset row's three in CI's run on 3934cfa (``doc/sweeps/margins.txt``). It was rerun on the detector pair with the body tap: theta is 0.49 to 0.52 at 60 mV at all nine corners, det_pair alone and the chain agree within 0.07 mV, and the smallest margin at 60 mV is 7.8 sigmas, the upper one at ss, 85 C. At 60 mV the lower margin (the threshold itself) is 10.1 to 10.5 sigmas at -40 C and 7.9 to 8.3 at 85 C, and the upper margin (the step less the threshold) falls from 10.2 to 10.3 sigmas to 7.8 to 8.0, so the two stay within 0.5 sigma of each other at every corner. At 50 mV, the stretch level, the upper margin is 3.6 to 3.8 sigmas at 27 C and 3.1, 3.2 and 3.3 sigmas at 85 C (ss, tt, ff): the step is 10.0 to 10.2 mV against a threshold of 7.07 to 7.40 mV. The first design's 7:6 ratio gave 2.4, 2.2 and 2.1 sigmas there. The model puts the chance of a missed wake-up at 50 mV at ff_hot at 0.5%, against 5% for the first design, and the datasheet states it.

``make phases`` steps the frame start over one slicer period in eight steps of 31.25 ns, at tt, ss_cold and ff_hot at 60 mV and at ss_cold and at ss, 85 C, 1.62 V at 50 mV (``doc/sweeps/phases.txt``).

The flag delay moves by one step for each step of the start and jumps by a slicer period where the first threshold crossing passes a slicer edge. On the present circuit, with the threshold at half the step, it lies between 0.468 and 0.687 us at tt, 0.531 and 0.749 us at ss_cold and 0.406 and 0.625 us at ff_hot at 60 mV, and between 0.656 and 0.874 us at 50 mV at ss_cold, where the chain takes 516 to 521 ns to the threshold. The worst phase at ss_cold and 60 mV reaches the budget's 0.75 us, with the chain's delay of 390 to 394 ns past its 375 ns share, and the wake rows' deck sits at the phase that gives 0.656 us there. At 50 mV at ss, 85 C, 1.62 V two of the eight phases were run before the sweep was stopped for time, and gave 0.906 and 0.875 us. Before the body tap, at 60 mV the delay lay between 0.437 and 0.656 us at ss_cold and at ff_hot alike, with the chain's delay at 282 to 286 ns and 302 to 305 ns, and at 50 mV at ss, 85 C, 1.62 V the chain takes 595 to 605 ns to reach the threshold, because the step is only about 2 mV above it, and the flag delay lies between 0.749 and 0.968 us. That is inside the specification's 1 us at every phase, but the worst phase leaves 32 ns and passes the budget of 0.75 us. The lone bits there still read 7 or 8 samples for each lone 0 and 6 or 7 for the lone 1. It has the same cause as the small upper margin at 50 mV and 85 C, and the datasheet states both for the stretch level.

``make back-to-back`` sends a frame for 0xB5 followed at once by one for 0xB4 at ss_cold (``doc/sweeps/back-to-back.txt``). The flag stayed low through the first frame and rose 0.414 us after the second ended.

Carrier time steps
------------------

The time step is set by the truncation-error tolerance. With ``.option trtol=1`` the frame benches (``wake``, ``wake50``, ``near``, ``false_wake``, and ``back_to_back`` outside CI) take about 17 points a carrier cycle while the carrier is on, and large steps in the quiet hold-off. ``make ppc-check`` runs ``wake`` at tt as it stands and then again with ``trtol=0.1``, about 40 points a cycle. On copies of the present deck at tt (drawn core extracted) the two read 17.2 and 40.0 points a cycle and a slicer-input step of 460.64 and 456.15 mV, an error of +0.98%, within the 1% allowed, and a flag delay of 0.656 us in both. The same pair at ss_cold and ff_hot, the finer run with the earlier 1 us burst, read 542.45 against 534.99 mV (+1.40%) and 400.87 against 395.69 mV (+1.31%), beyond the 1%, with the flag at 0.656 and 0.406 us in both runs of each pair, within 0.03 ns. That miss stays on the pending list. CI's run on a fresh clone of 22f0005 read 462.22, 543.44 and 401.67 mV at tt, ss_cold and ff_hot from the same decks, 0.34%, 0.18% and 0.20% above the copies: its extraction lists the same capacitors under other names and in another order, which alone moves the solution that much, and against the finer runs above its tt figure is +1.33%. At the present steps ``near`` at tt and ``false_wake`` at ss_cold kept the flag low, and ``wake50`` at tt woke at 0.656 us (copies of the present decks).

The frame benches ran at ``trtol=0.3`` (about 28 points a cycle) until the machine that runs CI slowed by about three times, and a run then passed signoff's 30 minutes for one simulation (Design failures, CI over its time). On copies of one ``wake`` run at tt with the earlier 1 us burst, ``trtol=0.3``, 0.6 and 1 read 457.87, 460.97 and 460.45 mV against 456.11 mV at 0.1 (+0.39%, +1.07% and +0.95%), at 27.7, 21.3 and 17.2 points a cycle against 40.0. The error does not fall steadily with the step, and ``trtol=0.45`` with the present burst read +0.51% at tt and +0.95% at ss_cold, but took only 14% fewer tries of a point than 0.3, both with the present burst. ``trtol=1`` takes 41% fewer (Simulation time). Gear integration at ``trtol=1`` read +2.1% at tt with 26.5 points a cycle.

The fixture sets the carrier from a calibration burst during the hold-off. It first held the largest gate swing that the burst reached, through a fast peak detector, but that catches only the largest sampled point, and where the sample points fall moves with every change of time step. With the slicer's breakpoints of the next section moved, the same ``wake`` run at tt read a step of 464.69 mV against 458.19 mV (+1.4%), and a run with ``trtol=0.1`` and twice the breakpoints 461.57 mV, between the two. The fixture now takes the gate's mean square over the burst's last 100 carrier cycles, which whole cycles integrate well at any step, and sets the carrier from its root. The step is also read at the rising clock edges, where the slicer decides, eight before the frame and eight in its start bit, and no longer as an average over the windows, which took in the latch's kickback between the edges. With the peak detector ``trtol=1`` and 2 had moved the step by 2.9%, and 0.5 and 0.7 by 2.4% and 2.2%. The burst was 1 us long with the mean square over its last 200 cycles; at 0.4 us and 100 cycles the step moved by +0.03% at ``trtol=0.3`` and +0.04% at 1, and the burst's carrier points fell from 400 to 160 cycles.

The truncation-error control places the points unevenly over a cycle, and the trapezoidal rule integrates the gate's square and the detectors' rectified current at the same points. For a pure square law the mean-square calibration would cancel that error. The detectors' curve is not one, which is the likely cause of the 1.0% to 1.4% that remains at ``trtol=1``, though no run has separated it. The L-match is a resonator with a Q of 20, and a coarse step shifts its resonance, which the burst measures with the frame's own steps. The overload bench, whose figures are counts and times at 600 mV, runs at ``trtol=2`` (about 15 points a cycle): at tt and ss_cold its stretch moved by under 2 ns, its step by 0.3% and no lone-bit count, against ``trtol=0.5``. At ``trtol=4`` the stretch moved by 5 ns and at 8 by 120 ns at ss_cold. The model's stretch deck stays at ``trtol=1``, because its stretch at 100 mV moved from 352 to 321 ns at ``trtol=2`` and to 210 ns at 4.

Operating point and slicer decisions
------------------------------------

Every bench that starts at an operating point includes ``benches/include/op_check.inc`` and fails when a node lies more than 0.1 V below ``vss`` or above ``vdd``. The kit's res_xhigh_po model can settle at a false operating point of hundreds of volts inside its subcircuit, and ngspice then runs on from it without an error. One such sample of the offset bench held ``vgate`` at 0 V for the whole run. After a transient the check reads the node table that ngspice prints in batch mode before its first step. The table holds the inner nodes of our subcircuits and of the kit's resistor models, so nothing has to be saved, and it is the transient's own first point. The whole-channel benches need this, since an op before their transient stops the correlator's co-simulation. After an op, the deck prints every node to ``op_check.txt`` and the check reads that file, which also holds the MOSFET models' internal body nodes. A tenth of a volt is far above the solver's tolerances and well short of a junction's forward drop, so a node that far out is never a state of the circuit. The model's three decks run the same check. The include links ``scripts/op_check.py`` into the run folder from a shell line and calls the link, because ngspice lowercases alias lines and a path in them breaks wherever the project's path holds capitals.

Every bench that reads ``q`` with the channel's clock (``offset``, ``wake``, ``wake50``, ``near``, ``idle`` and ``back_to_back``) includes ``benches/include/slicer_decisions.inc`` after its own ``.control``. Its first lines say what it needs. It places breakpoints 0.5, 1.5, 2.5 and 3.5 ns after each rising clock edge, where the StrongARM regenerates, and at the same offsets after the falling edge, where the latch resets and the NOR latch behind it must hold ``q``. They come from two pulse sources. ngspice lands on each one and takes a tenth of the gap as its next step, so no step spans an edge or more than 1 ns of regeneration. A first version took the corners from one repeated PWL source, which lost them in some periods: at ss_cold and -40 C one sample took a first step of 1.57 ns across the edge at 2 us and decided wrongly with 160 mV at its input. With the rising edges alone, eight of the 300 offset runs at ff_hot in ``make offset-seeds`` lost ``q`` at a falling edge, with up to 215 mV at the slicer's input, after a step of 0.6 ns across it (on the circuit before the body tap). All eight decided right once the falling edge had its breakpoints too. Left to the truncation-error control, the step grew to 1.56 ns during regeneration, and a StrongARM took the wrong side with 191 mV at its input (Design failures, Slicer decision flipped by long time steps). The breakpoints were first every 0.5 ns from 0.25 to 5.75 ns after the rising edge and from 125.25 to 128.75 ns. On the present circuit those eight samples decide right with the rising-edge breakpoints alone, and with the present ones their offsets lie within 0.001 mV of the earlier setting's. ``make offset-seeds`` checks every decision of its 800 runs with the present setting, and ``make step-check`` compares the benches at both settings. The include then checks every decision from the first edge after ``en`` rises: where the slicer input is more than 20 mV from zero at the edge, ``q`` must be on its side 150 ns later. The bench prints ``decisions_checked`` and ``decisions_wrong`` and fails on a wrong one. ``slicer_check`` keeps its own step of 0.1 ns and fails when one of its 36 decisions at 1 mV is wrong.

The bounded steps add time points only near the clock edges, and most of all where a bench is otherwise quiet. With the earlier breakpoints the nominal offset run at tt took 5,153 points, against 3,076 with the present ones and 1,602 with none (Simulation time).

A scratch copy with the former RG (res_xhigh_po, W 0.35, L 55) and an ``.ic`` of -0.5 V on its far inner node failed ``offset`` and ``wake`` at ff_hot with the check's error, which named ``xref.xrg.t2`` and ``xref.net7``, and a node held at -0.3 V in a scratch ``ota_ol`` failed its op. The real circuits passed at tt, ss_cold and ff_hot with every node between 0 V and the supply.

The offset and overload benches also set a nodeset of 0.85 V on the amplifier's outputs and on
``cmsense``, and ``.options noopiter``. Every run of the offset bench reaches its operating point through ngspice's dynamic
gmin stepping, after the first Newton iterations fail. In sample 110018 (``--seed 11``, ff_hot,
85 C) those first iterations threw the outn-side strip next to ``cmsense`` so far out that its
model overflowed (``Error: 4.71214e+174, 2 out of range for ^`` in its body resistor). The body's
voltage coefficient turns its resistance negative beyond about 2.6 kV across a 340 um strip,
which is also where the model's false operating points come from. Gmin stepping recovered, every
node was within the rails and the run read 1.01 mV, but signoff voids a run that prints an
ngspice error. With the nodeset the same run prints no error and reads the same 1.01082 mV. Over
the 100 samples of that draw at ff_hot and 85 C, 99 were measured before and all 100 after
(sigma 0.785 mV), and no sample's figure moved by more than 0.0007 mV. CI's 30 samples at tt and
27 C gave a sigma of 0.9689 mV before and after, with no sample moved by more than 0.0001 mV, and the
overload bench at tt read the same 8 and 8 samples, with its times within 1 ns. The nodeset only
moves where the iterations start. Gmin stepping still runs in every sample. The other 500 runs
of that draw were not rerun. A false operating point would still fail the node check, and an
overflow would still void the run. ``ota_ol``, ``amp_loop``, ``cmfb_loop`` and the limiter deck
name the OTA ``xdut`` or ``xota`` and were left as they are.

The nodeset alone did not keep every sample off a false state. In ``make offset-seeds`` (``--seed 1``, 800 runs, nodeset in place) sample 10059 at ss_cold and -40 C settled with the inner nodes of the CMFB strips near 20 kV, and the node check voided it. It did so without the nodeset too, and with more gmin steps or none. With ``.options noopiter`` ngspice skips the plain Newton iterations and starts at gmin stepping, and the sample read 0.960 mV. Eight samples at tt and 27 C read their recorded offsets within 0.0001 mV with it. Both benches now set it. With it every sample of ``--seed 1`` at ss_cold and -40 C was measured (100 of 100, sigma 0.901 mV, no wrong decision). Of the 99 measured before, 98 read the same within 0.001 mV, and sample 10091 tripped one slicer clock later, 0.48 mV higher, which is one step of the bench's ramp. ``--seed 11`` at ff_hot and 85 C gave 100 of 100 again (sigma 0.785 mV), and the overload bench at tt read the same counts, with its stretch within 0.02 ns.

Simulation time
---------------

A run's cost is its time points times the cost of a point. We counted both with ngspice's ``rusage everything`` on copies of one ``wake`` run and one nominal ``offset`` run at tt (drawn core extracted), each changed in one thing. The copies ran side by side on a loaded machine, so the CPU seconds compare only within a table, while the points are exact. The correlator's stand-in is a plain AND gate in its place, and the resistor stand-ins are plain resistors of each strip's value, for this profile only.

.. list-table:: ``wake`` at tt, one frame at 60 mV
   :header-rows: 1

   * - Run
     - Accepted points
     - Rejected points
     - CPU s
   * - As it stood (breakpoints every 0.5 ns, ``trtol=0.3``)
     - 186,908
     - 61,531
     - 745
   * - Correlator replaced by a gate
     - 187,481
     - 61,460
     - 712
   * - CMFB divider's 18 res_xhigh_po strips as plain resistors
     - 187,405
     - 61,596
     - 518
   * - Breakpoints every 1 ns over 4 ns after each edge
     - 174,534
     - 64,445
     - 720
   * - The same at ``trtol=1``
     - 109,906
     - 31,281
     - 442

.. list-table:: ``offset`` at tt, nominal
   :header-rows: 1

   * - Run
     - Accepted points
     - Newton iterations
     - CPU s
   * - As it stood
     - 5,153
     - 16,002
     - 14.1
   * - No slicer breakpoints
     - 1,602
     - 8,336
     - 8.4
   * - Breakpoints every 1 ns over 4 ns after each edge
     - 3,076
     - 11,028
     - 9.7
   * - The 18 res_xhigh_po strips as plain resistors (a pair run at once: 17.4 and 18.8 s as it stood)
     - 5,160
     - 16,050
     - 11.6 and 12.9
   * - All 237 res_high_po units as plain resistors
     - 5,149
     - 15,988
     - 14.2
   * - Every extracted wiring capacitor removed
     - 5,392
     - 16,835
     - 17.6

The frame benches spend their points on the carrier. Of the 187,000 points of ``wake``, about 31,000 fall in the 60 us of hold-off, where the breakpoints set them (128 points a slicer period), and the rest while the carrier is on or dying away, at 28 points a cycle, with a third as many rejected tries again. The correlator's co-simulation costs about 4%. The cost of a point is mostly the transistors and the CMFB divider: its 18 res_xhigh_po strips, whose kit model has a body resistance that depends on its own voltage, take about 30% of every run, while the 237 res_high_po units of the body divider, fbnet and the reference, which are plain resistors in the kit's model, take no measurable time. The wiring capacitors cost nothing either, and removing them moved the offset by 0.46 mV. KLU in place of the sparse solver had saved 7% on the overload deck.

The cuts follow from that. The breakpoints now cover 4 ns after each clock edge at 1 ns, which takes the quiet benches (``offset``, ``idle``) to about 60% of their points and the frame benches to about 93%. The overload bench runs at ``trtol=2``. The frame benches now run at ``trtol=1`` with a 0.4 us calibration burst (Carrier time steps). The ratio check runs its two offset decks at once and reads the model run that the sign-off has just made. The divider's strips stay as drawn: each 680 um unit is two 340 um strips in series, and a unit in one strip would double the OTA's width to save a quarter of every run. Nor can the netlist join them, because every device after them would then draw another mismatch sample.

``make step-check`` runs ``wake``, ``wake50``, ``overload`` and CI's 30 offset samples at 27 C at tt and ss_cold with the present settings, and again from copies of the same runs with the earlier ones, and compares them (``doc/sweeps/step-check.txt``).
At both corners every figure held: the steps within 0.04%, the flag on the same sample, every lone-bit count equal, the overload stretch within 0.8 ns, and the offset sigma within 0.0001 mV, with no wrong decision.

On copies of the ``wake`` deck at tt (drawn core extracted), run side by side on the slower machine with seven to nine runs at once, so that the CPU seconds compare only roughly, the steps and the burst gave:

.. list-table:: ``wake`` at tt, one frame at 60 mV, with the present breakpoints
   :header-rows: 1

   * - Run
     - Accepted points
     - Rejected points
     - Newton iterations
     - CPU s
     - Step (mV)
   * - ``trtol=0.3``, 1 us burst (as it stood)
     - 174,528
     - 64,422
     - 636,455
     - 1920
     - 457.87
   * - ``trtol=0.3``, 0.4 us burst
     - 168,360
     - 61,861
     - 614,034
     - 1869
     - 458.01
   * - ``trtol=0.6``, 1 us burst
     - 135,583
     - 44,458
     - 490,264
     - 1510
     - 460.97
   * - ``trtol=1``, 1 us burst
     - 109,921
     - 31,346
     - 388,679
     - 1203
     - 460.45
   * - ``trtol=1``, 0.4 us burst (present)
     - 106,116
     - 29,991
     - 375,727
     - 1147
     - 460.64
   * - ``trtol=0.1``, 0.4 us burst (``make ppc-check``'s finer run, with fewer runs beside it)
     - 243,846
     - 98,697
     - 878,209
     - 1904
     - 456.15

The present setting takes 41% fewer tries of a point and 39% fewer Newton iterations than ``trtol=0.3`` with the same burst, and 43% and 41% fewer than the setting before it. The same deck at ss_cold and ff_hot took 1272 and 1251 CPU s, ``near`` at tt 1386 s and ``wake50`` at tt 1269 s, with nine runs at once, and ``false_wake`` at ss_cold 1151 s, so every frame run stays within signoff's 30 minutes on that machine, the longest by 23%.

The ngspice time of each bench, summed over its runs, in CI's whole run on a fresh clone of 4927dcd (from its record, another day's machine), on b2e6892 (alone on an 8-core machine) and on 22f0005 (a slower machine), is below. The frame benches grew while the quiet benches shrank, and a ``wake`` run of the earlier settings took 745 CPU s on this machine beside 659 s with the present ones, so the two columns differ by machine as well as by settings. CI prints the same table from its own run.

.. list-table:: ngspice CPU time of each bench (s), summed over its runs
   :header-rows: 1

   * - Bench
     - 4927dcd
     - b2e6892
     - 22f0005
   * - ``near`` (3 runs)
     - 1843
     - 2231
     - 3252
   * - ``wake`` (3)
     - 1681
     - 1961
     - 2993
   * - ``wake50`` (3)
     - 1594
     - 2023
     - 2751
   * - ``offset`` (90)
     - 1316
     - 867
     - 2705
   * - ``false_wake`` (1)
     - 458
     - 656
     - 706
   * - ``idle`` (3)
     - 478
     - 432
     - 1254
   * - ``overload`` (3)
     - 479
     - 415
     - 844
   * - whole ``.ci/run``
     - 2326 s wall, 174 CPU min
     - 2366 s wall, 187 CPU min
     - 3400 s wall, 309 CPU min

The run on 22f0005, a fresh clone on a slower machine (``idle``, ``offset`` and ``overload``, unchanged, took 2.0 to 3.1 times their time on b2e6892), has the frame benches at ``trtol=1`` with the 0.4 us burst; it gave SIGNOFF PASS for the core and the channel, with the longest frame run 1094 CPU s. Every run missed the budget of 30 minutes and 150 CPU minutes and the aim of 20 and 100 (Design failures, CI over its time). signoff runs the offset samples and the locked rows first and ``false_wake`` late, so the last ten minutes hold one frame bench and the faults.

Model
=====

The Python model in ``model/`` carries the chain from the carrier at the gate to the slicer's decision in a few equations, and takes every parameter from block simulations at the corner (``model/README.md`` gives the equations). It is the ``model`` command bench, which runs four short decks through signoff's header and netlists (det_pair alone with the carrier at 40, 50, 60 and 80 mV, the operating point, closed-loop response and ``.noise`` of the chain, a 60 mV transient of the chain with its clock running, and bursts at 100, 200 and 600 mV for the stretch), fits the detector's slope factor, and compares its slicer-input step with that transient. The locked row ``model_step`` holds that error within 10%, and the project row ``model_margin`` holds the model's smaller threshold margin at 60 mV at four offset sigmas or more.

.. list-table:: Model at each corner (``model`` bench through ``signoff sim`` on the detector pair with the body tap, det_pair and OTA extracted, the rest schematic; model figures unless marked)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - slicer-input step at 60 mV, model and transistor transient (mV)
     - -455, -469
     - -532, -568
     - -395, -398
   * - ``step_error_pct``
     - 3.0
     - 6.4
     - 0.8
   * - slope factor n of the detector
     - 2.01
     - 2.14
     - 1.99
   * - threshold (mV) and theta at 60 mV
     - 7.73, 0.51
     - 8.91, 0.50
     - 6.81, 0.51
   * - closed-loop gain and bandwidth (MHz)
     - 29.7, 0.79
     - 29.6, 0.64
     - 29.8, 1.00
   * - offset sigma from the budget (mV)
     - 0.95
     - 0.96
     - 0.94
   * - noise at the detector output, estimate (uV rms)
     - 91
     - 76
     - 105
   * - lower and upper margin at 60 mV (sigmas)
     - 8.1, 8.0
     - 9.3, 9.5
     - 7.2, 6.8
   * - upper margin at 50 mV (sigmas)
     - 3.3
     - 4.1
     - 2.7
   * - missed wake-up at 60 and 50 mV, estimate
     - 2e-15, 7e-4
     - 2e-20, 2e-5
     - 1e-11, 5e-3
   * - false wake-up on 0xB5 at 60 mV, and in an idle frame window, estimate
     - 8e-17, 1e-19
     - 1e-22, 4e-24
     - 5e-13, 2e-16
   * - carrier at which a chain 3 sigmas off still wakes (mV)
     - 50
     - 48
     - 52
   * - CPU time of the bench (s)
     - 84
     - 79
     - 74

The step error is largest at ss_cold because the AC run takes the closed-loop gain at the idle point, where it is lowest, while the real step swings through balance. The model's offset sigma (0.95 mV at tt) lies within the 30-sample figures of the ``offset`` row at 27 C, 0.89 to 0.99 mV over the sets of draws run so far (Offset), each an estimate with a spread of about 13%. The body tap holds theta near 0.5 at every corner, so the 50 mV miss is now set by the hot corner and the cold one alike: 5e-3 at ff_hot and 2e-5 at ss_cold, against 0.05 and 2e-8 with the first design's 7:6 ratio. The probabilities are estimates: the noise comes from ``.noise``, the slicer's own noise is left out, and the samples are taken as independent. The floor of the miss probability at high levels is the share of chains whose offset puts the threshold below the idle level, where the 0s read as 1s.

``make offset-shares`` prints each group's share of the offset at tt from the model's budget: the detector pair and step devices 53.5% (0.695 mV, of which the body tap's ratio error is about 0.015 mV), the OTA input pair 41.4%, the folding sinks 2.0%, the slicer 1.7%, fbnet and the CMFB 0.9%, and the cascode loads 0.5% (0.950 mV in all). The OTA input pair gives 0.61 mV rather than the plan's 0.45 mV, since the kit scales the mismatch of its L = 0.5 um devices up. ``make offset-ratio-check`` runs the nominal offset bench at tt with one replica unit added (eight units on six sinks for seven) in a scratch copy of the extracted det_pair, and both runs take the ramp at 0.08 mV a slicer clock. The figure moved by 5.639 mV against the model's 5.680 mV, 0.7% off. At the bench's own 0.5 mV a clock the same pair of runs moved by 5.226 mV, 8% off, because the trip of each run lands anywhere within one ramp step. CI runs the ratio check, which fails beyond 5%, and prints the shares from the sign-off's own model run at tt.

The model also carries the stretch of a 1 against the carrier level, so that its probabilities hold from 30 to 600 mV. A fourth deck of the chain, with the slicer's clock held low, sends bursts of 1.5 us at 100, 200 and 600 mV and measures how much longer each lasts at the slicer input than on air. The model takes the stretch as linear in the detector step between those points and holds it beyond 600 mV (``model/README.md``). At tt it is 352, 172 and 153 ns (``signoff sim signoff/coewake.toml model --corner tt`` on 4ac8438, det_pair and the OTA extracted). It falls with the level, because the fall sink and the limiter act only on large steps, and below 100 mV it is the amplifier's own slow return from its rails. The ``overload`` bench's own figure, a whole 2 us bit at 600 mV with the clock running, is 151 ns at tt, within 2 ns of the model's 153 ns, and 210 ns at ss_cold (``signoff sim`` runs of the overload deck on 1871f29). A lone 0 reads five samples at every phase while the stretch stays under three slicer periods (750 ns), which holds at every level up to 1 V in the model at tt, so the model's missed wake-up stays at its offset floor from 60 to 600 mV, where the model of the circuit before the cure missed every frame from 400 mV at tt. With the clock running the three stretches came out within 9 ns of these, and bursts of 1 us gave a stretch of -55 ns at 100 mV, so the burst length matters more than the clock.

The planted fault ``replica_unit_dropped`` drops one replica unit from det_pair's schematic and from the layout script alike, so LVS still matches. The replica then runs 20% denser than the main detector, the threshold falls to 1.25 mV at tt, and ``model_margin`` reads 1.23 sigmas there.

Correlator benches and flow
===========================

The correlator's cocotb bench (``tests/rtl/correlator_bench.py``, the ``correlator_tb`` bench) drives 176 cases into the RTL in Icarus and compares ``flag`` on every falling clock edge with the model's correlator (``model/correlator.py``), whose sample streams come from ``model/stream.py``. The cases cover the eight sample phases, 0xB4 and each of its one-bit neighbours, the frame under way at arming (0x36 for the node 0xB0 at eight phases), ``q`` high for 1.5, 18 and 30 us after ``en``, ``en`` and ``ready`` rising mid-frame, back-to-back frames with stop bits of 6, 7 and 8 samples, lone bits stretched and shrunk by up to three samples, every vote window, 64 seeded frames with random flips, and twelve frames drawn by the chain's model at tt at the carrier levels where a chain 3 sigmas off misreads 2, 10 and 30% of its 1 samples. Where the specification fixes the answer, the bench also checks that a matching frame flags 0 to 1 us after its end and that a neighbour never flags. The planted fault ``correlator_vote_early`` moves the vote to samples 2 to 4 and fails 21 cases. The RTL testbench of the second review (``tests/rtl/correlator_tb.sv``, 99 checks, ``rtl_cases``) stays as it was.

The reset test (``reset_x``) powers the RTL up twice while ``ready`` is low, once with every register unknown and once with every register at 1, and checks that ``flag`` is known after reset and over 300 clocks after ``ready`` rises: 341 checks from each start, no unknown output.

``flow/run.sh`` takes the correlator through the stock OpenROAD flow for sky130hd with the slow and fast corners (ss_100C_1v60 and ff_n40C_1v95, 5% derate), and then times the final database one corner at a time. It gives 187 cells (32 flip-flops, 1889 um2 of cells on a 69 um square die), no routing violation, a worst setup slack of 8.96 ns (the 10 ns bound on the release of ``en`` and ``ready`` to the reset pins) and a worst hold slack of 0.18 ns at the fast corner. Its power at tt and 4 MHz is 8.8 uW, from the switching activity of a gate-level run of the routed netlist through the hold-off and one matching frame. The flow takes about 90 CPU s.
