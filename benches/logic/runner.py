"""Builds fracn_logic under Icarus and runs the cocotb cases; prints one line a case."""

import argparse
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--module", default="logic_cases")
    parser.add_argument("--cases", default="", help="comma-separated case names, all when empty")
    args = parser.parse_args()

    work = Path(args.work)
    rtl = Path(args.rtl)
    sources = sorted(rtl.glob("*.sv"))
    if not sources:
        sys.exit(f"runner: no SystemVerilog sources in {rtl}")

    runner = get_runner("icarus")
    runner.build(sources=sources, includes=[rtl], hdl_toplevel="fracn_logic",
                 build_dir=work, timescale=("1ps", "1ps"), always=True)
    # the runner hands its own sys.path to the simulator as PYTHONPATH
    sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "logic")]
    results = work / "results.xml"
    if results.exists():
        results.unlink()
    runner.test(test_module=args.module, hdl_toplevel="fracn_logic", build_dir=work,
                test_dir=work, results_xml=str(results), seed=1,
                testcase=[name for name in args.cases.split(",") if name] or None)

    if not results.exists():
        sys.exit("runner: cocotb wrote no results")
    cases = ElementTree.parse(results).getroot().iter("testcase")
    failures = 0
    count = 0
    for case in cases:
        count += 1
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        failures += failed or skipped
        verdict = "FAIL" if failed else "SKIPPED" if skipped else "pass"
        detail = ""
        for tag in ("failure", "error"):
            node = case.find(tag)
            if node is not None:
                detail = (node.get("message") or node.text or "").strip().splitlines()
                detail = detail[-1] if detail else ""
        print(f"case {case.get('name')}: {verdict}{' ' + detail if detail else ''}")
    print(f"cases = {count}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
