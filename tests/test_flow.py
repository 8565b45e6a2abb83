import os
import shutil

import pytest

from meas import flow
from meas.table import MeasureError

CASES = "tests/cases"


def build(folder, slow="flow_check_slow.txt", fast="flow_check_fast.txt", power="flow_check_power.txt",
          layout="flow_check_layout.txt", drc="flow_route_drc.txt"):
    """A build folder laid out as the bench leaves it; None leaves a file out, "" writes it empty."""
    reports = folder / os.path.dirname(flow.DRC_REPORT)
    reports.mkdir(parents=True)
    for name, case in (("check_slow.rpt", slow), ("check_fast.rpt", fast), ("check_power.rpt", power),
                       ("check_layout.rpt", layout), (flow.DRC_REPORT, drc)):
        if case == "":
            (folder / name).write_text("")
        elif case is not None:
            shutil.copy(os.path.join(CASES, case), folder / name)
    return str(folder)


def values(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_known_figures(tmp_path):
    got = values(flow.figures(build(tmp_path)))
    assert got["setup_slack_ns"] == pytest.approx(-1.234)
    assert got["hold_slack_ns"] == pytest.approx(0.123)
    assert got["violations"] == 3 + 1 + 2
    assert got["drc_markers"] == 3
    assert got["antenna_nets"] == 1
    assert got["unrouted_nets"] == 2
    assert got["core_area_um2"] == pytest.approx(52345.6, abs=0.5)
    assert got["cells"] == 2890
    assert got["power_mw"] == pytest.approx(0.8125)
    assert got["unconstrained"] == 0
    assert got["setup_slack_slow_ns"] == pytest.approx(-1.234)
    assert got["hold_slack_fast_ns"] == pytest.approx(0.123)


def test_worst_corner_in_both_orders(tmp_path):
    # setup is worst at the slow report and hold at the fast one; swapped, the worst values stay
    straight = values(flow.figures(build(tmp_path / "straight")))
    swapped = values(flow.figures(build(tmp_path / "swapped", slow="flow_check_fast.txt",
                                        fast="flow_check_slow.txt")))
    for got in (straight, swapped):
        assert got["setup_slack_ns"] == pytest.approx(-1.234)
        assert got["hold_slack_ns"] == pytest.approx(0.123)
    assert swapped["setup_slack_fast_ns"] == pytest.approx(-1.234)
    assert swapped["hold_slack_slow_ns"] == pytest.approx(0.123)


def test_clean_route_report_counts_zero(tmp_path):
    got = values(flow.figures(build(tmp_path, drc="")))
    assert got["drc_markers"] == 0
    assert got["violations"] == 3


@pytest.mark.parametrize("files, reason", [
    ({"fast": "flow_check_no_hold.txt"}, "no hold_slack_ns"),
    ({"slow": "flow_check_garbled.txt"}, "not a number"),
    ({"slow": "flow_check_unconstrained.txt"}, "3 unconstrained"),
    ({"fast": "flow_check_unconstrained.txt"}, "3 unconstrained"),
    ({"fast": "flow_check_unannotated.txt"}, "4 drivers without parasitics at the fast"),
    ({"slow": "flow_check_no_path.txt"}, "no timed path for setup_slack_ns"),
    ({"power": "flow_check_power_unannotated.txt"}, "2 drivers without parasitics in the power"),
    ({"power": "flow_check_power_missing.txt"}, "no power_mw"),
    ({"power": None}, "cannot read"),
    ({"slow": None}, "cannot read"),
    ({"layout": None}, "cannot read"),
    ({"layout": ""}, "is empty"),
    ({"drc": None}, "cannot read"),
    ({"drc": "flow_route_drc_garbled.txt"}, "no 'violation type:'"),
])
def test_bad_input_fails(tmp_path, files, reason):
    with pytest.raises(MeasureError, match=reason):
        flow.figures(build(tmp_path, **files))


def test_command_line_fails_with_one_line(tmp_path, capsys):
    folder = build(tmp_path, slow="flow_check_unconstrained.txt")
    assert flow.command(["flow", folder], "flow", ["BUILD_FOLDER"], flow.figures) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "unconstrained" in error
