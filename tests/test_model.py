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
        "detector_rises": np.array([100e-9, 100e-9]), "detector_fall": 100e-9, "detector_peak": 2e-3,
        "overload_fall": 100e-9, "overload_recovery": 0.0, "comparator_rise": 0.0, "comparator_fall": 0.0,
        "amplifier": {rate: {"gain": 30.0, "f_low": 500.0, "f_high": 4e6, "f_slicer": 400e6} for rate in (0, 1)},
        "bbout_idle": {0: 0.28, 1: 0.28}, "bbout_high": 1.1, "bbout_low": 0.05,
        "tau_average": {0: 40e-6, 1: 9e-6}, "leak_slope": 1e3, "hold_drift": 0.0,
        "offset": {0: offset, 1: offset}, "trip_up": trip[0], "trip_down": trip[1],
        "noise": {0: moments, 1: moments},
        "spectrum": {0: (table[:, 0], table[:, 1]), 1: (table[:, 0], table[:, 1])},
        "veto": idle_veto(),
    }


def idle_veto(floor=10.0):
    """A follower 0.3 V below bbout that decays at 0.5 V/us; the veto acts above floor (never by default)."""
    return {"levels": np.array([0.0, 0.28, 2.0]), "peaks": np.array([0.0, 0.0, 1.7]), "trip": 0.0,
            "slope": 0.5e6, "floor": floor}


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


def pulse_trace(step, rise, fall, lead=50e-9, width=0.3e-6, gap=0.6e-6, baseline=1e-3):
    """det_n - det_p of one first-order pulse with its own rise and decay poles."""
    time = np.linspace(0, lead + width + gap, 20001)
    at_end = step * (1 - math.exp(-width / rise))
    value = np.where(time <= lead, 0.0,
                     np.where(time <= lead + width, step * (1 - np.exp(-(time - lead) / rise)),
                              at_end * np.exp(-(time - lead - width) / fall)))
    return time, baseline + value


def test_detector_rejects_a_falling_step():
    time, value = pulse_trace(1e-3, 100e-9, 170e-9)
    with pytest.raises(model.ModelError):
        model.detector([(time, 2e-3 - value)], 50e-9, 0.3e-6, 0.6e-6)


def test_fit_decay_recovers_the_pole():
    time, value = pulse_trace(5e-3, 30e-9, 170e-9)
    tau = model.fit_decay(time, value, 0.37e-6, 0.58e-6, 1e-3)
    assert tau == pytest.approx(170e-9, rel=0.03)


def test_detector_keeps_rise_and_decay_apart_at_each_level():
    traces = [pulse_trace(2e-3, 200e-9, 170e-9), pulse_trace(0.8, 15e-9, 160e-9), pulse_trace(0.1, 60e-9, 180e-9)]
    found = model.detector(traces, 50e-9, 0.3e-6, 0.6e-6)
    assert found["steps"] == pytest.approx([2e-3, 0.8, 0.1], rel=0.02)
    assert found["rises"] == pytest.approx([200e-9, 15e-9, 60e-9], rel=0.05)
    assert found["fall"] == pytest.approx(170e-9, rel=0.03)
    assert found["peak"] == pytest.approx(0.8, rel=0.01)


def test_detector_fails_on_a_trace_without_its_decay():
    time, value = pulse_trace(2e-3, 200e-9, 170e-9, gap=0.1e-6)
    with pytest.raises(model.ModelError):
        model.detector([(time, value)], 50e-9, 0.3e-6, 0.6e-6)


def test_detector_step_between_levels_and_refused_outside():
    levels, steps = np.array([-48.0, -45.0, -42.0, -20.0]), np.array([1e-3, 2e-3, 4e-3, 0.4])
    assert model.detector_step(levels, steps, -43.5) == pytest.approx(2e-3 * 2 ** 0.5, rel=1e-3)
    assert model.detector_step(levels, steps, -31.0) == pytest.approx(0.04, rel=1e-3)
    assert model.detector_step(levels, steps, -20.0) == pytest.approx(0.4, rel=1e-9)
    for outside in (-48.1, -19.9):
        with pytest.raises(model.ModelError):
            model.detector_step(levels, steps, outside)


