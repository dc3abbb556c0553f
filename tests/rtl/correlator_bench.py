"""cocotb bench of the correlator: flag against the behavioural model on every falling edge."""
import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, RisingEdge, Timer, ValueChange

import correlator_cases
from model.correlator import predict

CASES = correlator_cases.cases()
# flag is read this long after each falling edge
SETTLE_NS = 1
WAKE_WINDOW_NS = 1000


async def flag_rises(dut, times):
    while True:
        await ValueChange(dut.flag)
        if str(dut.flag.value) == "1":
            times.append(get_sim_time("ns"))


@cocotb.test()
@cocotb.parametrize(case=[cocotb.Param(case, case.name) for case in CASES])
async def correlator_case(dut, case):
    predicted = predict(case.address, case.en, case.ready, case.q)
    dut.en.value = 0
    dut.ready.value = 0
    dut.q.value = 0
    dut.addr.value = case.address
    Clock(dut.clk, correlator_cases.CLOCK_NS, unit="ns").start(start_high=False)
    rises = []
    cocotb.start_soon(flag_rises(dut, rises))

    misses = []
    rising_edges = []
    for clock, (en, ready, q) in enumerate(zip(case.en, case.ready, case.q)):
        await RisingEdge(dut.clk)
        rising_edges.append(get_sim_time("ns"))
        await Timer(case.skew_ns, unit="ns")
        dut.en.value = en
        dut.ready.value = ready
        dut.q.value = q
        await FallingEdge(dut.clk)
        await Timer(SETTLE_NS, unit="ns")
        flag = str(dut.flag.value)
        if flag != str(predicted[clock]):
            misses.append(clock)
            if len(misses) == 1:
                dut._log.info("%s: flag %s after clock %d, the model has %d", case.name, flag, clock, predicted[clock])

    start = rising_edges[0]
    problems = []
    if misses:
        problems.append(f"flag differs from the model on {len(misses)} clocks, first in clock {misses[0]}")
    if case.expect == "quiet" and rises:
        problems.append(f"flag rose {(rises[0] - start) / 1000:.3f} us into a case that must not wake")
    if case.expect == "wake":
        end = start + case.wake_end * correlator_cases.CLOCK_NS + case.skew_ns
        if not rises:
            problems.append("flag never rose")
        elif not 0 <= rises[0] - end <= WAKE_WINDOW_NS:
            problems.append(f"flag rose {rises[0] - end:.0f} ns after the frame end, not 0 to {WAKE_WINDOW_NS} ns")
    assert not problems, "; ".join(problems)
