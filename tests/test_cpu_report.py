import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "scripts/cpu_report.py"


def run(folder, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), *map(str, extra)],
                          capture_output=True, text=True)


def write(folder, runs):
    for bench, text in runs.items():
        (folder / bench).mkdir(parents=True)
        (folder / bench / "command.log").write_text(text)


def summary(result):
    lines = [line for line in result.stdout.splitlines() if line.startswith("cpu sum")]
    assert len(lines) == 1, result.stdout
    return lines[0]


def test_sum_and_largest_bench_at_one_corner(tmp_path):
    write(tmp_path, {"band/tt_temp_-40": "cpu_total_s = 300.0\n", "band/tt_temp_105": "cpu_total_s = 420.0\n",
                     "loop/tt": "cpu_s = 600\ncpu_total_s = 660.0\n", "loop/ss": "cpu_total_s = 60.0\n"})
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    line = summary(result)
    # 1440 s in all; band at tt is 720 s over both temperatures, loop at tt 660 s
    assert "cpu sum = 24.0 min over 3 bench runs" in line
    assert "largest band at tt = 12.0 min" in line
    assert "loop/tt: cpu_s = 600, cpu_total_s = 660.0" in result.stdout


def test_largest_is_found_in_either_order(tmp_path):
    write(tmp_path / "a", {"pi/tt": "cpu_total_s = 100\n", "rx/tt": "cpu_total_s = 200\n"})
    write(tmp_path / "b", {"pi/tt": "cpu_total_s = 200\n", "rx/tt": "cpu_total_s = 100\n"})
    assert "largest rx at tt" in summary(run(tmp_path / "a"))
    assert "largest pi at tt" in summary(run(tmp_path / "b"))


def test_a_bench_over_its_limit_fails_unless_listed(tmp_path):
    write(tmp_path / "runs", {"loop/tt": "cpu_total_s = 1560\n", "pi/tt": "cpu_total_s = 10\n"})
    result = run(tmp_path / "runs")
    assert result.returncode == 1
    assert "over the limit" in summary(result)
    pending = tmp_path / "pending"
    pending.write_text("habqdll:spec:tap_spacing  not met\n")
    assert run(tmp_path / "runs", pending).returncode == 1
    pending.write_text("run_cost  loop at tt is 26 minutes\n")
    assert run(tmp_path / "runs", pending).returncode == 0


def test_the_sum_over_its_limit_fails(tmp_path):
    write(tmp_path, {f"b{k}/tt": "cpu_total_s = 1400\n" for k in range(8)})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "over the limit" in summary(result)


def test_a_run_without_its_total_fails(tmp_path):
    write(tmp_path, {"band/tt": "overlap_pct = 20\n", "loop/tt": "cpu_total_s = 5.0\n"})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "band/tt: no single cpu_total_s" in result.stdout


def test_garbled_or_twice_printed_total_fails(tmp_path):
    write(tmp_path / "a", {"band/tt": "cpu_total_s = fast\n"})
    write(tmp_path / "b", {"band/tt": "cpu_total_s = 5\ncpu_total_s = 6\n"})
    assert run(tmp_path / "a").returncode == 1
    assert run(tmp_path / "b").returncode == 1


def test_missing_folder_logs_or_pending_list_fail(tmp_path):
    assert run(tmp_path / "absent").returncode == 1
    assert run(tmp_path).returncode == 1
    write(tmp_path, {"pi/tt": "cpu_total_s = 1\n"})
    assert run(tmp_path, tmp_path / "no_pending").returncode == 1


def test_runs_under_a_check_folder_are_grouped_by_bench_and_corner(tmp_path):
    write(tmp_path, {"spec/loop/tt": "cpu_total_s = 1200\n", "spec/loop/ss": "cpu_total_s = 1300\n",
                     "spec/band/tt_temp_-40": "cpu_total_s = 400\n", "spec/band/tt_temp_105": "cpu_total_s = 500\n"})
    line = summary(run(tmp_path))
    assert "over 3 bench runs" in line
    assert "largest spec/loop at ss = 21.7 min" in line
    assert "over the limit" not in line


def test_a_stopped_fault_run_counts_as_its_unplanted_run(tmp_path):
    write(tmp_path, {"spec/duty/tt": "cpu_total_s = 120.0\n", "faults/polarity/run/spec/duty/tt": "",
                     "faults/polarity/run/spec/duty/ss": "cpu_total_s = 30.0\n"})
    result = run(tmp_path)
    assert result.returncode == 0, result.stdout
    assert "counted as the unplanted run's 120.0 s" in result.stdout
    # the stand-in and the ss fault run add to the unplanted runs: 120 + 120 + 30 s
    assert "cpu sum = 4.5 min" in summary(result)


def test_a_stopped_fault_run_without_its_unplanted_run_fails(tmp_path):
    write(tmp_path, {"spec/duty/ss": "cpu_total_s = 120.0\n", "faults/polarity/run/spec/duty/tt": ""})
    result = run(tmp_path)
    assert result.returncode == 1
    assert "faults/polarity/run/spec/duty/tt: no single cpu_total_s" in result.stdout


def test_job_count_and_wall_time_are_printed(tmp_path):
    write(tmp_path, {"pi/tt": "cpu_total_s = 60\n"})
    result = run(tmp_path, "--jobs", 4, "--wall-s", 5400)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "cpu sum = 1.0 min" in summary(result)
    assert "sign-off jobs at a time = 4, the load at which the cpu sum was measured" in result.stdout
    assert "wall time of the sign-off run = 90.0 min" in result.stdout


def test_garbled_job_count_or_wall_time_fails(tmp_path):
    write(tmp_path, {"pi/tt": "cpu_total_s = 60\n"})
    assert run(tmp_path, "--jobs", "two").returncode == 2
    assert run(tmp_path, "--jobs", 1.5).returncode == 2
    assert run(tmp_path, "--wall-s", -3).returncode == 2
    assert run(tmp_path, "--wall-s").returncode == 2
