import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from cpu_report import bench_cpu, main  # noqa: E402


def write(folder, bench, where, name, text):
    path = folder / "spec" / bench / where / name
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_cpu_is_summed_over_the_runs_of_each_bench(tmp_path):
    write(tmp_path, "midpoint", "tt", "command.log", "code_500n = 115\ncpu_s = 300.0\n")
    write(tmp_path, "midpoint", "tt_sample_1", "command.log", "cpu_s = 240.5\n")
    write(tmp_path, "pump", "fast", "run.log", "tau_change_pct = 1.2\ncpu_s = 90.0\n")
    seconds, runs, unrecorded = bench_cpu(tmp_path / "spec")
    assert seconds == {"midpoint": pytest.approx(540.5), "pump": pytest.approx(90.0)}
    assert runs == {"midpoint": 2, "pump": 1}
    assert not unrecorded


def test_a_run_without_a_cpu_line_is_counted_as_unrecorded(tmp_path):
    write(tmp_path, "neuron", "slow", "run.log", "threshold_mv = 428\n")
    write(tmp_path, "neuron", "tt", "run.log", "cpu_s = 12.0 s\n")
    seconds, runs, unrecorded = bench_cpu(tmp_path / "spec")
    assert runs["neuron"] == 2 and unrecorded["neuron"] == 2
    assert seconds["neuron"] == 0


def test_no_logs_fail(tmp_path, capsys):
    assert main([str(tmp_path)]) == 1
    assert main([]) == 2
