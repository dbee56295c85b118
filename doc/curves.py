#!/usr/bin/env python3
"""Curves and tables of the datasheet, from the outputs of one sign-off run (signoff run or signoff sim --out)."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ.setdefault("MPLBACKEND", "Agg")

import matplotlib.pyplot as plt  # noqa: E402

from benches.eye_post import WINDOW  # noqa: E402
from benches.stimulus import AMPLITUDE, BIT_PERIOD, BITS  # noqa: E402
from measure import datasheet, devices  # noqa: E402
from measure.eye import eye_opening  # noqa: E402
from measure.noise import DUMMY, PRINTED, Block, cell_roles, contributions, grouped, label_for, read_printed  # noqa: E402
from measure.prbs import prbs7  # noqa: E402
from measure.wavefile import read_wrdata  # noqa: E402

CONFIG = ROOT / "signoff" / "postamp.toml"
CELL = "postamp_cell"
SIZE = (6.4, 4.0)
DPI = 100
REFERENCE_HZ = 50e6
FLATNESS_SPAN_HZ = (1e6, 300e6)
FLATNESS_LIMIT_DB = 0.5
FLATNESS_SHOWN_HZ = 400e6
FLATNESS_RANGE_DB = (-1.0, 1.0)
STYLES = ("dotted", "solid", "dashdot", "dashed")
CONTRIBUTOR_SHARE = 0.01
CODES = range(7)
FULL_CODE = 6
FLATNESS_CODES = (0, 2, 6)
HD3_CODES = (0, 2, 6)

CELL_ROLES = {
    "xm1": "input followers M1, M2",
    "xm2": "input followers M1, M2",
    "xm3": "FVF feedback M3, M4",
    "xm4": "FVF feedback M3, M4",
    "xm5?": "Ib sources M5, M6",
    "xm6?": "Ib sources M5, M6",
    "xm7": "mirror M7, M8",
    "xm8": "mirror M7, M8",
    "xm11": "mirror cascodes M11, M12",
    "xm12": "mirror cascodes M11, M12",
    "xm9": "loads M9, M10",
    "xm10": "loads M9, M10",
    "xmr?": "reference diode MR1, MR2",
    "xmt?": "CMFB bias MT1 to MT3",
    "xcmfb.*": "CMFB amplifier",
    "xm11?": "steering cascodes",
    "xm12?": "steering cascodes",
    "xg??": "steering gate drivers",
    "xsw?": "ladder switches",
    "xcw?": "Cs switches and holding devices",
    "xch??": "Cs switches and holding devices",
    "xsel?.*": "select inputs",
    "xrs*": "Rs",
    "xrl*": "RL",
    "xrd*": "source resistors RD",
    "xrcm?": "Rcm",
    "xrcr?": "CMFB reference resistors",
}
SERVO_ROLES = {
    "xrg?": "Gm2 gate filters RGI, RGD",
    "xrp?": "sense resistors",
    "xrn?": "sense resistors",
    "*": "other devices",
}


class CurveError(Exception):
    pass


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="output folder of the run, holding spec/")
    parser.add_argument("--folder", type=Path, default=ROOT / "doc", help="where the PNGs and the noise table go")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--curves", default=",".join(CURVES),
                        help="comma-separated subset of " + ", ".join(CURVES) + "; empty for the table alone")
    parser.add_argument("--table", type=Path, help="reStructuredText file whose generated table is replaced")
    options = parser.parse_args(arguments)
    try:
        return make(options)
    except (CurveError, OSError, ValueError, KeyError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1


def make(options):
    chosen = [name for name in options.curves.split(",") if name]
    unknown = [name for name in chosen if name not in CURVES]
    if unknown:
        raise CurveError(f"unknown curves {', '.join(unknown)}; choose from {', '.join(CURVES)}")
    spec = options.out / "spec"
    if not spec.is_dir():
        raise CurveError(f"{spec}: no such folder; give the output folder of a sign-off run")
    config = datasheet.read_config(options.config, ROOT)
    run = Run(options.out, config)
    options.folder.mkdir(parents=True, exist_ok=True)

    for name in chosen:
        written = CURVES[name](run, options.folder)
        for path in written:
            print(f"wrote {path}")

    if options.table:
        values = datasheet.read_values(spec / "values.csv", config)
        lines = datasheet.characteristics(config, values, options.out, ROOT)
        text = datasheet.replaced(options.table.read_text(), datasheet.table(lines), str(options.table))
        options.table.write_text(text)
        print(f"wrote the table in {options.table}")
    return 0


class Run:
    def __init__(self, out, config):
        self.out = Path(out)
        self.config = config
        self.corners = list(config.corners)
        self.typical = datasheet.typical_corner(config)
        self.netlist = f"{datasheet.netlist_kind(out, CELL)} cell"

    def file(self, bench, point, name):
        path = self.out / "spec" / bench / point / name
        if not path.is_file():
            raise CurveError(f"{path}: no such file; the run must include bench {bench} at {point}")
        return path

    def waves(self, bench, point, name):
        return read_wrdata(self.file(bench, point, name))


# Curves

def gain(run, folder):
    return corner_curves(run, folder / "gain.png", "ac", "ac.dat", "gain", "Differential gain (dB)",
                         f"Differential gain from the 100 Ω source ({run.netlist})")


def corner_curves(run, path, bench, name, vector, label, title):
    """One curve a corner of a vector against frequency, from the runs without mismatch."""
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in run.corners:
        waves = run.waves(bench, corner, name)
        axes.semilogx(waves["frequency"], waves[vector], label=corner)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(label)
    axes.set_title(title)
    axes.legend(fontsize="small")
    return [saved(figure, axes, path)]


def flatness(run, folder):
    row = flatness_row(run)
    supplies, temperatures = _listed(row.at["vdd"]), _listed(row.at["temp"])
    corner = row.corners[0] if row.corners else run.typical

    figure, axes = plt.subplots(figsize=SIZE)
    for colour, temperature in enumerate(temperatures):
        for n, supply in enumerate(supplies):
            waves = run.waves("ac", f"{corner}_temp_{temperature:g}_vdd_{supply:g}", "ac.dat")
            frequency, gain_db = waves["frequency"], waves["gain"]
            shown = (frequency >= FLATNESS_SPAN_HZ[0]) & (frequency <= FLATNESS_SHOWN_HZ)
            reference = np.interp(np.log(REFERENCE_HZ), np.log(frequency), gain_db)
            axes.semilogx(frequency[shown], gain_db[shown] - reference, color=f"C{colour}", linestyle=STYLES[n % len(STYLES)],
                          label=f"{supply:g} V, {temperature:g} °C")
    axes.hlines([-FLATNESS_LIMIT_DB, FLATNESS_LIMIT_DB], *FLATNESS_SPAN_HZ, colors="grey", linestyles="dashed",
                label="limit, 1 to 300 MHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain less its 50 MHz value (dB)")
    axes.set_ylim(*FLATNESS_RANGE_DB)
    axes.set_title(f"Gain flatness at {corner} over supply and temperature ({run.netlist})")
    axes.legend(fontsize="small", ncol=2)
    return [saved(figure, axes, folder / "flatness.png")]


def flatness_row(run):
    """The flatness row, whose at-points of vdd and temp the curve and the code table take."""
    row = next((row for row in run.config.rows if row.name == "flatness"), None)
    if row is None or sorted(row.at) != ["temp", "vdd"]:
        raise CurveError("the configuration has no flatness row with at-points of vdd and temp")
    return row


def psrr(run, folder):
    return corner_curves(run, folder / "psrr.png", "psrr", "psrr.dat", "psrr", "Rejection, output-referred (dB)",
                         f"Supply to differential output rejection, no mismatch ({run.netlist})")


def noise(run, folder):
    waves = run.waves("noise", run.typical, "noise.dat")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(waves["frequency"], 1e9 * waves["inoise_spectrum"])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.set_title(f"Input-referred noise, source resistors noiseless, {run.typical} ({run.netlist})")
    path = saved(figure, axes, folder / "noise.png")

    table = contributor_table(run)
    print(table)
    table_path = folder / "noise_contributors.rst"
    table_path.write_text(table)
    return [path, table_path]


def eye(run, folder):
    waves = run.waves("eye", run.typical, "eye.dat")
    time, vod = waves["time"], waves["vod"]
    found = eye_opening(time, vod, prbs7(BITS), BIT_PERIOD, *WINDOW)
    if found.inverted:
        raise CurveError(f"eye: {found.note}")

    # one trace of two bit periods around each sampling instant in the settled window
    centres = found.delay + found.phase + BIT_PERIOD * np.arange(len(prbs7(BITS)))
    centres = centres[(centres - BIT_PERIOD >= WINDOW[0]) & (centres + BIT_PERIOD <= WINDOW[1])]
    offsets = np.linspace(-BIT_PERIOD, BIT_PERIOD, 129)
    traces = np.interp(centres[:, None] + offsets[None, :], time, vod)

    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(1e12 * offsets, 1e3 * traces.T, color="tab:blue", linewidth=0.6, alpha=0.25)
    axes.set_xlabel("Time from the sampling instant (ps)")
    axes.set_ylabel("Differential output (mV)")
    axes.set_title(f"Eye, {1e-9 / BIT_PERIOD:g} Gb/s PRBS7, {1e3 * AMPLITUDE:g} mVppd source, {run.typical}, "
                   f"opening {1e3 * found.opening:.0f} mV ({run.netlist})", fontsize="medium")
    return [saved(figure, axes, folder / "eye.png")]


MODEL_UNITS = {"gain": "V/V", **{f"gain{code}": "V/V" for code in range(6)}, "f_hp": "Hz", "f_0": "Hz", "q": "", "f_z": "Hz", "delay": "s", "k3": "1/V²",
               "rcm": "Ω", "cin": "F", "vocm": "V", "rout": "Ω", "cout": "F"}


def model_cards(run, folder):
    """The fitted model's parameters at each corner, as a table for the datasheet."""
    cards = {}
    for corner in run.corners:
        text = run.file("model", corner, "model.params").read_text().split()
        if text[:3] != [".model", "fitted", "postamp"]:
            raise CurveError(f"{run.file('model', corner, 'model.params')}: not a .model line of the fitted model")
        cards[corner] = dict(word.split("=", 1) for word in text[3:])
    names = list(MODEL_UNITS)
    for corner, card in cards.items():
        if sorted(card) != sorted(names):
            raise CurveError(f"the model card at {corner} has {', '.join(sorted(card))}, not {', '.join(sorted(names))}")
    lines = [f".. list-table:: Fitted model parameters ({run.netlist})", "   :header-rows: 1", "",
             "   * - Parameter", "     - Unit", *(f"     - {corner}" for corner in cards)]
    for name in names:
        lines += [f"   * - {name}", f"     - {MODEL_UNITS[name]}", *(f"     - {float(card[name]):.4g}" for card in cards.values())]
    path = folder / "model_cards.rst"
    path.write_text("\n".join(lines) + "\n")
    return [path]


