import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
from plots import find_one, main, read_ramp  # noqa: E402

CASES = Path(__file__).parent / "cases"


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def run_folder(base, name, ramp_text):
    folder = base / name / "out" / "spec" / "model" / name
    folder.mkdir(parents=True)
    (folder / "ramp_trimmed.txt").write_text(ramp_text)
    return base / name


def waveform_folder(base):
    folder = base / "reference" / "run4"
    folder.mkdir(parents=True)
    time = np.linspace(3e-6, 4.2e-6, 1201)
    phase = (time / 175e-9) % 1
    mem = 1.2 - 0.4 * phase
    spike = np.where(phase < 0.02, 1.2, 0.0)
    rst = np.where(phase < 0.05, 1.2, 0.0)
    gate = np.where((phase > 0.05) & (phase < 0.3), 1.2, 0.0)
    rows = [" ".join(f"{t:.6e} {v:.6e}" for v in values) for t, *values in zip(time, mem, spike, rst, gate)]
    (folder / "waveforms.txt").write_text("\n".join(rows) + "\n")
    return base / "reference"


@pytest.fixture
def runs(tmp_path):
    text = (CASES / "ramp_wide_code.txt").read_text()
    ramps = [f"--ramp={corner}={run_folder(tmp_path, corner, text)}" for corner in ("tt", "slow", "fast")]
    return tmp_path, ramps, ["--waveforms", str(waveform_folder(tmp_path))]


def test_plots_are_written_with_the_known_linearity(runs, capsys):
    base, ramps, waveforms = runs
    out = base / "doc"
    assert main(ramps + waveforms + ["--out", str(out)]) == 0
    for name in ("code_input.png", "linearity.png", "waveforms.png"):
        assert png_size(out / name) == (800, 500)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    for corner in ("slow", "fast"):
        assert float(printed[f"dnl_max_{corner}_lsb"]) == pytest.approx(0.5, abs=0.1)
        assert float(printed[f"inl_max_{corner}_lsb"]) == pytest.approx(0.5, abs=0.1)


def test_ramp_reads_the_wide_code():
    _, currents, codes = read_ramp(CASES / "ramp_wide_code.txt")
    lsb = 1e-6 / 255
    assert np.sum(codes == 100) * 0.25 == pytest.approx(1.5)
    assert np.sum(codes == 101) * 0.25 == pytest.approx(0.5)
    assert currents[np.argmax(codes == 101)] == pytest.approx(101.125 * lsb, rel=1e-5)


def test_garbled_ramp_fails(runs):
    base, ramps, waveforms = runs
    ramp = base / "slow" / "out" / "spec" / "model" / "slow" / "ramp_trimmed.txt"
    lines = ramp.read_text().splitlines()
    lines[500] = "8.000000e-03 3.9e-07 code"
    ramp.write_text("\n".join(lines) + "\n")
    assert main(ramps + waveforms + ["--out", str(base / "doc")]) == 1
    assert not (base / "doc" / "linearity.png").exists()


def test_ramp_with_a_missing_column_fails(tmp_path):
    path = tmp_path / "ramp_trimmed.txt"
    path.write_text("".join(f"{index * 2e-5:.6e} {index}\n" for index in range(20)))
    with pytest.raises(ValueError):
        read_ramp(path)


def test_missing_ramp_fails(runs):
    base, ramps, waveforms = runs
    shutil.rmtree(base / "fast")
    assert main(ramps + waveforms + ["--out", str(base / "doc")]) == 1


def test_missing_corner_fails(runs):
    base, ramps, waveforms = runs
    assert main(ramps[:2] + waveforms + ["--out", str(base / "doc")]) == 1


def test_waveforms_alone_are_written(runs):
    base, _, waveforms = runs
    assert main(waveforms + ["--out", str(base / "doc")]) == 0
    assert png_size(base / "doc" / "waveforms.png") == (800, 500)
    assert not (base / "doc" / "code_input.png").exists()


def test_nothing_named_fails(tmp_path):
    assert main(["--out", str(tmp_path / "doc")]) == 1


def test_garbled_waveforms_fail(runs):
    base, ramps, waveforms = runs
    path = base / "reference" / "run4" / "waveforms.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    assert main(ramps + waveforms + ["--out", str(base / "doc")]) == 1


def test_missing_waveforms_fail(runs):
    base, ramps, _ = runs
    assert main(ramps + ["--waveforms", str(base / "nowhere"), "--out", str(base / "doc")]) == 1


def test_corner_file_is_taken_from_its_own_folder(tmp_path):
    for corner in ("tt", "slow", "fast"):
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "ramp_trimmed.txt").write_text("")
    assert find_one(tmp_path, "ramp_trimmed.txt", "slow").parent.name == "slow"
    with pytest.raises(FileNotFoundError):
        find_one(tmp_path, "ramp_trimmed.txt")
