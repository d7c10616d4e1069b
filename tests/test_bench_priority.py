import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_a_bench_that_gives_way_runs_its_children_lower():
    script = (f"source {ROOT / 'benches' / 'lib' / 'bench.tcl'}\n"
              "set before [exec sh -c {ps -o ni= -p $$}]\n"
              "bench::give_way\n"
              "puts \"$before [exec sh -c {ps -o ni= -p $$}]\"\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    before, after = (int(value) for value in result.stdout.split())
    assert after >= 10 and after >= before
