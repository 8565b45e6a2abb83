"""layout/bus_resistance.tcl: the tank buses' series resistance from the layout's geometry record."""
import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.tech" / "combined"
CORNER_FILES = {"typical": "rescap/res_typical__cap_typical.spice", "high": "rescap/res_high__cap_high.spice"}
MODELS = "continuous/models_resistors.spice"
TREF = 30.0


def kit_value(relative, name):
    match = re.search(rf"[\s+]{name}\s*=\s*([-+0-9.eE]+)", (KIT / relative).read_text())
    assert match, f"{name} not in {relative}"
    return float(match.group(1))


def sheet(param, corner, celsius, tc_name):
    delta = celsius - TREF
    tc1 = kit_value(MODELS, "tc1" + tc_name)
    tc2 = kit_value(MODELS, "tc2" + tc_name)
    return kit_value(CORNER_FILES[corner], param) * (1 + tc1 * delta + tc2 * delta * delta)


def rm(layer, corner="typical", celsius=27):
    return sheet(f"rm{layer}", corner, celsius, f"sky130_fd_pr__res_generic_m{layer}")


def poly(corner="typical", celsius=27):
    """The kit's plain poly: its subcircuit's tc1rsgpu and tc2rsgpu about ngspice's default tnom of 27 C."""
    delta = celsius - 27
    tc1 = kit_value(MODELS, "tc1rsgpu")
    tc2 = kit_value(MODELS, "tc2rsgpu")
    return kit_value(CORNER_FILES[corner], "rp1") * (1 + tc1 * delta + tc2 * delta * delta)


def calculate(name, tmp_path, env=None):
    out = tmp_path / "tank_buses.spice"
    run = subprocess.run(["tclsh", str(ROOT / "layout" / "bus_resistance.tcl"), str(CASES / name), str(out)],
                         capture_output=True, text=True, env=env)
    return run, out


def equivalents(stdout):
    """(side, metal) -> {celsius: ohm} from the table."""
    table = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 5 and words[0] in ("outp", "outn", "differential") and words[1] in CORNER_FILES:
            table[words[0], words[1]] = dict(zip((-40, 27, 125), map(float, words[2:])))
    assert len(table) == 6, stdout
    return table


def table_of(name, tmp_path):
    run, _ = calculate(name, tmp_path)
    assert run.returncode == 0, run.stderr
    return equivalents(run.stdout)


def test_one_unit_at_the_far_end_sees_the_whole_strip(tmp_path):
    table = table_of("bus_end_one.tsv", tmp_path)
    squares = 100 / 2
    for corner in CORNER_FILES:
        assert table["outp", corner][27] == pytest.approx(squares * rm(4, corner), rel=1e-4)
    assert table["differential", "typical"][27] == pytest.approx(2 * squares * rm(4), rel=1e-4)


def test_units_spread_from_one_end_see_a_third(tmp_path):
    table = table_of("bus_end_spread.tsv", tmp_path)
    count = 1000
    whole = 100 / 2 * rm(4)
    assert table["outp", "typical"][27] == pytest.approx(whole * (2 * count - 1) / (6 * count), rel=1e-4)
    assert table["outp", "typical"][27] == pytest.approx(whole / 3, rel=2e-3)


def test_a_centre_feed_gives_a_quarter_of_the_end_fed_spread(tmp_path):
    end_fed = table_of("bus_end_spread.tsv", tmp_path)["outp", "typical"][27]
    centre = table_of("bus_centre_spread.tsv", tmp_path)
    for side in ("outp", "outn"):
        assert centre[side, "typical"][27] == pytest.approx(end_fed / 4, rel=3e-3)


def test_stitched_metal4_and_metal5_are_sheets_in_parallel(tmp_path):
    table = table_of("bus_parallel.tsv", tmp_path)
    for corner in CORNER_FILES:
        for celsius in (-40, 27, 125):
            parallel = 1 / (1 / rm(4, corner, celsius) + 1 / rm(5, corner, celsius))
            assert table["outp", corner][celsius] == pytest.approx(50 * parallel, rel=1e-4)


