"""layout/merge_parallel.tcl: parallel transistors of an extracted netlist merged with m and mult."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def merge(name, tmp_path):
    out = tmp_path / "out.spice"
    run = subprocess.run(["tclsh", str(ROOT / "layout" / "merge_parallel.tcl"), str(CASES / name), str(out)],
                         capture_output=True, text=True)
    return run, out


def lines(path):
    return [line for line in path.read_text().splitlines() if line and not line.startswith("*")]


def test_fingers_merge_and_the_finger_with_the_node_area_stays(tmp_path):
    run, out = merge("merge_parallel_in.spice", tmp_path)
    assert run.returncode == 0, run.stderr
    assert "6 transistors into 4 lines" in run.stdout
    text = lines(out)
    assert "X0 vss g vss b sky130_fd_pr__pfet_01v8 ad=1.45 as=656.13 l=0.5 pd=10.58 ps=5.3868k w=5" in text
    assert "X1 vss g vss b sky130_fd_pr__pfet_01v8 ad=1.45 as=0 l=0.5 pd=10.58 ps=0 w=5 m=2 mult=2" in text


def test_drain_and_source_swap_with_their_junctions(tmp_path):
    run, out = merge("merge_parallel_in.spice", tmp_path)
    text = lines(out)
    # X3 is X4 drawn the other way round; X5 has another length and stays apart
    assert "X3 a g b vss sky130_fd_pr__nfet_01v8 ad=1.3 as=2.61 l=0.15 pd=9.0 ps=18.58 w=9 m=2 mult=2" in text
    assert "X5 a g b vss sky130_fd_pr__nfet_01v8 ad=1.3 as=2.61 l=0.3 pd=9.0 ps=18.58 w=9" in text


def test_capacitors_and_resistors_pass_unchanged(tmp_path):
    run, out = merge("merge_parallel_in.spice", tmp_path)
    text = lines(out)
    assert text.count("X6 a b sky130_fd_pr__cap_mim_m3_1 l=5.8 w=5.8") == 1
    assert "X7 a b sky130_fd_pr__cap_mim_m3_1 l=5.8 w=5.8" in text
    assert "X8 a vss vss sky130_fd_pr__res_high_po_0p35 l=50" in text
    assert "C0 a b 1.2e-16" in text
    assert text[0] == ".subckt cell vdd vss a b g" and text[-1] == ".ends cell"


def test_continuation_lines_fail(tmp_path):
    run, _ = merge("merge_parallel_continued.spice", tmp_path)
    assert run.returncode == 1 and "continuation" in run.stderr


def test_a_multiplied_transistor_fails(tmp_path):
    run, _ = merge("merge_parallel_multiplied.spice", tmp_path)
    assert run.returncode == 1 and "already multiplied" in run.stderr


def test_a_missing_argument_fails(tmp_path):
    run = subprocess.run(["tclsh", str(ROOT / "layout" / "merge_parallel.tcl")], capture_output=True, text=True)
    assert run.returncode == 2
