#!/usr/bin/env python3
"""Print the datasheet's table of figures by corner from the spec folder of a sign-off run."""

import argparse
import csv
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ff_hot")
EXTRACTED = "extracted core"
CHAIN = "extracted core, schematic baseband"
MODEL = "model (noise from .noise)"
BLOCKS = "schematic blocks, run by the model"


class Run:
    def __init__(self, spec):
        self.spec = Path(spec)
        self.values = {}
        with open(self.spec / "values.csv") as table:
            for row in csv.DictReader(table):
                self.values[row["row"], row["where"]] = float(row["value"])

    def row(self, name, where):
        return self.values.get((name, where))

    def worst(self, name, corner):
        """Largest value of a row over the mismatch samples at one corner."""
        found = [value for (row, where), value in self.values.items()
                 if row == name and where.startswith(corner + " sample ")]
        return max(found) if found else None

    def printed(self, bench, corner, name):
        log = self.spec / bench / corner / ("command.log" if bench == "model" else "run.log")
        if not log.exists():
            return None
        found = re.findall(rf"^{re.escape(name)} = (\S+)", log.read_text(), re.MULTILINE)
        return float(found[-1]) if found else None


def cell(value, style):
    if value is None or (isinstance(value, tuple) and None in value):
        return ""
    # a rate that underflows double precision is printed as its bound
    if style == "{:.1e}" and value == 0:
        return "under 1e-300"
    return style.format(*value) if isinstance(value, tuple) else style.format(value)


