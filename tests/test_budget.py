"""benches/budget.tcl: the whole sign-off run's CPU against its 200-minute budget."""
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def budget(tmp_path, records, pending=""):
    pending_path = tmp_path / "pending"
    pending_path.write_text(pending)
    paths = []
    for index, text in enumerate(records):
        path = tmp_path / f"run{index}.time"
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return subprocess.run(["tclsh", str(ROOT / "benches" / "budget.tcl"), str(pending_path), *paths],
                          capture_output=True, text=True)


def test_sum_of_user_and_system_over_both_runs(tmp_path):
    run = budget(tmp_path, ["60.0 5400.0 60.0\n", "Command exited with non-zero status 1\n30.0 4800.0 120.0\n"])
    assert run.returncode == 0, run.stderr
    assert "whole sign-off run: 173.0 min" in run.stdout


def test_over_budget_fails_unless_pending(tmp_path):
    records = ["60.0 6000.0 0.0\n", "60.0 6060.0 0.0\n"]
    assert "201.0 min" in budget(tmp_path, records).stdout
    assert budget(tmp_path, records).returncode == 1
    listed = budget(tmp_path, records, "# budgets\nwhole_run_cpu    201 CPU minutes\n")
    assert listed.returncode == 0
    assert "pending" in listed.stdout


def test_missing_or_garbled_record_fails(tmp_path):
    assert budget(tmp_path, ["60.0 100.0 1.0\n", None]).returncode == 1
    assert budget(tmp_path, ["60.0 100.0 1.0\n", "0:01.00 elapsed\n"]).returncode == 1
