"""benches/budget.tcl: the whole sign-off run's CPU, scaled by the calibration deck, against its budget."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "budget.tcl"
REFERENCE_S = float(re.search(r"set reference_cpu_s ([0-9.]+)", SCRIPT.read_text()).group(1))


def budget(tmp_path, records, calibration=f"31.0 {REFERENCE_S - 0.5} 0.5\n", pending=""):
    pending_path = tmp_path / "pending"
    pending_path.write_text(pending)
    paths = []
    for index, text in enumerate([calibration, *records]):
        path = tmp_path / f"run{index}.time"
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return subprocess.run(["tclsh", str(SCRIPT), str(pending_path), *paths], capture_output=True, text=True)


def test_sum_of_user_and_system_over_both_runs(tmp_path):
    run = budget(tmp_path, ["60.0 5400.0 60.0\n", "Command exited with non-zero status 1\n30.0 4800.0 120.0\n"])
    assert run.returncode == 0, run.stderr
    assert "scale 1.000" in run.stdout
    assert "whole sign-off run: 173.0 min here, 173.0 min scaled" in run.stdout


def test_slower_machine_scales_down(tmp_path):
    # the calibration deck took 1.25 times its reference, so 240 raw minutes are 192 on the budget's machine
    calibration = f"40.0 {REFERENCE_S * 1.25 - 1.0} 1.0\n"
    run = budget(tmp_path, ["60.0 14400.0 0.0\n"], calibration)
    assert run.returncode == 0, run.stderr
    assert "scale 0.800" in run.stdout
    assert "240.0 min here, 192.0 min scaled" in run.stdout


def test_faster_machine_scales_up_past_the_budget(tmp_path):
    # 180 raw minutes on a machine 1.2 times as fast are 216 on the budget's machine
    calibration = f"20.0 {REFERENCE_S / 1.2} 0.0\n"
    run = budget(tmp_path, ["60.0 10800.0 0.0\n"], calibration)
    assert "180.0 min here, 216.0 min scaled" in run.stdout
    assert run.returncode == 1


def test_over_budget_fails_unless_pending(tmp_path):
    records = ["60.0 6000.0 0.0\n", "60.0 6060.0 0.0\n"]
    assert "201.0 min scaled" in budget(tmp_path, records).stdout
    assert budget(tmp_path, records).returncode == 1
    listed = budget(tmp_path, records, pending="# budgets\nwhole_run_cpu    201 CPU minutes\n")
    assert listed.returncode == 0
    assert "pending" in listed.stdout


def test_missing_or_garbled_record_fails(tmp_path):
    assert budget(tmp_path, ["60.0 100.0 1.0\n", None]).returncode == 1
    assert budget(tmp_path, ["60.0 100.0 1.0\n", "0:01.00 elapsed\n"]).returncode == 1


def test_missing_or_garbled_calibration_fails(tmp_path):
    records = ["60.0 100.0 1.0\n"]
    assert budget(tmp_path, records, calibration=None).returncode == 1
    assert budget(tmp_path, records, calibration="30.0 thirty 0.4\n").returncode == 1
    assert budget(tmp_path, records, calibration="").returncode == 1
    assert budget(tmp_path, records, calibration="0.1 0.0 0.0\n").returncode == 1


def test_calibration_not_given_fails(tmp_path):
    pending_path = tmp_path / "pending"
    pending_path.write_text("")
    run = subprocess.run(["tclsh", str(SCRIPT), str(pending_path), str(tmp_path / "only.time")],
                         capture_output=True, text=True)
    assert run.returncode != 0
