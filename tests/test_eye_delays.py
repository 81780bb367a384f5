"""Known answers for benches/eye_delays.py on synthetic wrdata files."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import eye_delays  # noqa: E402

PERIOD = 1e-6
START = 2e-6
PULSES = [(0, 1), (2, 4)]  # 10110, in bit periods from START


def waveform(shifts, step=5e-9, period=PERIOD, pulses=PULSES, end_bits=6.5):
    """Rows of time, DOUT and envelope; shifts holds (rise, fall) delays in bit periods for each pulse."""
    rows, time = [], 0.0
    while time <= START + end_bits * period:
        bits = (time - START) / period
        envelope = float(any(on <= bits < off for on, off in pulses))
        dout = float(any(on + rise <= bits < off + fall for (on, off), (rise, fall) in zip(pulses, shifts)))
        rows.append(f"{time:.6e} {1.2 * dout:.3f} {time:.6e} {envelope:.3f}")
        time += step
    return "\n".join(rows) + "\n"


def measure(tmp_path, text, period=None):
    path = tmp_path / "chain.txt"
    path.write_text(text)
    return eye_delays.delays(eye_delays.read_columns(path), 0.6, period)


def test_known_delays(tmp_path):
    pulses = measure(tmp_path, waveform([(0.14, 0.45), (0.05, 0.62)]))
    assert [round(value, 2) for pulse in pulses for value in pulse] == [0.14, 0.45, 0.05, 0.62]


def test_period_comes_from_the_first_pulse(tmp_path):
    pulses = measure(tmp_path, waveform([(0.3, 0.6), (0.1, 0.5)], step=40e-9, period=8e-6))
    assert [round(value, 2) for pulse in pulses for value in pulse] == [0.3, 0.6, 0.1, 0.5]
    assert round(measure(tmp_path, waveform([(0.2, 0.4), (0.1, 0.5)]), 2e-6)[0][0], 2) == 0.1


def test_swallowed_zero_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(tmp_path, waveform([(0.1, 1.2), (0.1, 0.5)]))


def test_rise_before_the_carrier_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(tmp_path, waveform([(-0.1, 0.5), (0.1, 0.5)]))


def test_lost_pulse_fails(tmp_path):
    with pytest.raises(ValueError):
        measure(tmp_path, waveform([(0.1, 0.5), (1.5, -1.5)]))


def test_read_window():
    assert eye_delays.read_window((0.1, 0.3), (0.05, 0.2), (0.3, 0.45)) == [3, 4]
    assert eye_delays.read_window((0.1, 0.3), (0.05, 0.2), (0.3, 0.6)) == []
    # a later first rise lets the read come earlier
    assert eye_delays.read_window((0.1, 0.1), (0.1, 0.1), (0.3, 0.3)) == [2, 3, 4, 5, 6]
    assert eye_delays.read_window((0.3, 0.3), (0.1, 0.1), (0.3, 0.3)) == [1, 2, 3, 4, 5]


def run(tmp_path, *files):
    arguments = [arg for file in files for arg in ("--file", str(file))]
    return subprocess.run([sys.executable, ROOT / "benches/eye_delays.py", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_line_worst_over_files(tmp_path):
    (tmp_path / "a.txt").write_text(waveform([(0.10, 0.40), (0.05, 0.30)]))
    (tmp_path / "b.txt").write_text(waveform([(0.20, 0.35), (0.08, 0.45)]))
    for order in (["a.txt", "b.txt"], ["b.txt", "a.txt"]):
        done = run(tmp_path, *(tmp_path / name for name in order))
        assert done.returncode == 0
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        assert float(figures["rise_first_min_bits"]) == pytest.approx(0.10, abs=0.01)
        assert float(figures["rise_first_max_bits"]) == pytest.approx(0.20, abs=0.01)
        assert float(figures["fall_min_bits"]) == pytest.approx(0.30, abs=0.01)
        assert float(figures["fall_max_bits"]) == pytest.approx(0.45, abs=0.01)
        assert figures["read_phase_min"] == "3" and figures["read_phase_max"] == "5"


def test_command_line_closed_eye_fails(tmp_path):
    (tmp_path / "a.txt").write_text(waveform([(0.35, 0.9), (0.05, 0.9)]))
    done = run(tmp_path, tmp_path / "a.txt")
    assert done.returncode != 0 and "read_phase" not in done.stdout


@pytest.mark.parametrize("text", ["", "1e-9 0 1e-9\n", "1e-9 0 1e-9 x\n2e-9 0 2e-9 0\n",
                                  "1e-9 0 2e-9 0\n2e-9 0 3e-9 0\n"])
def test_garbled_input_fails(tmp_path, text):
    with pytest.raises(ValueError):
        measure(tmp_path, text)


def test_missing_file_fails(tmp_path):
    done = run(tmp_path, tmp_path / "none.txt")
    assert done.returncode != 0