def hd3(run, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for n, corner in enumerate(run.corners):
        sweep = datasheet.read_hd3_table(run.file("model", corner, "hd3_amplitude.dat"))
        model = np.isfinite(sweep["model_dbc"])
        axes.plot(sweep["vout_mvppd"][model], sweep["model_dbc"][model], color=f"C{n}", label=corner)
        axes.plot(sweep["vout_mvppd"], sweep["transistors_dbc"], "o", color=f"C{n}", markersize=4)
    axes.set_xlabel("Differential output amplitude (mVppd)")
    axes.set_ylabel("HD3 (dBc)")
    axes.set_title(f"HD3 against output amplitude: model (lines), transistors (dots, {run.netlist})", fontsize="medium")
    axes.legend(fontsize="small")
    return [saved(figure, axes, folder / "hd3.png")]


def settling(run, folder):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE, height_ratios=(1, 2))
    for corner in run.corners:
        # The settling row runs under mismatch only, so each corner shows its sample with the
        # largest output excursion.
        samples = sorted((run.out / "spec" / "settling").glob(f"{corner}_sample_*"))
        if not samples:
            raise CurveError(f"{run.out / 'spec' / 'settling'}: no mismatch sample of {corner}")
        found = [(float(np.max(np.abs(waves["vod"]))), sample.name, waves)
                 for sample in samples for waves in [run.waves("settling", sample.name, "settling.dat")]]
        _, name, waves = max(found, key=lambda entry: entry[0])
        if corner == run.typical:
            top.plot(1e6 * waves["time"], waves["vdd"], label=f"vdd ({corner})")
            top.plot(1e6 * waves["time"], waves["en"], label=f"en ({corner})")
        bottom.plot(1e6 * waves["time"], 1e3 * waves["vod"], label=name.replace("_sample_", ", sample "))
    top.set_ylabel("Input (V)")
    top.legend(fontsize="small")
    top.grid(True, alpha=0.3)
    top.set_title(f"Start-up and settling, the sample of largest excursion at each corner ({run.netlist})", fontsize="medium")
    bottom.set_xlabel("Time (µs)")
    bottom.set_ylabel("Differential output (mV)")
    bottom.legend(fontsize="small")
    return [saved(figure, bottom, folder / "settling.png")]


