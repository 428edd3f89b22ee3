import shutil

import pytest

from dabra.logic import BenchError, read_counts

ENDING = "windows = 52\nfailures = 3\nunknown_outputs = 0\n"


def test_counts_are_read_by_name():
    assert read_counts("FAIL at 5 ps: code 3\n" + ENDING) == {"failures": 3, "unknown_outputs": 0}


def test_prefixed_names_are_not_taken():
    text = "window_failures = 7\nfailures = 1\nunknown_outputs = 2\n"
    assert read_counts(text) == {"failures": 1, "unknown_outputs": 2}


def test_missing_count_fails():
    with pytest.raises(BenchError):
        read_counts("windows = 52\nfailures = 0\n")


def test_repeated_count_fails():
    with pytest.raises(BenchError):
        read_counts(ENDING + "failures = 0\n")


def test_garbled_count_fails():
    with pytest.raises(BenchError):
        read_counts("failures = x\nunknown_outputs = 0\n")
    with pytest.raises(BenchError):
        read_counts("failures = -1\nunknown_outputs = 0\n")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")
def test_reset_bench_passes_on_the_design(tmp_path):
    from dabra.logic import run_bench
    assert run_bench("reset", tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_missing_source_fails(tmp_path, monkeypatch):
    from dabra import logic
    monkeypatch.setitem(logic.BENCHES, "reset", ("dabra_ctrl_reset_tb", ["rtl/missing_bench.sv"]))
    with pytest.raises(BenchError):
        logic.run_bench("reset", tmp_path)
