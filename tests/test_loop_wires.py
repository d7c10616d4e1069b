import pathlib
import subprocess

LIB = pathlib.Path(__file__).resolve().parents[1] / "benches" / "lib"


def wires(tmp_path, drop=()):
    script = tmp_path / "case.tcl"
    script.write_text(f"source {LIB / 'bench.tcl'}\nsource {LIB / 'loop.tcl'}\n"
                      "set models {}\n"
                      "foreach block $loop::blocks { dict set models $block cell }\n"
                      f"set models [dict remove $models {' '.join(drop)}]\n"
                      "puts [loop::wires $models]\n")
    result = subprocess.run(["tclsh", str(script)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def test_nets_between_blocks_carry_a_wire_load(tmp_path):
    lines = wires(tmp_path)
    nets = [line.split()[1] for line in lines]
    assert sorted(nets) == ["clk_ref", "dn", "dnb", "early", "nbias", "ref_sq", "up", "upb", "vdd_ring"]
    assert all(line.endswith(" 0 {cwire}") and line.startswith("Cw_") for line in lines)


def test_a_block_left_out_takes_its_nets_with_it(tmp_path):
    nets = [line.split()[1] for line in wires(tmp_path, ("refbuf", "vreg"))]
    assert "ref_sq" not in nets and "clk_ref" not in nets and "vdd_ring" not in nets
    assert "nbias" in nets and "up" in nets
    nets = [line.split()[1] for line in wires(tmp_path, ("cp", "cgm_bias"))]
    assert "up" not in nets and "nbias" not in nets and "ref_sq" in nets