def codes(run, folder):
    """Gain against frequency at every code, and the table of figures at each code."""
    figure, axes = plt.subplots(figsize=SIZE)
    for code in reversed(CODES):
        waves = run.waves("ac", code_point(run.typical, code), "ac.dat")
        axes.semilogx(waves["frequency"], waves["gain"], label=f"code {code}")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (dB)")
    axes.set_title(f"Differential gain at every gain code, {run.typical} ({run.netlist})")
    axes.legend(fontsize="small", ncol=2)
    path = saved(figure, axes, folder / "codes.png")

    table = code_table(run)
    table_path = folder / "gain_codes.rst"
    table_path.write_text(table)
    return [path, table_path]


def code_point(corner, code, **at):
    """Folder name of a run at a gain code; code 6 runs without the code parameter."""
    parts = [corner] if code == FULL_CODE else [corner, f"code_{code}"]
    parts += [f"{name}_{value:g}" for name, value in at.items()]
    return "_".join(parts)


def printed(run, bench, point, name):
    """The last value that a run printed as 'name = number'."""
    log = "run.log" if (run.out / "spec" / bench / point / "run.log").is_file() else "command.log"
    found = [match["value"] for match in map(PRINTED.match, run.file(bench, point, log).read_text().splitlines())
             if match and match["name"] == name]
    if not found:
        raise CurveError(f"{bench}/{point}/{log}: no figure {name}")
    return float(found[-1])


