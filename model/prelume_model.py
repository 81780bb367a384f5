#!/usr/bin/env python3
"""Prelume system model at one corner: block runs through ngspice, then long OOK streams.

The blocks are simulated at the corner that signoff sets ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), and
their figures feed a baseband model of the receiver: detector step and pole, amplifier gain, band
and rails, gated averager, slicer offset and hysteresis, peak-following veto, and the
correlator's read point. Random OOK streams through that model give the bit error rate at both
rates, and Rice's formula on the .noise spectrum gives the false-wake rate. The noise is an
estimate from .noise: ngspice's devices are silent in a transient.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

CLOCK_HZ = 8e6
RATES = {1: 1e-6, 0: 8e-6}              # bit period at RATE = 1 and RATE = 0
READ_PHASE = 0.75                       # six of eight samples after the first rise
DETECTOR_DBM = (-50.0, -48.0, -45.0, -42.0, -39.0, -35.0, -30.0, -25.0, -20.0)
DETECTOR_LEAD = 50e-9                   # idle before each pulse, the baseline of the fits
DETECTOR_PULSE = 0.3e-6
DETECTOR_GAP = 0.6e-6                   # decay after each pulse, about 3.5 poles at ss_cold
STEP_DBM = -40.0
STEP_LEAD = 50e-9
STEP_WIDTH = 0.2e-6                     # carrier of the transistor step run
OVERLOAD_LEAD = 50e-9
OVERLOAD_WIDTH = 0.25e-6                # carrier of the overload run, which costs the most points
OVERLOAD_GAP = 0.9e-6
RAIL_EXIT = 20e-3                       # bbout this far under its rail has left it
NO_CEILING = 5e-9                       # the tran step, which is ngspice's default ceiling
FINE_CEILING = 2e-12                    # step ceiling of the convergence reference
CONVERGENCE_DBM = (-42.0, -20.0)
CONVERGENCE_PCT = 3.0
LOWEST_DBM = -50.0
MAX_INPUT_DBM = -20.0                   # the specification's maximum input level
GRID_DB = 1.0
RESOLUTION_DB = 0.05
TARGET_BER = 1e-3
SIGMAS = 3.0
SEED = 20261225
SLICER_BAND = 16e6                      # noise band that the slicer is taken to follow
LEAK_BITS = 16                          # DOUT high this long before the correlator enables the leak
HOLD_STEP = 30e-3                       # a one at bbout while thr is frozen
HOLD_BITS = 11                          # the longest run of ones, a 0xFF frame directly after another
# Dynamic gmin stepping on these decks converges or not by the path that its factor sets, so a deck
# whose operating point fell back to the transient solve runs again with the next factor.
RETRY_GMINFACTORS = (3.0, 2.0, 4.0, 2.2, 2.8, 3.5, 5.0)
RISE_STEP_AT = 5e-6                     # the bbout step of the rise deck


class ModelError(Exception):
    pass


cpu_seconds = {}


# ngspice runs

def deck_text(name, params, header, netlist, decks=DECKS):
    """The deck body of model/decks/NAME.sp behind the corner's models, cells and parameters."""
    title, _, body = (decks / f"{name}.sp").read_text().partition("\n")
    lines = [title, f".include {header}", f".include {netlist}",
             f".include {ROOT / 'cells' / 'prelume_analog.spice'}"]
    lines += [f".param {key} = {value!r}" for key, value in params.items()]
    return "\n".join(lines) + "\n" + body


def run_deck(name, workdir, header, netlist, params=None, decks=DECKS, tag=""):
    """Run one deck in workdir and return its log; any ngspice failure raises. tag tells apart the
    files of runs of one deck with other parameters.

    Where an operating point falls back to ngspice's transient solve, the deck runs again with
    another gmin-stepping factor, down to the same final gmin, so every figure rests on a DC solve."""
    header_text = Path(header).read_text()
    for factor in (None,) + RETRY_GMINFACTORS:
        if factor is None:
            used = header
        else:
            used = workdir / f"header_gminfactor_{factor:g}.spice"
            changed, count = re.subn(r"gminfactor=[\d.]+", f"gminfactor={factor:g}", header_text)
            if count != 1:
                raise ModelError(f"{header}: no single gminfactor option to vary")
            used.write_text(changed)
        text = run_once(name, workdir, used, netlist, params, decks, tag)
        if text is not None:
            if factor is not None:
                print(f"{name}{tag}: DC operating points with gminfactor {factor:g}", file=sys.stderr)
            return text
    raise ModelError(f"{name}: an operating point came from ngspice's transient fallback with every gminfactor "
                     f"tried (see {workdir / (name + tag)}.log)")


def run_once(name, workdir, header, netlist, params, decks, tag):
    """One run of a deck: its log, or None when an operating point came from the transient fallback."""
    deck = workdir / f"{name}{tag}.sp"
    log = workdir / f"{name}{tag}.log"
    messages = workdir / f"{name}{tag}.err"
    deck.write_text(deck_text(name, params or {}, header, netlist, decks))
    before = os.times()
    # ngspice's notes go to stderr unbuffered and would split the printed lines if both shared a file
    with open(log, "w") as out, open(messages, "w") as err:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, stdout=out, stderr=err).returncode
    after = os.times()
    seconds = after.children_user + after.children_system - before.children_user - before.children_system
    cpu_seconds[name + tag] = cpu_seconds.get(name + tag, 0.0) + seconds
    print(f"{name}{tag}: {seconds:.1f} CPU s", file=sys.stderr)
    text = log.read_text(errors="replace")
    notes = messages.read_text(errors="replace")
    if "Transient op started" in text + notes:
        return None
    if status != 0:
        raise ModelError(f"{name}: ngspice exited with {status} (see {log})")
    if "Simulation executed from .control section" not in text:
        raise ModelError(f"{name}: the run did not finish its control block (see {log})")
    for line in (text + notes).splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise ModelError(f"{name}: {line.strip()} (see {log})")
    return text


