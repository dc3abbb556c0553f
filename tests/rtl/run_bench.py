#!/usr/bin/env python3
"""Runs the correlator's cocotb bench in Icarus and prints its misses and failures = N."""
import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path[:0] = [str(HERE), str(ROOT)]


def main():
    out = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl") / "cocotb"
    out.mkdir(parents=True, exist_ok=True)
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        print(f"cannot run the bench: cocotb is not installed ({error})")
        return 1
    import correlator_cases
    expected = [case.name for case in correlator_cases.cases()]

    # cocotb's runner exits through SystemExit when Icarus is missing or fails
    try:
        runner = get_runner("icarus")
        runner.build(sources=[ROOT / "rtl" / "correlator.sv"], hdl_toplevel="correlator", build_dir=out,
                     always=True, timescale=("1ns", "1ps"), log_file=out / "build.log")
        results = runner.test(test_module="correlator_bench", hdl_toplevel="correlator", build_dir=out,
                              test_dir=out, results_xml=str(out / "results.xml"), seed=1,
                              log_file=out / "sim.log")
    except (SystemExit, Exception) as error:
        print(f"cannot run the bench: {type(error).__name__} {error}; see {out}")
        return 1

    try:
        run = ElementTree.parse(results).getroot().iter("testcase")
        verdicts = {case.get("name").split("case=", 1)[-1]: case.find("failure") for case in run}
    except (OSError, ElementTree.ParseError, AttributeError) as error:
        print(f"cannot read {results}: {error}")
        return 1
    if sorted(verdicts) != sorted(expected):
        missing = sorted(set(expected) - set(verdicts))
        print(f"the bench reported {len(verdicts)} of {len(expected)} cases; missing {missing[:5]}; see {out}/sim.log")
        return 1

    misses = [name for name in expected if verdicts[name] is not None]
    for name in misses:
        # cocotb adds the asserted expression on a second line
        print(f"miss {name}: {verdicts[name].get('message', '').strip().splitlines()[0]}")
    print(f"cases = {len(expected)}")
    print(f"failures = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
