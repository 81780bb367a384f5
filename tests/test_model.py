import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import prelume_model as model  # noqa: E402


def flat_corner(sigma, band=4e6, offset=0.0, trip=(0.0, 0.0)):
    """A corner whose slicer input carries white noise of sigma up to band and nothing else."""
    frequency = np.linspace(0, 100e6, 20001)
    density = np.where(frequency <= band, sigma / math.sqrt(band), 0.0)
    table = np.column_stack([frequency, density])
    moments = model.noise_moments(table)
    return {
        "detector_dbm": np.array([-48.0, -45.0]), "detector_steps": np.array([1e-3, 2e-3]),
        "tau_detector": 100e-9,
        "amplifier": {rate: {"gain": 30.0, "f_low": 500.0, "f_high": 4e6} for rate in (0, 1)},
        "bbout_idle": {0: 0.28, 1: 0.28}, "bbout_high": 1.1, "bbout_low": 0.05,
        "tau_average": {0: 40e-6, 1: 9e-6}, "tau_leak": 150e-6,
        "offset": {0: offset, 1: offset}, "trip_up": trip[0], "trip_down": trip[1],
        "noise": {0: moments, 1: moments},
        "spectrum": {0: (table[:, 0], table[:, 1]), 1: (table[:, 0], table[:, 1])},
    }


def test_slicer_with_gaussian_noise_follows_q_function():
    sigma = 2e-3
    band = model.Baseband(flat_corner(sigma), 1)
    generator = np.random.default_rng(1)
    dt = 1 / (4 * 4e6)
    noise = band.noise(64, 4096, dt, generator)
    assert np.std(noise) == pytest.approx(sigma, rel=0.03)
    for threshold in (1.5 * sigma, -1.0 * sigma):
        _, dout = band.run(np.zeros((64, 4096)), None, threshold, noise, dt)
        assert np.mean(dout) == pytest.approx(model.q_function(threshold / sigma), rel=0.06)


def test_q_function_known_values():
    assert model.q_function(0) == pytest.approx(0.5)
    assert model.q_function(3.090232) == pytest.approx(1e-3, rel=1e-4)
    assert model.q_function(-1) == pytest.approx(1 - model.q_function(1))


def test_rice_rate_of_a_flat_band():
    frequency = np.linspace(0, 20e6, 4001)
    density = np.where(frequency <= 6e6, 1e-6, 0.0)
    variance, zero_rate = model.noise_moments(np.column_stack([frequency, density]))
    assert variance == pytest.approx(1e-12 * 6e6, rel=0.01)
    assert zero_rate == pytest.approx(6e6 / math.sqrt(3), rel=0.01)
    sigma = math.sqrt(variance)
    assert model.rice_rate(2 * sigma, variance, zero_rate) == pytest.approx(zero_rate * math.exp(-2), rel=1e-9)


def test_noise_band_stops_at_the_slicer_band():
    frequency = np.array([1e3, 10e6, 16e6, 16.5e6, 100e6])
    density = np.ones(5) * 1e-6
    variance, _ = model.noise_moments(np.column_stack([frequency, density]))
    assert variance == pytest.approx(1e-12 * (16e6 - 1e3), rel=1e-6)


def test_counted_crossings_match_rice():
    sigma = 2e-3
    band = model.Baseband(flat_corner(sigma, trip=(0.5e-3, -0.5e-3)), 1)
    ratio, counted = model.check_crossings(band, 1.5 * sigma, np.random.default_rng(3), streams=16)
    assert counted > 1000
    assert ratio == pytest.approx(1.0, abs=0.1)


def test_fit_pulse_recovers_step_and_pole():
    time = np.linspace(0, 1e-6, 5001)
    start, width, step, tau = 0.2e-6, 0.3e-6, 5e-3, 100e-9
    value = 1e-3 + np.where(time > start, step * (1 - np.exp(-(time - start) / tau)), 0.0)
    found_step, found_tau = model.fit_pulse(time, value, start, width)
    assert found_step == pytest.approx(step, rel=0.02)
    assert found_tau == pytest.approx(tau, rel=0.03)


def test_detector_rejects_a_falling_step():
    time = np.linspace(0, 1e-6, 2001)
    value = -np.where(time > 0.2e-6, 1e-3 * (1 - np.exp(-(time - 0.2e-6) / 1e-7)), 0.0)
    with pytest.raises(model.ModelError):
        model.detector(np.column_stack([time, value]), [0.2e-6])