def strong_corner(gain, peak, f_low):
    corner = flat_corner(1e-3)
    corner.update(detector_dbm=np.array([-30.0, -20.0]), detector_steps=np.array([0.1, 0.3]),
                  detector_rises=np.array([20e-9, 20e-9]), detector_fall=10e-9, overload_fall=10e-9, detector_peak=peak,
                  bbout_idle={0: 0.28, 1: 0.28}, bbout_high=1.1, bbout_low=0.05)
    corner["amplifier"] = {rate: {"gain": gain, "f_low": f_low, "f_high": 4e6, "f_slicer": 400e6} for rate in (0, 1)}
    return corner


def test_detector_state_stops_at_the_largest_swing_seen():
    band = model.Baseband(strong_corner(gain=1.0, peak=0.2, f_low=1e-3), 1)
    bbout, _ = band.run(np.ones((1, 2000)), -20.0, 0.0, None, 1e-9)
    assert bbout[0, -1] == pytest.approx(0.2, rel=0.01)


def test_amplifier_state_stays_at_the_rail_during_a_strong_pulse():
    # With the upper pole held at the rail, the high-pass state climbs at top * 2 pi f_low, and
    # bbout sits that far below idle once the pulse has decayed.
    f_low, dt, width, after = 5e3, 10e-9, 5e-6, 2e-6
    band = model.Baseband(strong_corner(gain=30.0, peak=1.0, f_low=f_low), 1)
    envelope = np.zeros((1, int((width + after) / dt)))
    envelope[0, :int(width / dt)] = 1
    bbout, _ = band.run(envelope, -20.0, 0.0, None, dt)
    top = 1.1 - 0.28
    assert bbout[0, int(width / dt) - 1] == pytest.approx(top, rel=1e-3)
    omega = 2 * math.pi * f_low
    expected = -top * omega * width * math.exp(-omega * after)
    assert bbout[0, -1] == pytest.approx(expected, rel=0.05)


def test_corner_frequencies_of_a_band_pass():
    frequency = np.logspace(1, 8, 1401)
    s = 2j * math.pi * frequency
    response = 30 * (s / (s + 2 * math.pi * 500)) / (1 + s / (2 * math.pi * 4e6))
    table = np.column_stack([frequency, response.real, response.imag])
    figures = model.amplifier(table, None)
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


def step_rate(edges):
    """A bit error rate of 1 wherever dbm lies in one of the [low, high) edges, 0 elsewhere."""
    return lambda dbm: 1.0 if any(low <= dbm < high for low, high in edges) else 0.0


def test_sensitivity_bisects_between_the_grid_levels():
    found, tried = model.sensitivity(step_rate([(-60, -45.37)]))
    assert -45.37 < found <= -45.37 + 0.05
    assert all(dbm in tried for dbm in range(-50, -19))
    assert tried[-46.0] == 1.0 and tried[-45.0] == 0.0


def test_sensitivity_sits_above_a_failing_level_at_strong_signals():
    rate = step_rate([(-60, -45.37), (-30.5, -29.5)])
    found, tried = model.sensitivity(rate)
    assert -30 < found <= -29.5
    figures = model.curve_figures(found, tried)
    assert found - 0.05 <= figures["ber_strongest_fail_dbm"] < found
    assert figures["ber_weakest_pass_dbm"] == -45.0
    assert figures["ber_max_above_sensitivity"] == 0.0


def test_sensitivity_fails_at_the_maximum_input_level():
    found, tried = model.sensitivity(step_rate([(-60, -45.37), (-22.5, 0)]))
    assert found == -20.0
    assert model.curve_figures(found, tried)["ber_at_max_input"] == 1.0


def test_sensitivity_under_the_target_everywhere_is_a_bound_at_the_weakest_level():
    found, tried = model.sensitivity(step_rate([]))
    assert found == model.LOWEST_DBM
    figures = model.curve_figures(found, tried)
    assert figures["ber_below_range"] == 1 and "ber_strongest_fail_dbm" not in figures
    assert model.curve_figures(*model.sensitivity(step_rate([(-60, -45.37)])))["ber_below_range"] == 0