def test_cuts_in_parallel_and_a_unit_stack_in_series(tmp_path):
    table = table_of("bus_cuts.tsv", tmp_path)
    for corner in CORNER_FILES:
        via3 = sheet("rcvia3", corner, 27, "rvia3")
        assert table["outp", corner][27] == pytest.approx(via3 / 12, rel=1e-4)
        stack = (sheet("rcvia4", corner, 27, "rvia4") / 7 + 2.5 * rm(3, corner)
                 + sheet("rcvia2", corner, 27, "rvia2") / 4 + sheet("rcvia", corner, 27, "rvia") / 5
                 + 3 * rm(1, corner) + sheet("rcl1", corner, 27, "rcl1") / 2
                 + 1.5 * sheet("rl1", corner, 27, "rl1") + sheet("rcn", corner, 27, "rcn") / 3)
        assert table["outn", corner][27] == pytest.approx(stack, rel=1e-4)


def test_device_sheets_and_poly_contacts_take_the_kit_values(tmp_path):
    table = table_of("bus_device.tsv", tmp_path)
    for corner in CORNER_FILES:
        for celsius in (-40, 27, 125):
            diffusion = 0.5 * sheet("rdn", corner, celsius, "rsn") + sheet("rcp1", corner, celsius, "rcgp") / 4
            well = 0.2 * sheet("rnw", corner, celsius, "rsnw") + 3 * poly(corner, celsius)
            assert table["outp", corner][celsius] == pytest.approx(diffusion, rel=1e-4)
            assert table["outn", corner][celsius] == pytest.approx(well, rel=1e-4)


def test_a_sheet_drawn_on_along_its_length_is_a_twelfth_or_a_third(tmp_path):
    table = table_of("bus_distributed.tsv", tmp_path)
    for corner in CORNER_FILES:
        for celsius in (-40, 27, 125):
            assert table["outp", corner][celsius] == pytest.approx(12 / 12 * poly(corner, celsius), rel=1e-4)
            well = (0.3 + 6 / 12) * sheet("rnw", corner, celsius, "rsnw")
            assert table["outn", corner][celsius] == pytest.approx(12 / 3 * poly(corner, celsius) + well, rel=1e-4)


@pytest.mark.parametrize("name, message", [
    ("bus_bad_ends.tsv", "fed from 1 or 2 ends, not 3"),
    ("bus_cut_ends.tsv", "cuts are not drawn on along a length"),
    ("bus_device_strap.tsv", "unknown strap layer ndiff"),
])
def test_a_bad_device_or_distributed_element_fails(tmp_path, name, message):
    run, out = calculate(name, tmp_path)
    assert run.returncode == 1 and message in run.stderr
    assert not out.exists()


def test_temperature_follows_the_kit_coefficients(tmp_path):
    table = table_of("bus_end_one.tsv", tmp_path)
    for celsius in (-40, 125):
        ratio = rm(4, "typical", celsius) / rm(4)
        assert table["outp", "typical"][celsius] / table["outp", "typical"][27] == pytest.approx(ratio, rel=1e-4)
    # the kit's metal4 runs about a third higher at 125 C and a fifth lower at -40 C
    assert table["outp", "typical"][125] / table["outp", "typical"][27] > 1.3
    assert table["outp", "typical"][-40] / table["outp", "typical"][27] < 0.8


