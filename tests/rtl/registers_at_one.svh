// Every register of the correlator at 1, as a power-up may leave it. A
// register added to the RTL must be added here.
dut.sample = '1;
dut.holdoff = '1;
dut.zeros = '1;
dut.receiving = '1;
dut.waived = '1;
dut.position = '1;
dut.votes = '1;
dut.framing_ok = '1;
dut.address_ok = '1;
dut.pending = '1;
dut.verdict = '1;
dut.flag = '1;