def code_table(run):
    """Gain, step, bandwidth, flatness, HD3 and noise at each code, as a reStructuredText list-table."""
    row = flatness_row(run)
    grid = [dict(temp=temperature, vdd=supply) for temperature in _listed(row.at["temp"]) for supply in _listed(row.at["vdd"])]

    gains = {code: printed(run, "ac", code_point(run.typical, code), "gain_db") for code in CODES}
    lines = [f".. list-table:: Figures at each gain code ({run.netlist}; gain and noise at {run.typical}, "
             "bandwidth and HD3 the worst of the five corners)", "   :header-rows: 1", "",
             "   * - Code", "     - Gain (dB)", "     - Step from the code below (dB)", "     - Bandwidth (MHz)",
             "     - Flatness (dB)", "     - HD3 at 300 mVppd (dBc)", "     - Noise at 10 MHz (nV/√Hz)"]
    for code in reversed(CODES):
        step = f"{gains[code] - gains[code - 1]:.2f}" if code > 0 else "-"
        bandwidth = min(printed(run, "ac", code_point(corner, code), "bw_mhz") for corner in run.corners)
        if code in FLATNESS_CODES:
            flatness = f"{max(printed(run, 'ac', code_point(run.typical, code, **point), 'flatness_db') for point in grid):.3f}"
        else:
            flatness = f"{printed(run, 'ac', code_point(run.typical, code), 'flatness_db'):.3f} (1.8 V, 27 °C only)"
        if code in HD3_CODES:
            hd3 = f"{max(printed(run, 'hd3', code_point(corner, code), 'hd3_dbc') for corner in run.corners):.1f}"
        else:
            hd3 = "not run"
        noise = printed(run, "noise", run.typical, "input_nv" if code == FULL_CODE else f"input_nv_code{code}")
        lines += [f"   * - {code}", f"     - {gains[code]:.2f}", f"     - {step}", f"     - {bandwidth:.0f}",
                  f"     - {flatness}", f"     - {hd3}", f"     - {noise:.1f}"]
    return "\n".join(lines) + "\n"


