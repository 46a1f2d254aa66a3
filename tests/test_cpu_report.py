import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/cpu_report.py"


def run(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)


def test_reports_every_bench(tmp_path):
    for bench, value in [("band/tt_temp_-40", "12.5"), ("loop/tt", "900.0")]:
        (tmp_path / bench).mkdir(parents=True)
        (tmp_path / bench / "command.log").write_text(f"locked = 1\ncpu_s = {value}\n")
    result = run(tmp_path)
    assert result.returncode == 0
    assert "band/tt_temp_-40: cpu_s = 12.5" in result.stdout
    assert "loop/tt: cpu_s = 900.0" in result.stdout


def test_a_run_without_cpu_is_listed(tmp_path):
    for bench, text in [("band", "overlap_pct = 20\n"), ("loop", "cpu_s = 5.0\n")]:
        (tmp_path / bench).mkdir()
        (tmp_path / bench / "command.log").write_text(text)
    result = run(tmp_path)
    assert result.returncode == 0
    assert "band: no CPU figure" in result.stdout


def test_logs_without_any_cpu_fail(tmp_path):
    (tmp_path / "band").mkdir()
    (tmp_path / "band" / "command.log").write_text("overlap_pct = 20\n")
    assert run(tmp_path).returncode == 1


def test_missing_folder_or_logs_fail(tmp_path):
    assert run(tmp_path / "absent").returncode == 1
    assert run(tmp_path).returncode == 1