def test_detector_step_follows_the_square_law_between_and_beyond_levels():
    levels, steps = np.array([-48.0, -45.0, -42.0]), np.array([1e-3, 2e-3, 4e-3])
    assert model.detector_step(levels, steps, -43.5) == pytest.approx(2e-3 * 2 ** 0.5, rel=1e-3)
    assert model.detector_step(levels, steps, -51.0) == pytest.approx(0.5e-3, rel=1e-3)
    assert model.detector_step(levels, steps, -39.0) == pytest.approx(8e-3, rel=1e-3)


def test_corner_frequencies_of_a_band_pass():
    frequency = np.logspace(1, 8, 1401)
    s = 2j * math.pi * frequency
    response = 30 * (s / (s + 2 * math.pi * 500)) / (1 + s / (2 * math.pi * 4e6))
    table = np.column_stack([frequency, response.real, response.imag])
    figures = model.amplifier(table)
    assert figures["gain"] == pytest.approx(30, rel=0.01)
    assert figures["f_low"] == pytest.approx(500, rel=0.02)
    assert figures["f_high"] == pytest.approx(4e6, rel=0.02)


def test_averager_time_constant_from_a_low_pass():
    frequency = np.logspace(-1, 7, 801)
    response = 1 / (1 + 1j * frequency / 20e3)
    table = np.column_stack([frequency, response.real, response.imag])
    assert model.averager(table) == pytest.approx(1 / (2 * math.pi * 20e3), rel=0.02)


def test_wake_chance_counts_one_allowed_error_and_the_lost_first_bit():
    high = 1e-3
    low = 1 - high
    # 0x00: pattern 1110 0000 0000, three ones
    full = high ** 3 * low ** 9 + 3 * high ** 2 * low ** 10 + 9 * high ** 4 * low ** 8
    early = high ** 2 * low ** 9
    assert model.wake_probability(0x00, high) == pytest.approx(full + early, rel=1e-9)
    assert model.wake_probability(0xFF, high) < model.wake_probability(0x01, high) < model.wake_probability(0x00, high)


def test_worst_address_in_either_order():
    high = 1e-2
    assert model.worst_address(high, range(256)) == 0x00
    assert model.worst_address(high, reversed(range(256))) == 0x00
    assert model.worst_address(high, [0xF0, 0x0F]) == model.worst_address(high, [0x0F, 0xF0])


def test_read_bits_at_the_correlator_phase():
    per_bit = 32
    sent = np.array([1, 0, 1, 1, 0, 0, 1], dtype=bool)
    # DOUT rises 0.1 bit into each one and falls 0.5 bit after it
    dout = np.zeros((1, (len(sent) + 2) * per_bit), dtype=bool)
    for index, bit in enumerate(sent):
        if bit:
            dout[0, index * per_bit + 3:(index + 1) * per_bit + 16] = True
    got = model.read_bits(dout, per_bit, len(sent), np.zeros(1))
    assert list(got[0]) == list(sent)
    late = model.read_bits(dout, per_bit, len(sent), np.full(1, 0.999))
    assert list(late[0]) == list(sent)


def test_printed_reads_the_last_value_and_fails_on_missing_or_garbled():
    log = "points = 12\nstep = 1.5e-3\nstep = 2.5e-3\nbad = nan\nworse = 1.2.3\n"
    assert model.printed(log, "step") == pytest.approx(2.5e-3)
    for name in ("missing", "bad", "worse"):
        with pytest.raises(model.ModelError):
            model.printed(log, name)


def test_read_table_fails_on_garbled_or_missing_files(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0 2.0\n 2.0 3.0\n")
    assert model.read_table(good, 2).shape == (2, 2)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0 2.0\n 2.0\n")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0 2.0\n 2.0 x\n")
    for path in (short, garbled, tmp_path / "missing.txt"):
        with pytest.raises(model.ModelError):
            model.read_table(path, 2)


def test_failed_simulation_fails(tmp_path):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "broken.sp").write_text("broken deck\nxmissing a b nosuchcell\n.control\nop\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty corner\n")
    with pytest.raises(model.ModelError):
        model.run_deck("broken", tmp_path, header, header, decks=decks)


def test_kit_coefficients_fail_on_a_file_without_them(tmp_path):
    lib = tmp_path / "nokit_mismatch.lib"
    lib.write_text(".param sg13g2_lv_nmos_delvto_mm = 0.004\n")
    with pytest.raises(model.ModelError):
        model.kit_coefficients(lib)
