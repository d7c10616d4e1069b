"""Builds fracn_logic under Icarus and runs the cocotb cases; prints one line a case."""

import argparse
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


class RunnerError(RuntimeError):
    pass


def summarize(results):
    """(name, verdict, detail) for every case of a cocotb results file."""
    results = Path(results)
    if not results.exists():
        raise RunnerError(f"{results} is missing: cocotb wrote no results")
    try:
        root = ElementTree.parse(results).getroot()
    except ElementTree.ParseError as error:
        raise RunnerError(f"{results} is not readable: {error}") from error
    rows = []
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise RunnerError(f"{results} has a case without a name")
        detail = ""
        verdict = "pass"
        for tag, word in (("skipped", "SKIPPED"), ("error", "ERROR"), ("failure", "FAIL")):
            node = case.find(tag)
            if node is not None:
                verdict = word
                text = (node.get("message") or node.text or "").strip().splitlines()
                detail = text[0].strip() if text else ""
        rows.append((name, verdict, detail))
    if not rows:
        raise RunnerError(f"{results} lists no case")
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build" / "logic" / "bench"))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"))
    parser.add_argument("--module", default="logic_cases")
    parser.add_argument("--cases", default="", help="comma-separated case names, all when empty")
    args = parser.parse_args()

    from cocotb_tools.runner import get_runner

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

    try:
        rows = summarize(results)
    except RunnerError as error:
        sys.exit(f"runner: {error}")
    failures = 0
    for name, verdict, detail in rows:
        failures += verdict != "pass"
        print(f"case {name}: {verdict}{' ' + detail if detail else ''}")
    print(f"cases = {len(rows)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