def printed(log, name):
    """The value that a run printed as 'name = value'."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(log)
    if not found:
        raise ModelError(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise ModelError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is not finite")
    return value


def read_table(path, columns):
    """Rows of a wrdata file as an array; every line must hold the expected numbers."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as err:
        raise ModelError(f"{path}: {err.strerror or err}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise ModelError(f"{path}:{number}: expected {columns} columns, found {len(words)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number") from None
    table = np.array(rows)
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: no usable data")
    return table


# blocks

def preselector(log):
    """Gain from available source voltage to Q1's base at 2.44 GHz, dB (AC run)."""
    return printed(log, "presel_gain_db")


def fit_pulse(time, value, start, width):
    """Final value and time constant of a first-order rise A (1 - exp(-t / tau)) over one pulse.

    The baseline is the mean over the 50 ns before the pulse. tau is searched on a log grid and A
    follows by least squares at each tau.
    """
    before = (time > start - 50e-9) & (time <= start)
    during = (time > start + 10e-9) & (time <= start + width)
    if before.sum() < 2 or during.sum() < 10:
        raise ModelError("the detector run has too few points on a pulse")
    baseline = value[before].mean()
    # 300 points on a uniform grid are plenty for two parameters and keep the search fast
    elapsed = np.linspace(10e-9, width, 300)
    rise = np.interp(start + elapsed, time[during], value[during]) - baseline
    best = None
    for tau in np.geomspace(5e-9, 2e-6, 400):
        shape = 1 - np.exp(-elapsed / tau)
        final = np.dot(shape, rise) / np.dot(shape, shape)
        error = np.sum((rise - final * shape) ** 2)
        if best is None or error < best[0]:
            best = (error, final, tau)
    return best[1], best[2]


def fit_decay(time, value, start, span, baseline):
    """Time constant of the decay A exp(-t / tau) toward baseline from start over span, searched on
    the same grid as the rise."""
    during = (time >= start) & (time <= start + span)
    if during.sum() < 10:
        raise ModelError("the detector run has too few points after a pulse")
    elapsed = np.linspace(0, span, 300)
    fall = np.interp(start + elapsed, time[during], value[during]) - baseline
    best = None
    for tau in np.geomspace(5e-9, 2e-6, 400):
        shape = np.exp(-elapsed / tau)
        initial = np.dot(shape, fall) / np.dot(shape, shape)
        error = np.sum((fall - initial * shape) ** 2)
        if best is None or error < best[0]:
            best = (error, tau)
    return best[1]


def detector(traces, lead, width, gap):
    """Step, rise and decay poles of det_n - det_p at each level, and the largest swing seen.

    Each trace is one pulse from the idle operating point, lead before it and gap after it. The
    rise is fitted as first order although a strong carrier slews it, and the decay is the load's
    own RC, the same at every level within a few percent.
    """
    steps, rises, falls, peak = [], [], [], 0.0
    for time, value in traces:
        step, rise = fit_pulse(time, value, lead, width)
        if step <= 0:
            raise ModelError(f"the detector step of trace {len(steps) + 1} is not positive")
        baseline = value[time <= lead].mean()
        steps.append(step)
        rises.append(rise)
        peak = max(peak, float(np.max(value - baseline)))
        if gap > 0:
            if time[-1] < lead + width + 0.9 * gap:
                raise ModelError(f"detector trace {len(steps)} stops before the end of its decay")
            falls.append(fit_decay(time, value, lead + width + 20e-9, gap - 20e-9, baseline))
    return {"steps": np.array(steps), "rises": np.array(rises),
            "fall": float(np.median(falls)) if falls else None, "peak": peak}


def between_levels(levels_dbm, values, dbm):
    """A value at dbm on straight lines in log(value) against dBm between the measured levels. A level
    outside them is refused: the square law bends well before -20 dBm and no end segment holds."""
    if not levels_dbm[0] - 1e-9 <= dbm <= levels_dbm[-1] + 1e-9:
        raise ModelError(f"{dbm:g} dBm is outside the detector's measured {levels_dbm[0]:g} to "
                         f"{levels_dbm[-1]:g} dBm")
    return float(10 ** np.interp(dbm, levels_dbm, np.log10(values)))


def veto(log, thr_idle):
    """The peak follower and veto from the veto deck: pk against bbout from idle to the rail, the
    bbout - pk at which DOUT is forced low, pk's decay and the pk below which the veto lets go."""
    levels = np.array([printed(log, f"veto_bbout_{index}") for index in range(5)])
    peaks = np.array([printed(log, f"veto_pk_{index}") for index in range(5)])
    if np.any(np.diff(levels) <= 0) or np.any(np.diff(peaks) <= 0):
        raise ModelError("pk does not follow bbout up")
    if printed(log, "veto_at_bbout") <= thr_idle:
        raise ModelError("DOUT fell at thr, not at the veto")
    slope = 1e6 * printed(log, "veto_decay_v_per_us")
    if slope <= 0:
        raise ModelError("pk does not decay")
    return {"levels": levels, "peaks": peaks, "trip": printed(log, "veto_trip_mv") / 1000,
            "slope": slope, "floor": printed(log, "veto_floor_v")}


def crossing_time(time, value, level, index):
    """The time at which value crosses level between samples index - 1 and index, interpolated."""
    first, second = value[index - 1], value[index]
    if first == second:
        return float(time[index])
    return float(time[index - 1] + (time[index] - time[index - 1]) * (first - level) / (first - second))


def overload(trace, gain, idle, high, lead=OVERLOAD_LEAD, width=OVERLOAD_WIDTH):
    """Decay of det_n - det_p while bbout is held at its upper rail, and the amplifier's recovery,
    from the chain run at the maximum input level (time, bbout, det_n - det_p).

    While the output is at the rail, inn is no virtual ground and follows det_p, so Cin no longer
    loads the detector and det decays faster than in the detector deck. The recovery is the time from
    the gain times det falling under the rail to bbout falling RAIL_EXIT under it.
    """
    time, bbout, det = trace[:, 0], trace[:, 1], trace[:, 2]
    off = lead + width
    baseline = det[time <= lead].mean()
    after = time >= off
    exit_index = np.nonzero(after & (bbout < high - RAIL_EXIT))[0]
    held = after & (bbout > high - RAIL_EXIT)
    if not held[np.argmax(after)] or len(exit_index) == 0:
        raise ModelError("bbout is not held at its rail after the overload pulse, or never leaves it")
    leaves = crossing_time(time, bbout, high - RAIL_EXIT, exit_index[0])
    below = np.nonzero(after & (gain * (det - baseline) < high - idle))[0]
    if len(below) == 0:
        raise ModelError("the detector never falls under the rail after the overload pulse")
    crossing = crossing_time(time, gain * (det - baseline), high - idle, below[0])
    if crossing >= leaves:
        raise ModelError("bbout leaves its rail before the detector falls under it")
    span = crossing - off - 20e-9
    if span < 100e-9:
        raise ModelError("the detector falls under the rail too soon after the overload pulse to fit its decay")
    return fit_decay(time, det, off + 20e-9, span, baseline), leaves - crossing, leaves - off


def comparator(log):
    """Trip points and the delays from bbout crossing thr to DOUT at half supply, from the comparator
    deck, and how far the veto node rose during its delay step, as a share of the supply."""
    found = {"trip_up": printed(log, "trip_up_mv") / 1000, "trip_down": printed(log, "trip_down_mv") / 1000,
             "rise": printed(log, "comparator_rise_ns") * 1e-9, "fall": printed(log, "comparator_fall_ns") * 1e-9,
             "veto_share": printed(log, "veto_share")}
    if found["trip_up"] <= found["trip_down"]:
        raise ModelError("the comparator's upper trip point is not above its lower one")
    if not 0 < found["rise"] < 0.5e-6 or not 0 < found["fall"] < 0.5e-6:
        raise ModelError("a comparator delay is not between 0 and 0.5 us")
    # pk may pass the veto's floor by a few millivolts at hot crossings without the veto acting, so
    # the check is on the veto node itself.
    if found["veto_share"] >= 0.5:
        raise ModelError("the veto acted during the comparator's delay step")
    return found


def detector_step(levels_dbm, steps, dbm):
    """Step at any level within the measured ones."""
    return between_levels(levels_dbm, steps, dbm)


def corner_frequencies(frequency, magnitude, low_pass):
    """Peak gain and the -3 dB frequencies of a band-pass (only the upper one for a low-pass),
    interpolated in log frequency."""
    peak = int(np.argmax(magnitude))
    gain = magnitude[peak]
    edge = gain / math.sqrt(2)

    def between(first, second):
        share = (magnitude[first] - edge) / (magnitude[first] - magnitude[second])
        return float(frequency[first] * (frequency[second] / frequency[first]) ** share)

    upper = np.nonzero(magnitude[peak:] < edge)[0]
    if len(upper) == 0:
        raise ModelError("the response never falls 3 dB above its peak")
    high = between(peak + upper[0] - 1, peak + upper[0])
    if low_pass:
        return gain, None, high
    lower = np.nonzero(magnitude[:peak] < edge)[0]
    if len(lower) == 0:
        raise ModelError("the response never falls 3 dB below its peak")
    low = between(lower[-1] + 1, lower[-1])
    return gain, low, high


def amplifier(table, slicer):
    """Gain from det_n - det_p to bbout and its band, from the AC run (one pole at each edge), and
    the band filter's pole from bbout to the slicer input."""
    frequency = table[:, 0]
    response = table[:, 1] + 1j * table[:, 2]
    gain, low, high = corner_frequencies(frequency, np.abs(response), low_pass=False)
    if slicer is None:
        return {"gain": gain, "f_low": low, "f_high": high}
    if slicer.shape != table.shape or np.any(slicer[:, 0] != frequency):
        raise ModelError("the slicer's AC run does not share the amplifier's frequencies")
    filtered = np.abs((slicer[:, 1] + 1j * slicer[:, 2]) / response)
    above = frequency >= 10 * low
    _, _, pole = corner_frequencies(frequency[above], filtered[above], low_pass=True)
    return {"gain": gain, "f_low": low, "f_high": high, "f_slicer": pole}


def averager(table):
    """Time constant of thr following bbout, from the AC run: tau = 1 / (2 pi f_3dB)."""
    frequency = table[:, 0]
    magnitude = np.hypot(table[:, 1], table[:, 2])
    _, _, corner = corner_frequencies(frequency, magnitude, low_pass=True)
    return 1 / (2 * math.pi * corner)


def noise_moments(table, band=SLICER_BAND):
    """Variance and Rice's zero-crossing rate of the slicer-input noise from its .noise spectrum.

    m0 = integral S df and m2 = integral f^2 S df up to band, S one-sided in V^2/Hz; the rate of
    upward crossings of the mean is sqrt(m2 / m0) (Rice, "Mathematical analysis of random noise",
    section 3.3). The amplifier's noise reaches past 10 MHz, which m2 weighs heavily, so the band
    is cut where the slicer stops following.
    """
    inside = table[:, 0] <= band
    frequency, density = table[inside, 0], table[inside, 1] ** 2
    m0 = np.trapezoid(density, frequency)
    m2 = np.trapezoid(frequency ** 2 * density, frequency)
    if m0 <= 0 or m2 <= 0:
        raise ModelError("the noise spectrum is empty")
    return m0, math.sqrt(m2 / m0)


def rice_rate(level, variance, zero_rate):
    """Upward crossings of level per second: nu0 exp(-u^2 / (2 sigma^2))."""
    return zero_rate * math.exp(-level * level / (2 * variance))


def q_function(x):
    """Gaussian tail probability Q(x) = erfc(x / sqrt 2) / 2."""
    return 0.5 * math.erfc(x / math.sqrt(2))


# mismatch

def kit_coefficients(kit_file):
    """Pelgrom coefficients of the kit's lv MOSFETs: delvto in V um and factuo as a fraction um."""
    text = Path(kit_file).read_text()
    values = {}
    for device in ("nmos", "pmos"):
        for name in ("delvto", "factuo"):
            found = re.search(rf"^\.param\s+sg13g2_lv_{device}_{name}_mm\s*=\s*(\S+)", text, re.MULTILINE)
            if not found:
                raise ModelError(f"{kit_file}: no {device} {name} mismatch coefficient")
            values[device, name] = float(found.group(1))
    return values


def device_sizes(netlist, cell, names):
    """W and L in um of the named instances of one subcircuit of the netlist."""
    text = Path(netlist).read_text()
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise ModelError(f"the netlist has no subcircuit {cell}")
    sizes = {}
    for name in names:
        line = re.search(rf"^{name}\s.*$", body.group(0), re.MULTILINE | re.IGNORECASE)
        if not line:
            raise ModelError(f"{cell} has no device {name}")
        width = re.search(r"\bw\s*=\s*([\d.]+)u", line.group(0))
        length = re.search(r"\bl\s*=\s*([\d.]+)u", line.group(0))
        if not width or not length:
            raise ModelError(f"{cell}.{name}: no w or l in um")
        sizes[name] = (float(width.group(1)), float(length.group(1)))
    return sizes


def current_error(gm, ids, width, length, coefficients, kind):
    """Sigma of a device's drain current from mismatch: (gm A_vt)^2 + (I A_beta)^2 over W L."""
    area = width * length
    threshold = coefficients[kind, "delvto"] / math.sqrt(area)
    factor = coefficients[kind, "factuo"] / math.sqrt(area)
    return math.hypot(gm * threshold, abs(ids) * factor)


def input_offset(inputs, loads):
    """Input-referred offset sigma of a differential stage: every current error over the input gm."""
    gm_in = np.mean([gm for gm, _ in inputs])
    errors = [error for _, error in inputs] + [error for _, error in loads]
    return math.sqrt(sum(error ** 2 for error in errors)) / gm_in


def slicer_offset_sigma(log, netlist, kit_file, drops):
    """Sigma of the slicer's offset at each rate: comparator pair and loads, averager pair and mirror,
    and I Roff, where drops holds I Roff at each rate.

    thr - bbout = I Roff + the averager pair's own offset, and the comparator's offset adds to it. The
    offset current is unit 0 at every rate and unit 1 as well at rate 1.
    """
    coefficients = kit_coefficients(kit_file)
    comparator = device_sizes(netlist, "comparator", ["xmp_1", "xmp_2", "xmn_3", "xmn_4", "xmn_5", "xmn_6"])
    threshold = device_sizes(netlist, "threshold", ["xmp_a", "xmp_b", "xmn_la", "xmn_lb", "xroff"])
    bias = device_sizes(netlist, "bias", ["xmp_off0", "xmp_off1", "xmp_ref"])

    def point(block, name, kind, sizes):
        base = f"@n.xana.{block}.{name}.nsg13_lv_{kind}"
        gm, ids = printed(log, f"{base}[gm]"), printed(log, f"{base}[ids]")
        return gm, current_error(gm, ids, *sizes[name], coefficients, kind), ids

    def stage(block, names, sizes):
        return [point(block, name, kind, sizes)[:2] for name, kind in names]

    comparator_sigma = input_offset(stage("xcmp", [("xmp_1", "pmos"), ("xmp_2", "pmos")], comparator),
                                    stage("xcmp", [(n, "nmos") for n in ("xmn_3", "xmn_4", "xmn_5", "xmn_6")],
                                          comparator))
    averager_sigma = input_offset(stage("xthr", [("xmp_a", "pmos"), ("xmp_b", "pmos")], threshold),
                                  stage("xthr", [("xmn_la", "nmos"), ("xmn_lb", "nmos")], threshold))

    # I: the PMOS units of the offset copy against the reference that sets vgp
    units = {name: point("xbias", name, "pmos", bias) for name in ("xmp_off0", "xmp_off1")}
    reference = point("xbias", "xmp_ref", "pmos", bias)
    on = {1: ("xmp_off0", "xmp_off1"), 0: ("xmp_off0",)}

    # Roff: rhigh sheet, width and length terms, each area- or edge-scaled (r3_cmc smm_* of the kit)
    width, length = threshold["xroff"]
    resistor_sigma = math.sqrt((0.05 / math.sqrt(width * length)) ** 2 + (0.01 / (width - 0.04)) ** 2
                               + (0.01 / length) ** 2)

    found = {"comparator": comparator_sigma, "averager": averager_sigma}
    for rate, names in on.items():
        current = sum(abs(units[name][2]) for name in names)
        error = math.sqrt(sum(units[name][1] ** 2 for name in names))
        current_sigma = math.hypot(error / current, reference[1] / abs(reference[2]))
        threshold_sigma = math.hypot(drops[rate] * math.hypot(current_sigma, resistor_sigma), averager_sigma)
        found[rate] = {"threshold": threshold_sigma, "total": math.hypot(comparator_sigma, threshold_sigma)}
    return found


# baseband streams

class Baseband:
    """The receiver's baseband at one corner and rate, as first-order sections and a slicer."""

    def __init__(self, corner, rate):
        self.period = RATES[rate]
        self.levels = corner["detector_dbm"]
        self.steps = corner["detector_steps"]
        self.rises = corner["detector_rises"]
        self.fall = corner["detector_fall"]
        self.held_fall = corner["overload_fall"]
        self.recovery = corner["overload_recovery"]
        self.rise_delay, self.fall_delay = corner["comparator_rise"], corner["comparator_fall"]
        self.peak = corner["detector_peak"]
        self.amplifier = corner["amplifier"][rate]
        self.fast_slicer = corner["amplifier"][1]["f_slicer"]
        self.idle = corner["bbout_idle"][rate]
        self.high, self.low = corner["bbout_high"], corner["bbout_low"]
        self.tau_average = corner["tau_average"][rate]
        self.leak_slope = corner["leak_slope"]
        self.drift = corner["hold_drift"]
        self.leak_after = LEAK_BITS * self.period
        self.offset = corner["offset"][rate]
        self.trip_up, self.trip_down = corner["trip_up"], corner["trip_down"]
        if "veto" not in corner:
            raise ModelError("the corner has no veto figures")
        self.veto = corner["veto"]
        self.variance, self.zero_rate = corner["noise"][rate]
        self.spectrum = corner["spectrum"][rate]
        # 31 ns steps at 1 Mb/s carry the noise up to SLICER_BAND; 125 ns at 125 kb/s carry 98% of it
        self.samples_per_bit = 32 if rate else 64

    def run(self, envelope, dbm, offset, noise, dt):
        """bbout and DOUT for carrier envelopes (streams x samples, 0 or 1) sampled every dt, bbout
        relative to idle: detector rise and decay, amplifier band, rails and recovery from the
        upper one, averager gated by DOUT, the leak after long runs of ones, the band filter in front
        of the slicer, the slicer's hysteresis and delays and the peak-following veto on bbout."""
        bbout, dout = self.run_levels(envelope, [dbm], offset, noise, dt, keep_bbout=True)
        return bbout[0], dout[0]

    def run_levels(self, envelope, levels, offset, noise, dt, keep_bbout=False, given=None):
        """run() at several input levels at once, with the same envelope and noise at each: bbout
        (None unless keep_bbout) and DOUT as levels x streams x samples. given, streams x samples
        of bbout relative to idle, stands in for the detector and amplifier at every level."""
        streams, samples = envelope.shape
        shape = (len(levels), streams)
        step, a_rise = np.zeros((shape[0], 1)), np.zeros((shape[0], 1))
        for index, dbm in enumerate(levels):
            if dbm is not None:
                step[index] = detector_step(self.levels, self.steps, dbm)
                a_rise[index] = 1 - math.exp(-dt / between_levels(self.levels, self.rises, dbm))
        a_fall = 1 - math.exp(-dt / self.fall)
        a_held = 1 - math.exp(-dt / self.held_fall)
        recovery = int(round(self.recovery / dt))
        rise_delay, fall_delay = int(round(self.rise_delay / dt)), int(round(self.fall_delay / dt))
        history = np.zeros((max(rise_delay, fall_delay) + 1,) + shape, dtype=bool)
        a_high = 1 - math.exp(-dt * 2 * math.pi * self.amplifier["f_high"])
        a_low = 1 - math.exp(-dt * 2 * math.pi * self.amplifier["f_low"])
        a_avg = 1 - math.exp(-dt / self.tau_average)
        a_slicer = 1 - math.exp(-dt * 2 * math.pi * self.amplifier["f_slicer"])
        a_vetoed = 1 - math.exp(-dt * 2 * math.pi * self.fast_slicer)
        leak_after = int(round(self.leak_after / dt))
        top, bottom = self.high - self.idle, self.low - self.idle
        follow_levels, follow_peaks = self.veto["levels"] - self.idle, self.veto["peaks"] - self.idle
        decay, trip, floor = self.veto["slope"] * dt, self.veto["trip"], self.veto["floor"] - self.idle
        det = np.zeros(shape)
        band = np.zeros(shape)
        slow = np.zeros(shape)
        slicer = np.zeros(shape)
        high_for = np.zeros(shape, dtype=int)
        average = np.zeros(shape)
        peak = np.full(shape, np.interp(0.0, follow_levels, follow_peaks))
        state = np.zeros(shape, dtype=bool)
        pinned = np.zeros(shape, dtype=bool)
        waiting = np.zeros(shape, dtype=int)
        dout = np.zeros(shape, dtype=bool)
        vetoed = np.zeros(shape, dtype=bool)
        out_bbout = np.empty(shape + (samples,)) if keep_bbout else None
        out_dout = np.empty(shape + (samples,), dtype=bool)
        for index in range(samples):
            if given is None:
                target = step * envelope[:, index]
                # Cin does not load the detector while bbout is held at its upper rail
                det += (target - det) * np.where(target > det, a_rise, np.where(pinned, a_held, a_fall))
                np.minimum(det, self.peak, out=det)
                drive = self.amplifier["gain"] * det
                band += (drive - band) * a_high
                # The output stage stops at its rails, so the upper pole's state does too. Left free it
                # would reach volts on a strong pulse, and the high-pass state would follow it.
                band = np.clip(band, slow + bottom, slow + top)
                # recovery from the upper rail
                below = pinned & (drive < slow + top)
                waiting = np.where(below, waiting + 1, 0)
                band = np.where(below & (waiting <= recovery), slow + top, band)
                pinned = band >= slow + top
                slow += (band - slow) * a_low
                bbout = band - slow
            else:
                bbout = np.broadcast_to(given[:, index], shape)
            peak = np.maximum(peak - decay, np.interp(bbout, follow_levels, follow_peaks))
            # The averager follows bbout while DOUT is low. While it is high, thr holds but for its own
            # leakage, until the correlator enables the leak after LEAK_BITS.
            high_for = np.where(dout, high_for + 1, 0)
            leak = high_for > leak_after
            average += np.where(dout, np.where(leak, self.leak_slope * dt, self.drift * dt),
                                (bbout - average) * a_avg)
            # While the veto holds DOUT low it also shorts the slow filter's resistor.
            slicer += (bbout - slicer) * np.where(vetoed, a_vetoed, a_slicer)
            level = slicer - average - offset + (0 if noise is None else noise[:, index])
            state = np.where(level > self.trip_up, True, np.where(level < self.trip_down, False, state))
            # DOUT rises rise_delay after the latch and falls fall_delay after it; a gap or pulse
            # shorter than the difference is lost
            history = np.roll(history, 1, axis=0)
            history[0] = state
            window = history[min(rise_delay, fall_delay):]
            delayed = window.any(axis=0) if fall_delay >= rise_delay else window.all(axis=0)
            # The veto pulls the comparator's output low and leaves its latch alone, so DOUT comes
            # back with the latch's state once bbout is above pk again. Its trip was measured at
            # bbout's own slope, so it takes no delay here.
            vetoed = (peak > floor) & (bbout < peak + trip)
            dout = delayed & ~vetoed
            if keep_bbout:
                out_bbout[:, :, index] = bbout
            out_dout[:, :, index] = dout
        return out_bbout, out_dout

    def noise(self, streams, samples, dt, generator):
        """Gaussian noise with the .noise spectrum: white noise shaped in frequency, sqrt(S fs / 2)."""
        white = generator.standard_normal((streams, samples))
        frequency = np.fft.rfftfreq(samples, dt)
        table_f, table_s = self.spectrum
        density = np.interp(frequency, table_f, table_s ** 2, left=0.0, right=0.0)
        density[frequency > SLICER_BAND] = 0.0
        shaped = np.fft.rfft(white, axis=1) * np.sqrt(density / (2 * dt))
        return np.fft.irfft(shaped, n=samples, axis=1)


def read_bits(dout, per_bit, count, phases):
    """Bits as the correlator reads them: READ_PHASE plus one clock's quantisation after the first
    rise of DOUT, then one bit apart. A stream with no rise reads zeros."""
    streams, samples = dout.shape
    rises = dout[:, 1:] & ~dout[:, :-1]
    first = np.where(rises.any(axis=1), rises.argmax(axis=1) + 1, -1)
    got = np.zeros((streams, count), dtype=bool)
    for stream in range(streams):
        if first[stream] < 0:
            continue
        start = first[stream] + int(round((READ_PHASE + phases[stream] / 8) * per_bit))
        points = start + per_bit * np.arange(count)
        inside = points < samples
        got[stream, inside] = dout[stream, points[inside]]
    return got


def bit_error_rates(band, levels, offset, streams, count, seed, samples_per_bit, batch=16):
    """Bit errors over random streams that start with a one after idle, at each input level. Every
    level sees the same data, noise and read phases, drawn from seed."""
    generator = np.random.default_rng(seed)
    dt = band.period / samples_per_bit
    lead = 2
    data = generator.integers(0, 2, size=(streams, count)).astype(bool)
    data[:, 0] = True
    # Every fourth stream carries frames for 0xFF back to back, whose runs of eleven ones are the
    # longest that the threshold must hold through.
    frame = np.array([bool(pattern(0xFF) >> (11 - bit) & 1) for bit in range(12)])
    data[::4] = np.resize(frame, count)
    bits = np.concatenate([np.zeros((streams, lead), dtype=bool), data, np.zeros((streams, 1), dtype=bool)],
                          axis=1)
    envelope = np.repeat(bits, samples_per_bit, axis=1)
    noise = band.noise(streams, envelope.shape[1], dt, generator)
    phases = generator.random(streams)
    rates = []
    for first in range(0, len(levels), batch):
        _, dout = band.run_levels(envelope, levels[first:first + batch], offset, noise, dt)
        for one in dout:
            got = read_bits(one[:, lead * samples_per_bit - 1:], samples_per_bit, count, phases)
            rates.append(float(np.mean(got != data)))
    return rates


def sensitivity(rate, lowest=LOWEST_DBM, highest=MAX_INPUT_DBM, grid=GRID_DB, resolution=RESOLUTION_DB,
                rates=None):
    """Lowest level from which the bit error rate stays under TARGET_BER up to highest, and every
    level tried with its rate.

    rate(dbm) is evaluated on a grid from lowest to highest, then bisected between the strongest
    grid level that fails and the next one. A rate that fails at highest gives highest itself, which
    fails the specification's row. A rate under the target at every level gives lowest, the weakest
    level that the detector runs measure, as a bound. rates(levels), when given, evaluates the whole
    grid at once."""
    count = int(round((highest - lowest) / grid))
    levels = [lowest + grid * index for index in range(count + 1)]
    tried = dict(zip(levels, rates(levels))) if rates else {dbm: rate(dbm) for dbm in levels}
    failing = [dbm for dbm in levels if tried[dbm] >= TARGET_BER]
    if not failing:
        return lowest, tried
    low = max(failing)
    if low >= highest:
        return highest, tried
    high = low + grid
    while high - low > resolution + 1e-9:
        middle = (low + high) / 2
        tried[middle] = rate(middle)
        if tried[middle] < TARGET_BER:
            high = middle
        else:
            low = middle
    return high, tried


def curve_figures(found, tried):
    """Where the rate curve fails: its strongest failing level, its worst rate from the sensitivity
    up, and the weakest level under the target, below the strongest failing one when the rate
    rises again at strong signals."""
    failing = [dbm for dbm, ber in tried.items() if ber >= TARGET_BER]
    passing = [dbm for dbm, ber in tried.items() if ber < TARGET_BER]
    above = [ber for dbm, ber in tried.items() if dbm >= found]
    figures = {"ber_max_above_sensitivity": max(above), "ber_at_max_input": tried[max(tried)],
               "ber_below_range": 0 if failing else 1}
    if failing:
        figures["ber_strongest_fail_dbm"] = max(failing)
    if passing:
        figures["ber_weakest_pass_dbm"] = min(passing)
    return figures


# correlator

def pattern(address):
    return (0b1110 << 8) | address


def wake_probability(address, high):
    """Chance that one slot wakes the node when each read bit is one with probability high, alone.

    The slot wakes on at most one error against {1110, ADDR}, or in the first slot on the eleven
    bits after a lost first preamble bit read exactly.
    """
    ones = bin(pattern(address)).count("1")
    low = 1 - high
    full = (high ** ones * low ** (12 - ones) + ones * high ** (ones - 1) * low ** (13 - ones)
            + (12 - ones) * high ** (ones + 1) * low ** (11 - ones))
    early = high ** (ones - 1) * low ** (12 - ones)
    return min(1.0, full + early)


def worst_address(high, addresses):
    """The address whose node wakes most easily on noise."""
    worst = None
    for address in addresses:
        chance = wake_probability(address, high)
        if worst is None or chance > worst[1] or (chance == worst[1] and address < worst[0]):
            worst = (address, chance)
    return worst[0]


def false_wakes(band, offset, seconds=10.0):
    """False wakes in seconds with no RF: slot starts at Rice's rate of crossing the upper trip
    point, times the wake chance of the worst address, with DOUT high at a read point bounded by
    the chance that the noise is above the lower trip point."""
    sigma = math.sqrt(band.variance)
    starts = rice_rate(offset + band.trip_up, band.variance, band.zero_rate)
    high = q_function((offset + band.trip_down) / sigma)
    worst = worst_address(high, range(256))
    return seconds * starts * wake_probability(worst, high), worst, starts, high


def check_crossings(band, offset, generator, streams=64, seconds=2e-3):
    """Counted noise crossings of the upper trip point against Rice's rate, with the threshold
    lowered so that enough of them occur; returns the ratio counted / Rice."""
    dt = 1 / (4 * SLICER_BAND)
    samples = int(seconds / dt)
    noise = band.noise(streams, samples, dt, generator)
    level = offset + band.trip_up
    above = noise > level
    counted = np.count_nonzero(above[:, 1:] & ~above[:, :-1]) / (streams * samples * dt)
    return counted / rice_rate(level, band.variance, band.zero_rate), counted


# figures

def bbout_step(trace, width):
    """bbout at the end of chain_step's pulse against its mean over the 50 ns before the carrier."""
    time, bbout = trace[:, 0], trace[:, 1]
    on = trace[:, 2] > 0.5
    if not on.any():
        raise ModelError("the step run has no carrier")
    start = time[np.argmax(on)]
    before = (time > start - 50e-9) & (time <= start)
    if before.sum() < 2 or time[-1] < start + 0.9 * width:
        raise ModelError("the step run does not hold the whole pulse")
    return bbout[-1] - bbout[before].mean()


def step_error(band, trace, width):
    """Model step at bbout at the end of one carrier pulse against the transistors', in dB."""
    transistor = bbout_step(trace, width)
    dt = 1e-9
    envelope = np.ones((1, int(round(width / dt))))
    response, _ = band.run(envelope, STEP_DBM, band.offset, None, dt)
    model = response[0, -1]
    if transistor <= 0 or model <= 0:
        raise ModelError("a step at bbout is not positive")
    return 20 * math.log10(model / transistor), model, transistor


def fall_delay(band, dbm, span=4):
    """DOUT's fall after a lone one at dbm, in bits after the carrier stops, at the nominal offset
    and without noise; span bits when DOUT has not fallen by then."""
    dt = band.period / 1000
    envelope = np.zeros((1, int((span + 1.1) * 1000)))
    envelope[0, 100:1100] = 1
    _, dout = band.run(envelope, dbm, band.offset, None, dt)
    if not dout[0, :1100].any():
        raise ModelError(f"a lone one at {dbm:g} dBm is not sliced")
    low = np.nonzero(~dout[0, 1100:])[0]
    return min(span, low[0] / 1000) if len(low) else float(span)


def step_rise(band, step, span=2):
    """DOUT's first rise after bbout steps up by step, in bits, at the nominal offset and without
    noise; span bits when DOUT has not risen by then."""
    dt = band.period / 1000
    given = np.zeros((1, int(span * 1000) + 100))
    given[0, 100:] = step
    _, dout = band.run_levels(np.zeros_like(given), [None], band.offset, None, dt, given=given)
    high = np.nonzero(dout[0, 0, 100:])[0]
    return high[0] / 1000 if len(high) else float(span)


def block_rise(table, start, period, supply, span=2):
    """DOUT's first rise after start in a block run (time, DOUT, thr), in bits, and how far thr
    had moved by then; span bits and thr's move at the end when DOUT never rises."""
    time, dout, thr = table[:, 0], table[:, 1], table[:, 3]
    if time[-1] < start + 0.9 * span * period:
        raise ModelError("the rise run stops before its span")
    before = thr[np.searchsorted(time, start) - 1]
    after = np.nonzero((time > start) & (dout > supply / 2))[0]
    if len(after) == 0:
        return float(span), float(thr[-1] - before)
    index = after[0]
    return (crossing_time(time, dout, supply / 2, index) - start) / period, float(thr[index] - before)


def printed_supply(header):
    """VDD of the corner from the header that signoff writes (.param vdd=...)."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE)
    if not found:
        raise ModelError(f"{header}: no .param vdd")
    return float(found[-1])


def characterise(workdir, header, netlist):
    """Every block run at this corner, reduced to the model's parameters."""
    corner = {}
    log = run_deck("presel", workdir, header, netlist)
    corner["presel_gain_db"] = preselector(log)

    traces = [detector_trace(workdir, header, netlist, dbm, DETECTOR_GAP, NO_CEILING)[0] for dbm in DETECTOR_DBM]
    found = detector(traces, DETECTOR_LEAD, DETECTOR_PULSE, DETECTOR_GAP)
    corner.update(detector_dbm=np.array(DETECTOR_DBM), detector_steps=found["steps"],
                  detector_rises=found["rises"], detector_fall=found["fall"], detector_peak=found["peak"])

    log = run_deck("chain_idle", workdir, header, netlist)
    corner["bbout_idle"] = {rate: printed(log, f"bbout_idle_rate{rate}") for rate in RATES}
    corner["offset"] = {rate: printed(log, f"thr_idle_rate{rate}") - corner["bbout_idle"][rate] for rate in RATES}
    corner["spectrum"], corner["noise"] = {}, {}
    for rate in RATES:
        table = read_table(workdir / f"noise_rate{rate}.txt", 2)
        corner["spectrum"][rate] = (table[:, 0], table[:, 1])
        corner["noise"][rate] = noise_moments(table)
    kit_file = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    drops = {rate: printed(log, f"roff_drop_rate{rate}") for rate in RATES}
    corner["sigma"] = slicer_offset_sigma(log, netlist, kit_file, drops)

    # Each rate from its own operating point: after an alter from rate 1, the rate-0 point was left to
    # ngspice's transient fallback at ss_cold.
    corner["amplifier"] = {}
    for rate in RATES:
        log = run_deck("amplifier", workdir, header, netlist, {"rate": rate, "rails": rate}, tag=f"_rate{rate}")
        response, slicer = workdir / f"amplifier_rate{rate}.txt", workdir / f"slicer_rate{rate}.txt"
        try:
            (workdir / "amplifier.txt").replace(response)
            (workdir / "slicer.txt").replace(slicer)
        except OSError as err:
            raise ModelError(f"amplifier at rate {rate}: {err.strerror or err}") from None
        corner["amplifier"][rate] = amplifier(read_table(response, 3), read_table(slicer, 3))
        if rate == 1:
            corner["bbout_high"], corner["bbout_low"] = printed(log, "bbout_high"), printed(log, "bbout_low")

    # Drift and leak are taken at rate 0, whose runs of ones are the longest. The averager does not
    # change with the rate.
    log = run_deck("threshold", workdir, header, netlist,
                   {"bbout_idle": corner["bbout_idle"][0], "hold_step": HOLD_STEP,
                    "hold_span": HOLD_BITS * RATES[0], "rate": 0})
    tau = averager(read_table(workdir / "threshold_on.txt", 3))
    corner["tau_average"] = {1: tau, 0: tau}
    # With DOUT high and the leak off, thr moves only by the leakage on its node, a current that
    # barely depends on bbout, so it is taken as a constant drift.
    corner["hold_drift"] = printed(log, "thr_drift")
    corner["leak_slope"] = printed(log, "leak_slope")
    if corner["leak_slope"] <= 0:
        raise ModelError("the leak does not raise thr while DOUT is high")

    thr_idle = corner["bbout_idle"][1] + corner["offset"][1]
    log = run_deck("comparator", workdir, header, netlist, {"thr_idle": thr_idle, "bbout_idle": corner["bbout_idle"][1]})
    found = comparator(log)
    corner.update(trip_up=found["trip_up"], trip_down=found["trip_down"], comparator_rise=found["rise"],
                  comparator_fall=found["fall"])

    log = run_deck("veto", workdir, header, netlist,
                   {"bbout_idle": corner["bbout_idle"][1], "thr_idle": thr_idle, "bbout_high": corner["bbout_high"]})
    corner["veto"] = veto(log, thr_idle)

    trace = overload_trace(workdir, header, netlist, NO_CEILING)[0]
    corner["overload_fall"], corner["overload_recovery"], corner["overload_exit"] = overload(
        trace, corner["amplifier"][1]["gain"], corner["bbout_idle"][1], corner["bbout_high"])

    corner["step_trace"] = step_trace(workdir, header, netlist, NO_CEILING)[0]

    # Block runs at 125 kb/s. The averager races the band filter at the start of a one, so a step of
    # 1.5 times the offset and the upper trip point must still raise DOUT. After the strongest one
    # DOUT must fall, at the nominal offset and with it three sigmas toward the noise.
    step = 1.5 * (corner["offset"][0] + corner["trip_up"])
    run_deck("rise", workdir, header, netlist, {"bbout_idle": corner["bbout_idle"][0], "step": step, "t_on": RISE_STEP_AT})
    bits, thr = block_rise(read_table(workdir / "rise.txt", 4), RISE_STEP_AT, RATES[0], printed_supply(header))
    corner["rise_125k"] = {"step": step, "bits": bits, "thr": thr}
    corner["fall_125k"] = {}
    for shift in (0.0, SIGMAS * corner["sigma"][0]["total"]):
        log = run_deck("fall", workdir, header, netlist,
                       {"bbout_idle": corner["bbout_idle"][0], "bbout_high": corner["bbout_high"],
                        "exit": corner["overload_exit"], "shift": shift}, tag=f"_{shift * 1e3:.1f}mv")
        if printed(log, "fall_end_share") > 0.1:
            raise ModelError(f"DOUT is still high two bits after the strongest one (fall deck, shift {shift * 1e3:.1f} mV)")
        corner["fall_125k"][shift] = printed(log, "fall_bits")
    return corner


def detector_trace(workdir, header, netlist, dbm, gap, ceiling, tag=""):
    """One detector pulse at dbm: time and det_n - det_p, and the run's log."""
    name = f"_{-dbm:g}dbm{tag}"
    log = run_deck("detector", workdir, header, netlist,
                   {"dbm": dbm, "t_on": DETECTOR_LEAD, "width": DETECTOR_PULSE, "gap": gap, "t_max": ceiling},
                   tag=name)
    trace = tagged_table(workdir, "detector", name, 4)
    return (trace[:, 0], trace[:, 1]), log


def step_trace(workdir, header, netlist, ceiling, tag=""):
    """chain_step's time, bbout and envelope, and the run's log."""
    log = run_deck("chain_step", workdir, header, netlist,
                   {"step_dbm": STEP_DBM, "t_on": STEP_LEAD, "width": STEP_WIDTH, "t_max": ceiling}, tag=tag)
    return tagged_table(workdir, "chain_step", tag, 4)[:, [0, 1, 3]], log


def overload_trace(workdir, header, netlist, ceiling, tag=""):
    """chain_overload's time, bbout and det_n - det_p, and the run's log."""
    log = run_deck("chain_overload", workdir, header, netlist,
                   {"dbm": MAX_INPUT_DBM, "t_on": OVERLOAD_LEAD, "width": OVERLOAD_WIDTH, "gap": OVERLOAD_GAP,
                    "t_max": ceiling}, tag=tag)
    return tagged_table(workdir, "chain_overload", tag, 6)[:, [0, 1, 3]], log


def tagged_table(workdir, name, tag, columns):
    """The wrdata table of deck NAME, kept apart as NAME{tag}.txt when a tag tells its run apart."""
    table = workdir / f"{name}{tag}.txt"
    if tag:
        try:
            (workdir / f"{name}.txt").replace(table)
        except OSError as err:
            raise ModelError(f"{name}{tag}: {err.strerror or err}") from None
    return read_table(table, columns)


def difference_pct(value, reference):
    if reference <= 0:
        raise ModelError(f"the reference {reference:g} is not positive")
    return 100 * (value - reference) / reference


def convergence(workdir, header, netlist):
    """The detector steps at CONVERGENCE_DBM, chain_step's bbout step, and chain_overload's held decay
    and rail exit, with the model's transient settings and under FINE_CEILING, with their differences
    in percent, points and CPU seconds. The detector and step references stop at the end of the
    carrier, which is all that the steps need; the overload reference keeps its decay."""
    figures = {}
    pairs = []
    for dbm in CONVERGENCE_DBM:
        name = f"det_step_{-dbm:g}"
        for tag, gap, ceiling in (("", DETECTOR_GAP, NO_CEILING), ("_fine", 0.0, FINE_CEILING)):
            (time, value), log = detector_trace(workdir, header, netlist, dbm, gap, ceiling, tag)
            figures[f"{name}{tag}_mv"] = 1000 * fit_pulse(time, value, DETECTOR_LEAD, DETECTOR_PULSE)[0]
            figures[f"{name}{tag}_points"] = printed(log, "points")
            figures[f"{name}{tag}_cpu_s"] = cpu_seconds[f"detector_{-dbm:g}dbm{tag}"]
        pairs.append(name)
    for tag, ceiling in (("", NO_CEILING), ("_fine", FINE_CEILING)):
        trace, log = step_trace(workdir, header, netlist, ceiling, tag)
        figures[f"bbout_step{tag}_mv"] = 1000 * bbout_step(trace, STEP_WIDTH)
        figures[f"bbout_step{tag}_points"] = printed(log, "points")
        figures[f"bbout_step{tag}_cpu_s"] = cpu_seconds[f"chain_step{tag}"]
    pairs.append("bbout_step")

    # The overload run needs the amplifier's gain and rails and bbout's idle level, which the
    # AC and idle runs give at almost no cost.
    log = run_deck("chain_idle", workdir, header, netlist)
    idle = printed(log, "bbout_idle_rate1")
    log = run_deck("amplifier", workdir, header, netlist, {"rate": 1, "rails": 1}, tag="_rate1")
    gain = amplifier(read_table(workdir / "amplifier.txt", 3), None)["gain"]
    high = printed(log, "bbout_high")
    for tag, ceiling in (("", NO_CEILING), ("_fine", FINE_CEILING)):
        trace, log = overload_trace(workdir, header, netlist, ceiling, tag)
        fall, _, exit_after = overload(trace, gain, idle, high)
        figures[f"overload_fall{tag}_ns"] = 1e9 * fall
        figures[f"rail_exit{tag}_ns"] = 1e9 * exit_after
        figures[f"overload{tag}_points"] = printed(log, "points")
        figures[f"overload{tag}_cpu_s"] = cpu_seconds[f"chain_overload{tag}"]
    units = dict.fromkeys(pairs, "mv")
    units.update(overload_fall="ns", rail_exit="ns")
    pairs += ["overload_fall", "rail_exit"]
    for name in pairs:
        figures[f"{name}_diff_pct"] = difference_pct(figures[f"{name}_{units[name]}"],
                                                     figures[f"{name}_fine_{units[name]}"])
    return figures, unconverged(figures, pairs)


def unconverged(figures, names, limit=CONVERGENCE_PCT):
    """The names whose NAME_diff_pct lies more than limit from zero, either way."""
    return [name for name in names if abs(figures[f"{name}_diff_pct"]) > limit]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--streams", type=int, default=256, help="parallel random streams at each level")
    parser.add_argument("--bits", type=int, default=200, help="bits in each stream")
    parser.add_argument("--convergence", action="store_true",
                        help=f"only the carrier runs, against a {FINE_CEILING * 1e12:g} ps step ceiling")
    args = parser.parse_args(argv)
    try:
        workdir = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as err:
        print(f"prelume_model: the corner is not set ({err})", file=sys.stderr)
        return 1
    try:
        if args.convergence:
            figures, outside = convergence(workdir, header, netlist)
        else:
            figures, outside = evaluate(characterise(workdir, header, netlist), args.streams, args.bits, workdir), []
    except ModelError as err:
        print(f"prelume_model: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    total = os.times()
    print(f"prelume_model: {sum(cpu_seconds.values()):.1f} CPU s in ngspice, "
          f"{total.user + total.system:.1f} CPU s in Python", file=sys.stderr)
    if outside:
        print(f"prelume_model: {', '.join(outside)} differ by more than {CONVERGENCE_PCT:g}% from the "
              f"{FINE_CEILING * 1e12:g} ps runs", file=sys.stderr)
        return 1
    return 0


def evaluate(corner, streams, count, workdir):
    """The model's figures at this corner from its block parameters."""
    sigma = {rate: corner["sigma"][rate]["total"] for rate in RATES}
    figures = {"presel_gain_db": corner["presel_gain_db"],
               "detector_step_42_mv": 1000 * detector_step(corner["detector_dbm"], corner["detector_steps"], -42.0),
               "detector_step_20_mv": 1000 * detector_step(corner["detector_dbm"], corner["detector_steps"], -20.0),
               "detector_peak_mv": 1000 * corner["detector_peak"],
               "detector_tau_ns": 1e9 * between_levels(corner["detector_dbm"], corner["detector_rises"], -42.0),
               "detector_tau_20_ns": 1e9 * between_levels(corner["detector_dbm"], corner["detector_rises"], -20.0),
               "detector_fall_ns": 1e9 * corner["detector_fall"],
               "amp_gain_db": 20 * math.log10(corner["amplifier"][1]["gain"]),
               "amp_band_mhz": corner["amplifier"][1]["f_high"] / 1e6,
               "amp_highpass_hz": corner["amplifier"][1]["f_low"],
               "amp_highpass_125k_hz": corner["amplifier"][0]["f_low"],
               "slicer_band_mhz": corner["amplifier"][1]["f_slicer"] / 1e6,
               "slicer_band_125k_khz": corner["amplifier"][0]["f_slicer"] / 1e3,
               "thr_drift_mv_per_ms": corner["hold_drift"],
               "bbout_high_v": corner["bbout_high"], "bbout_low_v": corner["bbout_low"],
               "offset_mv": 1000 * corner["offset"][1], "offset_125k_mv": 1000 * corner["offset"][0],
               "offset_sigma_mv": 1000 * sigma[1], "offset_sigma_125k_mv": 1000 * sigma[0],
               "comparator_sigma_mv": 1000 * corner["sigma"]["comparator"],
               "averager_sigma_mv": 1000 * corner["sigma"]["averager"],
               "threshold_sigma_mv": 1000 * corner["sigma"][1]["threshold"],
               "threshold_sigma_125k_mv": 1000 * corner["sigma"][0]["threshold"],
               "hysteresis_mv": 1000 * (corner["trip_up"] - corner["trip_down"]),
               "noise_uv": 1e6 * math.sqrt(corner["noise"][1][0]),
               "noise_125k_uv": 1e6 * math.sqrt(corner["noise"][0][0]),
               "averager_us": 1e6 * corner["tau_average"][1], "averager_125k_us": 1e6 * corner["tau_average"][0],
               "veto_offset_mv": 1000 * (corner["veto"]["levels"][-1] - corner["veto"]["peaks"][-1]),
               "veto_trip_mv": 1000 * corner["veto"]["trip"],
               "veto_decay_v_per_us": 1e-6 * corner["veto"]["slope"],
               "veto_floor_v": corner["veto"]["floor"],
               "overload_fall_ns": 1e9 * corner["overload_fall"],
               "overload_recovery_ns": 1e9 * corner["overload_recovery"],
               "comparator_rise_ns": 1e9 * corner["comparator_rise"],
               "comparator_fall_ns": 1e9 * corner["comparator_fall"]}

    for rate, suffix in ((1, ""), (0, "_125k")):
        band = Baseband(corner, rate)

        def error_rates(levels, band=band, rate=rate):
            return bit_error_rates(band, levels, band.offset + SIGMAS * sigma[rate], streams, count, SEED + rate,
                                   band.samples_per_bit)

        found, tried = sensitivity(lambda dbm: error_rates([dbm])[0], rates=error_rates)
        figures[f"sensitivity{suffix}_dbm"] = found
        for name, value in curve_figures(found, tried).items():
            figures[name.replace("ber_", f"ber{suffix}_", 1)] = value
        if found >= MAX_INPUT_DBM:
            print(f"prelume_model: the bit error rate at rate {rate} is {tried[MAX_INPUT_DBM]:.3g} at "
                  f"{MAX_INPUT_DBM:g} dBm, the maximum input level", file=sys.stderr)
        with open(workdir / f"ber_rate{rate}.csv", "w") as out:
            out.write("dbm,ber\n")
            out.writelines(f"{dbm:.3f},{ber:.6g}\n" for dbm, ber in sorted(tried.items()))

        wakes, worst, starts, high = false_wakes(band, band.offset - SIGMAS * sigma[rate])
        figures[f"false_wakes{suffix}_per_10s"] = wakes
        figures[f"worst_address{suffix}"] = worst
        figures[f"slicer_rises{suffix}_per_10s"] = 10 * starts

        lowered = SIGMAS * math.sqrt(band.variance) - band.trip_up
        ratio, _ = check_crossings(band, lowered, np.random.default_rng(SEED + 10 + rate))
        if not 0.8 <= ratio <= 1.25:
            raise ModelError(f"counted noise crossings are {ratio:.2f} times Rice's rate at rate {rate}")
        figures[f"rice_check{suffix}"] = ratio

    figures["sensitivity_125k_lead_db"] = figures["sensitivity_dbm"] - figures["sensitivity_125k_dbm"]
    slow = Baseband(corner, 0)

    # thr's drift through the longest run of ones at 125 kb/s against that rate's offset
    figures["thr_drift_11bits_125k_mv"] = 1000 * corner["hold_drift"] * HOLD_BITS * RATES[0]
    figures["thr_drift_11bits_125k_share"] = abs(corner["hold_drift"]) * HOLD_BITS * RATES[0] / corner["offset"][0]
    falls = corner["fall_125k"]
    figures["fall_125k_bits"] = max(falls.values())
    figures["fall_125k_nominal_bits"] = falls[0.0]
    figures["fall_125k_model_bits"] = fall_delay(slow, MAX_INPUT_DBM)
    rise = corner["rise_125k"]
    figures["rise_125k_step_mv"] = 1000 * rise["step"]
    figures["rise_125k_bits"] = rise["bits"]
    figures["rise_125k_thr_mv"] = 1000 * rise["thr"]
    figures["rise_125k_model_bits"] = step_rise(slow, rise["step"])
    fast = Baseband(corner, 1)
    figures["fall_at_max_input_bits"] = fall_delay(fast, MAX_INPUT_DBM)
    error, model, transistor = step_error(fast, corner["step_trace"], STEP_WIDTH)
    figures["step_model_mv"] = 1000 * model
    figures["step_transistor_mv"] = 1000 * transistor
    figures["step_error_db"] = abs(error)
    return figures


if __name__ == "__main__":
    sys.exit(main())