def signoff_header(corner, folder):
    """The kit's lines of a signoff run deck at a corner, up to its netlist."""
    run = subprocess.run(["signoff", "sim", "signoff/pll.toml", "pump_mirror", "--corner", corner,
                          "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    deck = folder / "spec" / "pump_mirror" / corner / "run.sp"
    assert deck.exists(), run.stdout + run.stderr
    lines = deck.read_text().splitlines()
    return "\n".join(lines[:lines.index(".include cells.spice")]) + "\n"


CHECK_DECK = """* tank_buses at three temperatures in one run
.include header.spice
.include tank_buses.spice
xbuses feed_p feed_n 0 0 tank_buses
ip 0 feed_p dc 1
in 0 feed_n dc 1
.control
foreach celsius -40 27 125
  option temp=$celsius
  op
  echo "resistance $celsius $&v(feed_p) $&v(feed_n)"
end
.endc
.end
"""


def test_the_subcircuit_matches_the_table_in_ngspice(tmp_path):
    run, spice = calculate("bus_tank.tsv", tmp_path)
    assert run.returncode == 0, run.stderr
    table = equivalents(run.stdout)
    assert spice.read_text().startswith("* Generated by layout/bus_resistance.tcl")
    for corner, metal in (("tt", "typical"), ("ss", "high")):
        folder = tmp_path / corner
        folder.mkdir()
        (folder / "header.spice").write_text(signoff_header(corner, folder / "signoff"))
        shutil.copy(spice, folder / "tank_buses.spice")
        (folder / "check.sp").write_text(CHECK_DECK)
        sim = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
        found = re.findall(r"^resistance (\S+) (\S+) (\S+)$", sim.stdout, re.M)
        assert len(found) == 3, sim.stdout + sim.stderr
        for celsius, outp, outn in found:
            assert float(outp) == pytest.approx(table["outp", metal][int(celsius)], rel=1e-3)
            assert float(outn) == pytest.approx(table["outn", metal][int(celsius)], rel=1e-3)


def test_a_garbled_line_fails(tmp_path):
    run, out = calculate("bus_garbled.tsv", tmp_path)
    assert run.returncode == 1 and "line 2" in run.stderr
    assert not out.exists()


def test_an_unknown_layer_fails(tmp_path):
    run, _ = calculate("bus_unknown_layer.tsv", tmp_path)
    assert run.returncode == 1 and "unknown stack layer metal7" in run.stderr


def test_a_side_without_a_feed_fails(tmp_path):
    run, _ = calculate("bus_no_feed.tsv", tmp_path)
    assert run.returncode == 1 and "no feed for outn" in run.stderr


def test_a_missing_kit_file_fails(tmp_path):
    empty = tmp_path / "kit"
    empty.mkdir()
    run, out = calculate("bus_end_one.tsv", tmp_path, env={**os.environ, "PDK_ROOT": str(empty)})
    assert run.returncode == 1 and "cannot read" in run.stderr
    assert not out.exists()


def copy_kit(tmp_path):
    """A kit folder holding copies of the files the calculation reads; returns it and its combined folder."""
    kit = tmp_path / "kit"
    combined = kit / "sky130A" / "libs.tech" / "combined"
    for relative in (*CORNER_FILES.values(), MODELS):
        (combined / relative).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(KIT / relative, combined / relative)
    return kit, combined


def test_a_missing_kit_parameter_fails(tmp_path):
    kit, combined = copy_kit(tmp_path)
    high = combined / CORNER_FILES["high"]
    high.write_text(re.sub(r"(?m)^\+ rm5=.*\n", "", high.read_text()))
    run, _ = calculate("bus_end_one.tsv", tmp_path, env={**os.environ, "PDK_ROOT": str(kit)})
    assert run.returncode == 1 and "rm5" in run.stderr


def test_a_missing_poly_coefficient_fails(tmp_path):
    kit, combined = copy_kit(tmp_path)
    models = combined / MODELS
    models.write_text(re.sub(r"(?m)^\.param\s+tc2rsgpu\s*=.*\n", "", models.read_text()))
    run, _ = calculate("bus_end_one.tsv", tmp_path, env={**os.environ, "PDK_ROOT": str(kit)})
    assert run.returncode == 1 and "tc2rsgpu" in run.stderr


def test_a_unit_beyond_the_strap_fails(tmp_path):
    run, _ = calculate("bus_gap.tsv", tmp_path)
    assert run.returncode == 1 and "outn has no strap" in run.stderr