def test_curve_figures_pick_the_worst_in_either_order():
    rates = [(-50.0, 1.0), (-45.0, 2e-4), (-30.0, 7e-4), (-20.0, 3e-4)]
    for items in (rates, rates[::-1]):
        figures = model.curve_figures(-45.0, dict(items))
        assert figures["ber_max_above_sensitivity"] == 7e-4
        assert figures["ber_strongest_fail_dbm"] == -50.0
        assert figures["ber_at_max_input"] == 3e-4


def test_convergence_difference_and_limit_either_way():
    assert model.difference_pct(97.0, 100.0) == pytest.approx(-3.0)
    assert model.difference_pct(103.5, 100.0) == pytest.approx(3.5)
    with pytest.raises(model.ModelError):
        model.difference_pct(1.0, 0.0)
    figures = {"a_diff_pct": 3.5, "b_diff_pct": -3.5, "c_diff_pct": 2.9, "d_diff_pct": -2.9}
    assert model.unconverged(figures, ["a", "b", "c", "d"]) == ["a", "b"]
    assert model.unconverged(figures, ["d", "c", "b", "a"]) == ["b", "a"]


def test_fall_delay_of_a_lone_one_follows_the_detector_decay():
    corner = strong_corner(gain=1.0, peak=1.0, f_low=1e-3)
    corner.update(detector_fall=100e-9, offset={0: 0.03, 1: 0.03}, bbout_high=2.0, leak_slope=1e-3)
    corner["amplifier"] = {rate: {"gain": 1.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": 400e6} for rate in (0, 1)}
    band = model.Baseband(corner, 1)
    # bbout = 0.3 V exp(-t / 100 ns) crosses the 30 mV offset 230 ns after the carrier stops
    assert model.fall_delay(band, -20.0) == pytest.approx(100e-9 * math.log(10) / 1e-6, rel=0.03)
    assert model.fall_delay(band, -30.0) == pytest.approx(100e-9 * math.log(10 / 3) / 1e-6, rel=0.05)


def veto_corner(floor):
    corner = strong_corner(gain=1.0, peak=1.0, f_low=1e-3)
    corner.update(detector_fall=100e-9, offset={0: 0.03, 1: 0.03}, bbout_high=2.0, leak_slope=1e-3)
    corner["amplifier"] = {rate: {"gain": 2.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": 400e6} for rate in (0, 1)}
    corner["veto"] = idle_veto(floor)
    return corner


def test_veto_holds_dout_low_once_bbout_falls_below_the_peak():
    band = model.Baseband(veto_corner(floor=0.2), 1)
    dt = 1e-9
    envelope = np.zeros((1, 2000))
    envelope[0, 100:1100] = 1
    bbout, dout = band.run(envelope, -20.0, band.offset, None, dt)
    # bbout reaches 0.6 V above idle, so pk holds 0.6 V * 1.7 / 1.72 and decays at 0.5 V/us once
    # bbout falls. bbout = 0.28 V + 0.6 V exp(-t / 100 ns) meets it where the veto acts.
    held = 0.6 * 1.7 / 1.72
    elapsed = np.arange(0, 1e-6, 1e-10)
    cross = elapsed[np.argmax(0.28 + 0.6 * np.exp(-elapsed / 100e-9) < held - 0.5e6 * elapsed)]
    assert model.fall_delay(band, -20.0) == pytest.approx(cross / 1e-6, abs=0.003)
    falls = 1100 + int(round(cross / dt))
    assert dout[0, 110:falls - 2].all()
    assert not dout[0, falls + 2:].any()
    assert bbout[0, falls + 2] > 0.03


def test_veto_does_nothing_at_idle():
    sigma = 2e-3
    corner = flat_corner(sigma, trip=(0.5e-3, -0.5e-3))
    dt = 1 / (4 * 4e6)
    noise = model.Baseband(corner, 1).noise(16, 4096, dt, np.random.default_rng(5))
    outputs = []
    for floor in (10.0, 0.2):
        corner["veto"] = idle_veto(floor)
        _, dout = model.Baseband(corner, 1).run(np.zeros((16, 4096)), None, 1.5 * sigma, noise, dt)
        outputs.append(dout)
    assert outputs[0].any()
    assert np.array_equal(outputs[0], outputs[1])


def test_veto_shortens_the_fall_after_a_strong_one():
    without = model.fall_delay(model.Baseband(veto_corner(floor=10.0), 1), -20.0)
    with_veto = model.fall_delay(model.Baseband(veto_corner(floor=0.2), 1), -20.0)
    assert with_veto < without - 0.05


VETO_LOG = """veto_bbout_0 = 0.21
veto_pk_0 = 0.006
veto_bbout_1 = 0.43
veto_pk_1 = 0.16
veto_bbout_2 = 0.64
veto_pk_2 = 0.34
veto_bbout_3 = 0.85
veto_pk_3 = 0.53
veto_bbout_4 = 1.07
veto_pk_4 = 0.72
veto_at_bbout = 0.55
veto_trip_mv = -93
veto_decay_v_per_us = 0.58
veto_floor_v = 0.34
"""


def test_veto_figures_from_the_deck():
    found = model.veto(VETO_LOG, 0.27)
    assert found["trip"] == pytest.approx(-0.093)
    assert found["slope"] == pytest.approx(0.58e6)
    assert found["floor"] == pytest.approx(0.34)
    assert list(found["peaks"]) == [0.006, 0.16, 0.34, 0.53, 0.72]


def test_a_missing_veto_figure_fails():
    for name in ("veto_trip_mv", "veto_floor_v", "veto_decay_v_per_us", "veto_pk_3", "veto_at_bbout"):
        log = "\n".join(line for line in VETO_LOG.splitlines() if not line.startswith(name + " "))
        with pytest.raises(model.ModelError):
            model.veto(log, 0.27)
    corner = flat_corner(1e-3)
    del corner["veto"]
    with pytest.raises(model.ModelError):
        model.Baseband(corner, 1)


def test_a_veto_that_acts_at_thr_or_a_flat_follower_fails():
    with pytest.raises(model.ModelError):
        model.veto(VETO_LOG, 0.6)
    with pytest.raises(model.ModelError):
        model.veto(VETO_LOG.replace("veto_pk_3 = 0.53", "veto_pk_3 = 0.34"), 0.27)


def test_levels_run_together_match_levels_run_alone():
    band = model.Baseband(flat_corner(1e-3, offset=0.5e-3), 1)
    levels = [-48.0, -46.5, -45.0]
    together = model.bit_error_rates(band, levels, band.offset, 16, 40, 7, 32, batch=2)
    alone = [model.bit_error_rates(band, [dbm], band.offset, 16, 40, 7, 32)[0] for dbm in levels]
    assert together == alone
    assert together[0] > together[-1]


def overload_trace(tau=140e-9, recovery=100e-9, step=0.9, gain=30.0, idle=0.21, high=1.07):
    """det decays from step at tau after the pulse, bbout stays at high until recovery after gain
    times det falls under the rail, then drops to idle."""
    time = np.arange(0, 1.2e-6, 2e-9)
    off = model.OVERLOAD_LEAD + model.OVERLOAD_WIDTH
    det = np.where(time < model.OVERLOAD_LEAD, 0.0, np.where(time < off, step, step * np.exp(-(time - off) / tau)))
    crossing = off + tau * math.log(gain * step / (high - idle))
    bbout = np.where(time < model.OVERLOAD_LEAD, idle, np.where(time < crossing + recovery, high, idle))
    return np.column_stack([time, bbout, det]), crossing


def test_overload_recovers_the_held_decay_and_the_recovery():
    off = model.OVERLOAD_LEAD + model.OVERLOAD_WIDTH
    trace, crossing = overload_trace()
    tau, recovery, exit_after = model.overload(trace, 30.0, 0.21, 1.07)
    assert tau == pytest.approx(140e-9, rel=0.02)
    assert recovery == pytest.approx(100e-9, abs=3e-9)
    assert exit_after == pytest.approx(crossing + 100e-9 - off, abs=3e-9)
    trace, crossing = overload_trace(tau=70e-9, recovery=40e-9)
    tau, recovery, exit_after = model.overload(trace, 30.0, 0.21, 1.07)
    assert tau == pytest.approx(70e-9, rel=0.02)
    assert recovery == pytest.approx(40e-9, abs=3e-9)
    assert exit_after == pytest.approx(crossing + 40e-9 - off, abs=3e-9)


def test_overload_fails_without_a_held_rail_or_with_an_early_exit():
    trace, _ = overload_trace()
    low = trace.copy()
    low[:, 1] = np.minimum(low[:, 1], 0.9)
    with pytest.raises(model.ModelError):
        model.overload(low, 30.0, 0.21, 1.07)
    early, crossing = overload_trace()
    early[early[:, 0] > crossing - 50e-9, 1] = 0.21
    with pytest.raises(model.ModelError):
        model.overload(early, 30.0, 0.21, 1.07)


def rail_corner(recovery, held_fall=50e-9):
    corner = strong_corner(gain=30.0, peak=1.0, f_low=1e-3)
    corner.update(detector_fall=200e-9, overload_fall=held_fall, overload_recovery=recovery, bbout_high=1.1)
    corner["amplifier"] = {rate: {"gain": 30.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": 400e6} for rate in (0, 1)}
    return corner


def test_bbout_leaves_the_rail_after_the_held_decay_and_the_recovery():
    # The 0.3 V step at -20 dBm drives 9 V, which decays at 50 ns under the 0.82 V rail after
    # 50 ns ln(9 / 0.82). Without a recovery bbout then falls RAIL_EXIT under the rail at the loaded
    # 200 ns. With one the detector keeps its held decay while bbout stays at the rail, and bbout
    # drops on the upper pole once it is let go.
    dt = 1e-9
    envelope = np.zeros((1, 3000))
    envelope[0, 100:1100] = 1
    top = 1.1 - 0.28
    under = 50e-9 * math.log(9.0 / top)
    bbout, _ = model.Baseband(rail_corner(0.0), 1).run(envelope, -20.0, 0.0, None, dt)
    leaves = np.argmax(bbout[0, 1100:] < top - model.RAIL_EXIT) * dt
    assert leaves == pytest.approx(under + 200e-9 * math.log(top / (top - model.RAIL_EXIT)), abs=3e-9)
    later = 1100 + int(round((under + 300e-9) / dt))
    assert bbout[0, later] == pytest.approx(top * math.exp(-300e-9 / 200e-9), rel=0.03)
    bbout, _ = model.Baseband(rail_corner(100e-9), 1).run(envelope, -20.0, 0.0, None, dt)
    leaves = np.argmax(bbout[0, 1100:] < top - model.RAIL_EXIT) * dt
    assert leaves == pytest.approx(under + 100e-9, abs=3e-9)
    assert bbout[0, 1100 + int(round(leaves / dt)) + 5] < 0.5 * top


def test_comparator_delays_move_each_edge_by_its_own():
    corner = strong_corner(gain=1.0, peak=1.0, f_low=1e-3)
    corner["amplifier"] = {rate: {"gain": 1.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": 400e6} for rate in (0, 1)}
    corner.update(detector_rises=np.array([1e-9, 1e-9]), detector_fall=1e-9, overload_fall=1e-9, bbout_high=2.0,
                  offset={0: 0.03, 1: 0.03})
    dt = 1e-9
    envelope = np.zeros((1, 2000))
    envelope[0, 100:1100] = 1
    edges = []
    for rise, fall in ((0.0, 0.0), (40e-9, 100e-9)):
        corner.update(comparator_rise=rise, comparator_fall=fall)
        _, dout = model.Baseband(corner, 1).run(envelope, -20.0, 0.03, None, dt)
        rise, fall = np.argmax(dout[0]), 1100 + np.argmax(~dout[0, 1100:])
        assert dout[0, rise:fall].all() and not dout[0, fall:].any()
        edges.append((rise, fall))
    assert edges[1][0] - edges[0][0] == 40
    assert edges[1][1] - edges[0][1] == 100
    corner.update(comparator_rise=100e-9, comparator_fall=40e-9)
    _, dout = model.Baseband(corner, 1).run(envelope, -20.0, 0.03, None, dt)
    rise, fall = np.argmax(dout[0]), 1100 + np.argmax(~dout[0, 1100:])
    assert dout[0, rise:fall].all() and not dout[0, fall:].any()
    assert (rise - edges[0][0], fall - edges[0][1]) == (100, 40)


COMPARATOR_LOG = """trip_up_mv = 3.5
trip_down_mv = -4.3
comparator_rise_ns = 43.1
comparator_fall_ns = 52.2
veto_share = 0.001
"""


def test_comparator_figures_from_the_deck():
    found = model.comparator(COMPARATOR_LOG)
    assert found["rise"] == pytest.approx(43.1e-9)
    assert found["fall"] == pytest.approx(52.2e-9)
    assert found["trip_up"] - found["trip_down"] == pytest.approx(7.8e-3)


def test_a_delay_step_that_sets_the_veto_fails():
    model.comparator(COMPARATOR_LOG.replace("veto_share = 0.001", "veto_share = 0.45"))
    with pytest.raises(model.ModelError):
        model.comparator(COMPARATOR_LOG.replace("veto_share = 0.001", "veto_share = 0.97"))


def test_a_missing_garbled_or_negative_comparator_figure_fails():
    for name in ("comparator_rise_ns", "comparator_fall_ns", "veto_share"):
        log = "\n".join(line for line in COMPARATOR_LOG.splitlines() if not line.startswith(name + " "))
        with pytest.raises(model.ModelError):
            model.comparator(log)
    for bad in ("comparator_fall_ns = nan", "comparator_fall_ns = 5x", "comparator_fall_ns = -12"):
        with pytest.raises(model.ModelError):
            model.comparator(COMPARATOR_LOG.replace("comparator_fall_ns = 52.2", bad))


def test_slicer_pole_from_the_ratio_of_two_ac_runs():
    frequency = np.logspace(1, 8, 1401)
    s = 2j * math.pi * frequency
    response = 30 * (s / (s + 2 * math.pi * 500)) / (1 + s / (2 * math.pi * 4e6))
    slicer = response / (1 + s / (2 * math.pi * 1.5e6))
    table = np.column_stack([frequency, response.real, response.imag])
    figures = model.amplifier(table, np.column_stack([frequency, slicer.real, slicer.imag]))
    assert figures["f_slicer"] == pytest.approx(1.5e6, rel=0.02)
    assert figures["f_high"] == pytest.approx(4e6, rel=0.02)
    with pytest.raises(model.ModelError):
        model.amplifier(table, np.column_stack([frequency * 2, slicer.real, slicer.imag]))


def test_slicer_pole_delays_the_rise():
    corner = strong_corner(gain=1.0, peak=1.0, f_low=1e-3)
    corner.update(detector_rises=np.array([1e-9, 1e-9]), detector_fall=1e-9, bbout_high=2.0)
    dt = 1e-9
    envelope = np.zeros((1, 2000))
    envelope[0, 100:1100] = 1
    rises = []
    for pole in (400e6, 1 / (2 * math.pi * 100e-9)):
        corner["amplifier"] = {rate: {"gain": 1.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": pole}
                               for rate in (0, 1)}
        _, dout = model.Baseband(corner, 1).run(envelope, -20.0, 0.03, None, dt)
        rises.append(np.argmax(dout[0]))
    # 0.3 V through a 100 ns pole crosses 30 mV after 100 ns ln(1 / 0.9)
    assert rises[1] - rises[0] == pytest.approx(100 * math.log(1 / 0.9), abs=2)


def held_corner(drift):
    corner = strong_corner(gain=1.0, peak=1.0, f_low=1e-3)
    corner.update(detector_rises=np.array([1e-9, 1e-9]), detector_fall=1e-9, bbout_high=2.0, leak_slope=1e6,
                  hold_drift=drift, offset={0: 0.03, 1: 0.03})
    return corner


def test_leak_waits_for_a_run_longer_than_any_frame():
    # With the leak raising thr by 1 V/us, DOUT falls soon after the correlator enables it.
    dt = 10e-9
    per_bit = 100
    envelope = np.zeros((1, 40 * per_bit))
    envelope[0, per_bit:] = 1
    _, dout = model.Baseband(held_corner(0.0), 1).run(envelope, -20.0, 0.03, None, dt)
    fall = per_bit + np.argmax(~dout[0, per_bit:])
    assert dout[0, per_bit + 5:per_bit + model.LEAK_BITS * per_bit].all()
    assert model.LEAK_BITS * per_bit < fall - per_bit < (model.LEAK_BITS + 1) * per_bit


def test_threshold_drifts_by_its_leakage_while_dout_is_high():
    # -0.2 V/ms over the 10 us carrier lowers thr by 2 mV, so with a 1.5 mV offset the idle bbout
    # after the carrier stays above thr and DOUT stays high
    dt = 10e-9
    envelope = np.zeros((1, 1500))
    envelope[0, 100:1100] = 1
    for drift, after in ((0.0, False), (-200.0, True)):
        _, dout = model.Baseband(held_corner(drift), 1).run(envelope, -20.0, 1.5e-3, None, dt)
        assert dout[0, 200:1100].all()
        assert dout[0, 1300:].all() == after and dout[0, 1300:].any() == after


def test_streams_carry_back_to_back_frames_for_0xff():
    frame = [bool(model.pattern(0xFF) >> (11 - bit) & 1) for bit in range(12)]
    runs = "".join("1" if bit else "0" for bit in frame * 2).split("0")
    assert max(len(run) for run in runs) == model.HOLD_BITS


def test_a_deck_falling_back_runs_again_with_other_gmin_factors(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 reltol=1e-4 gmin=1e-15 gminfactor=2.5\n")
    used = []

    def once(name, workdir, header_used, netlist, params, decks, tag):
        used.append(Path(header_used).read_text())
        return "log" if len(used) == 3 else None

    monkeypatch.setattr(model, "run_once", once)
    assert model.run_deck("deck", tmp_path, header, "cells.spice") == "log"
    assert "gminfactor=2.5" in used[0]
    assert [f"gminfactor={factor:g}" in text for factor, text in zip(model.RETRY_GMINFACTORS, used[1:])] == [True, True]
    monkeypatch.setattr(model, "run_once", lambda *args: None)
    with pytest.raises(model.ModelError):
        model.run_deck("deck", tmp_path, header, "cells.spice")
    header.write_text(".option seed=1\n")
    with pytest.raises(model.ModelError):
        model.run_deck("deck", tmp_path, header, "cells.spice")


def test_block_rise_reads_the_first_rise_after_the_step():
    time = np.linspace(0, 21e-6, 2101)
    dout = np.where(time > 5e-6 + 2e-6, 1.2, 0.0)
    thr = 0.3 + 1e3 * np.clip(time - 5e-6, 0, None)
    table = np.column_stack([time, dout, time, thr])
    bits, moved = model.block_rise(table, 5e-6, 8e-6, 1.2)
    assert bits == pytest.approx(0.25, abs=0.002)
    assert moved == pytest.approx(2e-3, rel=0.02)
    never = np.column_stack([time, np.zeros_like(time), time, thr])
    assert model.block_rise(never, 5e-6, 8e-6, 1.2)[0] == 2.0
    with pytest.raises(model.ModelError):
        model.block_rise(table[:1000], 5e-6, 8e-6, 1.2)


def test_veto_shorts_the_slow_filter():
    # After a strong one the veto pulls DOUT low; at rate 0 the slow filter follows bbout down while
    # it holds, so DOUT does not come back once the veto lets go.
    corner = veto_corner(floor=0.2)
    corner["amplifier"] = {0: {"gain": 2.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": 1 / (2 * math.pi * 2e-6)},
                           1: {"gain": 2.0, "f_low": 1e-3, "f_high": 400e6, "f_slicer": 400e6}}
    band = model.Baseband(corner, 0)
    dt = 10e-9
    envelope = np.zeros((1, 3000))
    envelope[0, 100:900] = 1
    _, dout = band.run(envelope, -20.0, band.offset, None, dt)
    assert dout[0, 600:900].all()
    assert not dout[0, 1000:].any()
    corner["amplifier"][1]["f_slicer"] = corner["amplifier"][0]["f_slicer"]
    _, dout = model.Baseband(corner, 0).run(envelope, -20.0, band.offset, None, dt)
    assert dout[0, 1000:].any()
