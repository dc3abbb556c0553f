* coewake channel: core, feedback, slicer, reference and correlator
* The correlator is the RTL through d_cosim (correlator_cosim), so a deck that
* instantiates coewake must include benches/include/correlator.inc first.
.include spice/core.spice

.subckt coewake vdd vss rf vgate clk en a7 a6 a5 a4 a3 a2 a1 a0 flag
xcore vdd vss rf vgate det ref inp inn outp outn vcm ibias_det ibias_ota core
xfb det ref inp inn outp outn vss vdd ibias_fb fbnet

* carrier raises det above ref and drives outn above outp
xslicer vdd vss clk en outn outp q slicer

xref vdd vss en ibias_det ibias_ota vgate vcm ready ibias_fb reference
xcorr clk en ready q a7 a6 a5 a4 a3 a2 a1 a0 flag vdd vss correlator_cosim
.ends coewake
