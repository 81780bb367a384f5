"""Known answers for benches/bit_errors.py on synthetic wrdata files."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import bit_errors  # noqa: E402

PERIOD = 1e-6
START = 2e-6


def waveform(sent, received, strobe_at=0.6, first_strobe=None, step=25e-9, end=None):
    """Rows as wrdata writes them: an envelope carrying sent, and BIT/BIT_STB carrying received."""
    first_strobe = START + strobe_at * PERIOD if first_strobe is None else first_strobe
    end = end or START + (len(sent) + 2) * PERIOD
    rows, time = [], 0.0
    while time <= end:
        index = int((time - START) // PERIOD)
        envelope = float(0 <= index < len(sent) and sent[index] == "1")
        k = round((time - first_strobe) / PERIOD)
        near = abs(time - (first_strobe + k * PERIOD)) < step / 2
        strobe = float(near and 0 <= k < len(received))
        bit = float(0 <= k < len(received) and received[k] == "1")
        rows.append(f"{time:.6e} {bit:.3f} {time:.6e} {strobe:.3f} {time:.6e} {envelope:.3f}")
        time += step
    return "\n".join(rows) + "\n"


def count(tmp_path, text, bits=6):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    return bit_errors.bit_errors(bit_errors.read_columns(path), bits, PERIOD, 0.5)


def test_clean_burst(tmp_path):
    assert count(tmp_path, waveform("111010", "111010"))[0] == 0


def test_each_wrong_bit_counts_once(tmp_path):
    assert count(tmp_path, waveform("111010", "110010"))[0] == 1
    assert count(tmp_path, waveform("111010", "011011"))[0] == 2
    assert count(tmp_path, waveform("111010", "000101"))[0] == 6


def test_inverted_stream_is_all_wrong(tmp_path):
    assert count(tmp_path, waveform("111010", "000101"))[0] == 6


def test_missing_strobes_count_as_errors(tmp_path):
    assert count(tmp_path, waveform("111010", "1110"))[0] == 2
    assert count(tmp_path, waveform("111010", ""))[0] == 6


def test_early_lock_shifts_the_stream(tmp_path):
    # a strobe a whole bit before the burst reads an idle zero first, and the last bit is never read
    errors, sent, got = count(tmp_path, waveform("111010", "011101", first_strobe=START - 0.4 * PERIOD))
    assert sent == [1, 1, 1, 0, 1, 0] and got == [1, 1, 1, 0, 1]
    assert errors == 1
    errors, sent, got = count(tmp_path, waveform("101100", "010110", first_strobe=START - 0.4 * PERIOD))
    assert got == [1, 0, 1, 1, 0] and errors == 1


def test_sent_bits_follow_the_envelope(tmp_path):
    assert count(tmp_path, waveform("101100", "101100"))[1] == [1, 0, 1, 1, 0, 0]


def test_no_burst_fails(tmp_path):
    with pytest.raises(ValueError):
        count(tmp_path, waveform("000000", "000000"))


def test_short_run_fails(tmp_path):
    with pytest.raises(ValueError):
        count(tmp_path, waveform("111010", "111010", end=START + 3 * PERIOD))


@pytest.mark.parametrize("text", ["", "1e-9 0 1e-9 0\n", "1e-9 0 1e-9 0 1e-9 x\n2e-9 0 2e-9 0 2e-9 0\n",
                                  "1e-9 0 2e-9 0 1e-9 0\n2e-9 0 3e-9 0 2e-9 0\n", "1e-9 nan 1e-9 0 1e-9 0\n2e-9 0 2e-9 0 2e-9 0\n"])
def test_garbled_input_fails(tmp_path, text):
    with pytest.raises(ValueError):
        count(tmp_path, text)


def test_command_line(tmp_path):
    (tmp_path / "bits.txt").write_text(waveform("111010", "110010"))
    done = subprocess.run([sys.executable, ROOT / "benches/bit_errors.py", "--bits", "6"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[-1] == "bit_errors = 1"


def test_command_line_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, ROOT / "benches/bit_errors.py", "--bits", "6"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "bit_errors =" not in done.stdout


def bursts(plan, step=25e-9, end=None, idle_strobes=()):
    """Rows for several bursts: plan holds (start, sent, received, first strobe after start)."""
    end = end or max(start + (len(sent) + 2) * PERIOD for start, sent, _, _ in plan)
    strobes = [(start + delay + k * PERIOD, received[k]) for start, _, received, delay in plan
               for k in range(len(received))]
    strobes += [(time, "0") for time in idle_strobes]
    rows, time = [], 0.0
    while time <= end:
        envelope = 0.0
        for start, sent, _, _ in plan:
            index = int((time - start) // PERIOD)
            if time >= start and index < len(sent) and sent[index] == "1":
                envelope = 1.0
        hit = [bit for at, bit in strobes if abs(time - at) < step / 2]
        strobe = float(bool(hit))
        bit = float(bool(hit) and hit[0] == "1")
        rows.append(f"{time:.6e} {bit:.3f} {time:.6e} {strobe:.3f} {time:.6e} {envelope:.3f}")
        time += step
    return "\n".join(rows) + "\n"


def count_bursts(tmp_path, text, counts):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    return [errors for errors, _, _ in bit_errors.burst_errors(bit_errors.read_columns(path), counts, PERIOD, 0.5)]


STRONG, WEAK = 2e-6, 15e-6


def test_two_clean_bursts(tmp_path):
    text = bursts([(STRONG, "101", "101", 0.9e-6), (WEAK, "101", "101", 1.0e-6)])
    assert count_bursts(tmp_path, text, [3, 3]) == [0, 0]


def test_each_burst_has_its_own_count(tmp_path):
    text = bursts([(STRONG, "101", "111", 0.9e-6), (WEAK, "101", "010", 1.0e-6)])
    assert count_bursts(tmp_path, text, [3, 3]) == [1, 3]
    text = bursts([(STRONG, "101", "010", 0.9e-6), (WEAK, "101", "111", 1.0e-6)])
    assert count_bursts(tmp_path, text, [3, 3]) == [3, 1]


def test_strobes_between_bursts_are_not_counted(tmp_path):
    # the correlator reads the rest of the first slot as zeros
    idle = [STRONG + 0.9e-6 + k * PERIOD for k in range(3, 12)]
    text = bursts([(STRONG, "101", "101", 0.9e-6), (WEAK, "101", "101", 1.0e-6)], idle_strobes=idle)
    assert count_bursts(tmp_path, text, [3, 3]) == [0, 0]


def test_strobe_of_the_previous_slot_is_not_counted(tmp_path):
    # the strong burst's slot still strobes 0.16 bit into the weak burst, before the restart
    idle = [STRONG + 0.9e-6 + k * PERIOD for k in range(3, 13)] + [WEAK + 0.16e-6]
    text = bursts([(STRONG, "101", "101", 0.9e-6), (WEAK, "101", "101", 1.16e-6)], idle_strobes=idle)
    assert count_bursts(tmp_path, text, [3, 3]) == [0, 0]


def test_lost_weak_burst_counts_every_bit(tmp_path):
    text = bursts([(STRONG, "101", "101", 0.9e-6), (WEAK, "101", "", 1.0e-6)])
    assert count_bursts(tmp_path, text, [3, 3]) == [0, 3]


def test_late_strobe_falls_out_of_its_burst(tmp_path):
    # a read 1.8 bit periods after each bit start leaves the last bit's strobe outside the burst
    text = bursts([(STRONG, "101", "101", 1.8e-6)], end=STRONG + 6e-6)
    assert count_bursts(tmp_path, text, [3]) == [1]


def test_wrong_burst_count_fails(tmp_path):
    text = bursts([(STRONG, "101", "101", 0.9e-6), (WEAK, "101", "101", 1.0e-6)])
    with pytest.raises(ValueError):
        count_bursts(tmp_path, text, [3])
    with pytest.raises(ValueError):
        count_bursts(tmp_path, text, [3, 3, 3])


def test_command_line_two_bursts(tmp_path):
    (tmp_path / "bits.txt").write_text(bursts([(STRONG, "101", "100", 0.9e-6), (WEAK, "101", "101", 1.0e-6)]))
    done = subprocess.run([sys.executable, ROOT / "benches/bit_errors.py", "--bits", "3,3"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert "bit_errors_burst1 = 1" in lines and "bit_errors_burst2 = 0" in lines
    assert lines[-1] == "bit_errors = 1"


@pytest.mark.parametrize("bits", ["3,x", "3,0", ""])
def test_command_line_garbled_bits_fails(tmp_path, bits):
    (tmp_path / "bits.txt").write_text(bursts([(STRONG, "101", "101", 0.9e-6), (WEAK, "101", "101", 1.0e-6)]))
    done = subprocess.run([sys.executable, ROOT / "benches/bit_errors.py", "--bits", bits], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "bit_errors =" not in done.stdout
