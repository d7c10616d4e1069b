"""Lock figures of a settling run: python3 loop_measure.py DAT VCD N FREF CYCLES."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fracn.measure import crossings, lock_figures  # noqa: E402
from fracn.waves import read_table, read_vcd_edges  # noqa: E402


def main(argv):
    if len(argv) != 6:
        raise SystemExit("usage: loop_measure.py DAT VCD N FREF CYCLES")
    dat, vcd, n, fref, cycles = argv[1], argv[2], float(argv[3]), float(argv[4]), int(argv[5])
    table = read_table(dat, ["ref_d", "div_a", "vc", "c1top", "vdd_ring", "early"])
    vdd = max(table["ref_d"].max(), 0.1)
    ref = crossings(table["time"], table["ref_d"], vdd / 2)
    div = crossings(table["time"], table["div_a"], vdd / 2)
    ring = read_vcd_edges(vcd, "ring_clk")
    figures = lock_figures(ref, div, ring, n, fref, cycles)
    first = div[abs(div - ref[0]).argmin()] - ref[0]
    print(f"locked = {int(figures['locked'])}")
    print(f"residual_ps = {figures['residual'] * 1e12:.4g}")
    print(f"freq_error_ppm = {figures['ppm']:.4g}")
    print(f"mean_error_ps = {figures['mean_error'] * 1e12:.4g}")
    print(f"initial_error_ps = {first * 1e12:.4g}")
    print(f"vc_final_v = {table['vc'][-1]:.5g}")
    print(f"c1top_final_v = {table['c1top'][-1]:.5g}")


if __name__ == "__main__":
    main(sys.argv)