def table(run):
    rows = [
        ("Preselector gain to detector base (dB)", lambda c: run.row("presel_gain", c), "{:.1f}", "at least 6", EXTRACTED),
        ("Rejection at 900 MHz / 1.8 GHz (dB)",
         lambda c: (run.row("presel_rej_900m", c), run.row("presel_rej_1g8", c)), "{:.1f} / {:.1f}",
         "at least 30 / 15", EXTRACTED),
        ("Preselector -3 dB band (% of 2.44 GHz)", lambda c: run.row("presel_band", c), "{:.1f}", "at least 18",
         EXTRACTED),
        ("Gain at 2.44 GHz below the passband peak (dB)", lambda c: run.row("presel_carrier_flat", c), "{:.2f}",
         "at most 1", EXTRACTED),
        ("Passband centre error (%)", lambda c: run.row("presel_centre", c), "{:.2f}", "at most 4 (stretch)", EXTRACTED),
        ("Detector noise det_p - det_n at 1 MHz (nV/sqrt(Hz))", lambda c: run.printed("presel", c, "det_noise_nv"),
         "{:.1f}", "", EXTRACTED),
        ("Step at bbout in the -40 dBm burst (mV)", lambda c: run.printed("burst", c, "bbout_step_mv"), "{:.0f}", "",
         CHAIN),
        ("Threshold above bbout, RATE = 1 / 0 (mV)",
         lambda c: (run.printed("psrr", c, "thr_offset_mv"), run.row("thr_offset_rate0", c)), "{:.1f} / {:.1f}",
         "RATE = 0 at least 16", CHAIN),
        ("Bit errors, 6 us burst at -40 dBm", lambda c: run.row("burst_corners", c), "{:.0f}", "0", CHAIN),
        ("Bit errors, 101 at -20 dBm then 100 at -40 dBm", lambda c: run.row("overload", c), "{:.0f}", "0", CHAIN),
        ("Slicer toggles over a RATE change each way", lambda c: run.row("rate_switch", c), "{:.0f}", "0", CHAIN),
        ("Slicer toggles under 20 mV, 5 MHz supply ripple", lambda c: run.row("ripple_toggles", c), "{:.0f}", "0",
         CHAIN),
        ("Supply rejection at 1 MHz / 5 MHz (dB)", lambda c: (run.row("psr_1meg", c), run.row("psr_5meg", c)),
         "{:.1f} / {:.1f}", "at most -20", CHAIN),
        ("Phase margin, RATE = 0 / 1 (deg)",
         lambda c: (run.row("amp_phase_margin", c + " rate=0"), run.row("amp_phase_margin", c + " rate=1")),
         "{:.1f} / {:.1f}", "at least 60", CHAIN),
        ("Gain margin, RATE = 0 / 1 (dB)",
         lambda c: (run.row("amp_gain_margin", c + " rate=0"), run.row("amp_gain_margin", c + " rate=1")),
         "{:.1f} / {:.1f}", "at least 10", CHAIN),
        ("Start-up settling after a 10 us ramp (us)", lambda c: run.row("startup", c), "{:.1f}", "at most 1000",
         CHAIN),
        ("Charge left on Cf 60 us after a 10 us ramp, nominal / worst sample (mV at bbout)",
         lambda c: (run.row("startup_rest", c), run.worst("startup_rest_mismatch", c)), "{:.2f} / {:.2f}",
         "at most 10", CHAIN),
        ("Analog power at 1.2 V, 27 C, 1 Mb/s (uW)", lambda c: run.row("analog_power", c), "{:.1f}",
         "at most 100", CHAIN),
        ("Analog power at 1.2 V, 27 C, 125 kb/s (uW)", lambda c: run.row("power_125k", c + " rate=0"), "{:.1f}",
         "", CHAIN),
        ("Sensitivity, 1 Mb/s (dBm)", lambda c: run.row("sensitivity", c), "{:.2f}",
         "at most -42 (-43.5 with margin)", MODEL),
        ("Sensitivity, 125 kb/s (dBm)", lambda c: run.row("sensitivity_125k", c), "{:.2f}",
         "at most -47 (stretch)", MODEL),
        ("False wakes in 10 s, 1 Mb/s", lambda c: run.row("false_wake", c), "{:.1e}", "at most 1", MODEL),
        ("False wakes in 10 s, 125 kb/s", lambda c: run.row("false_wake_125k", c), "{:.1e}", "at most 1", MODEL),
        ("Model step against the transistors at -40 dBm (dB)", lambda c: run.row("model_step", c), "{:.2f}",
         "at most 1.5", MODEL),
        ("Noise at the slicer input, RATE = 1 / 0 (mV rms)",
         lambda c: tuple(None if v is None else v / 1000 for v in (run.printed("model", c, "noise_uv"),
                                                                   run.printed("model", c, "noise_125k_uv"))),
         "{:.2f} / {:.2f}", "", MODEL),
        ("Slicer offset sigma, RATE = 1 / 0 (mV)",
         lambda c: (run.printed("model", c, "offset_sigma_mv"), run.printed("model", c, "offset_sigma_125k_mv")),
         "{:.2f} / {:.2f}", "", MODEL),
        ("Drift of thr over eleven ones at 125 kb/s (share of the offset)", lambda c: run.row("thr_drift_125k", c),
         "{:.3f}", "at most 0.25", BLOCKS),
        ("DOUT rise after a step of 1.5 x (offset + trip), 125 kb/s (bit)", lambda c: run.row("rise_125k", c),
         "{:.2f}", "at most 0.5", BLOCKS),
        ("DOUT fall after the strongest one, 125 kb/s (bit)", lambda c: run.row("fall_125k", c), "{:.3f}",
         "at most 0.6", BLOCKS),
        ("Amplifier high-pass, RATE = 1 / 0 (Hz)",
         lambda c: (run.row("highpass", c), run.row("highpass_125k", c)), "{:.0f} / {:.0f}", "at most 1000", MODEL),
        ("Slicer band, RATE = 1 (MHz) / 0 (kHz)",
         lambda c: (run.printed("model", c, "slicer_band_mhz"), run.printed("model", c, "slicer_band_125k_khz")),
         "{:.2f} / {:.0f}", "", MODEL),
        ("Sensitivity at 125 kb/s ahead of 1 Mb/s (dB)", lambda c: run.row("sensitivity_125k_lead", c), "{:.2f}",
         "at least 1.5 (stretch)", MODEL),
    ]
    lines = ["| Figure | tt | ss_cold | ff_hot | Limit | From |", "|---|---|---|---|---|---|"]
    for label, value, style, limit, source in rows:
        cells = [cell(value(corner), style) for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {limit} | {source} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run of signoff/prelume.toml")
    args = parser.parse_args(argv)
    try:
        print(table(Run(args.spec)))
    except (OSError, KeyError, ValueError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