CURVES = {"gain": gain, "codes": codes, "flatness": flatness, "psrr": psrr, "noise": noise, "eye": eye, "hd3": hd3, "settling": settling,
          "model": model_cards}


def saved(figure, axes, path):
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# Noise contributors

def contributor_table(run):
    """The contributors at 10 MHz as a reStructuredText list-table, the largest first."""
    found = contributions(read_printed(run.file("noise", run.typical, "noise_contributors.txt")))
    netlist = run.file("noise", run.typical, "cells.spice").read_text()
    cell = cell_roles(devices.read_netlist(ROOT / "circuit" / "postamp_cell.spice"), netlist, CELL, CELL_ROLES)
    servo = cell_roles(devices.read_netlist(ROOT / "circuit" / "postamp_servo.spice"), netlist, "postamp_servo", SERVO_ROLES)
    blocks = [Block("xdut.xcell1", "cell 1", cell), Block("xdut.xcell2", "cell 2", cell),
              Block("xdut.xservo", "offset servo", servo), Block("xdut.xbias", "bias reference"),
              Block("xload", "limiting-stage input"), Block("xfe", "front end, noiseless"),
              Block("xsel", "select-line drivers")]
    groups = grouped(found.input_referred(), lambda path: label_for(path, blocks))
    total = np.sqrt(sum(density ** 2 for _, density in groups))

    shown = [(label, density) for label, density in groups
             if (density / total) ** 2 >= CONTRIBUTOR_SHARE and not label.endswith(DUMMY)]
    rest = [density for label, density in groups if density > 0 and (label, density) not in shown]
    rows = list(shown)
    if rest:
        rows.append((f"{len(rest)} other group{'s' if len(rest) > 1 else ''}", float(np.sqrt(sum(density ** 2 for density in rest)))))
    rows.append(("total", total))

    lines = [f".. list-table:: Input-referred noise contributors at {found.frequency / 1e6:g} MHz, "
             f"{run.typical} ({run.netlist})", "   :header-rows: 1", "",
             "   * - Contributor", "     - Noise (nV/√Hz)", "     - Share of the noise power (%)"]
    for label, density in rows:
        lines += [f"   * - {label}", f"     - {1e9 * density:.2f}", f"     - {100 * (density / total) ** 2:.1f}"]
    return "\n".join(lines) + "\n"


def _listed(value):
    return [float(item) for item in (value if isinstance(value, list) else [value])]


if __name__ == "__main__":
    sys.exit(main())
