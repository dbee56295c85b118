#!/usr/bin/env python3
"""The model bench: fit the Verilog-A model to the transistors at one corner, then run it in the same lane."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# One BLAS thread, because ngspice and the fit share a small core budget.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from measure import model_fit, probe, spice  # noqa: E402
from measure.harmonics import sine_harmonics  # noqa: E402
from measure.wavefile import read_wrdata  # noqa: E402

TOP_PATH = ROOT / "circuit" / "postamp.spice"
TRANSISTORS = ROOT / "benches" / "model_transistors.sp"
LANE = ROOT / "benches" / "lane.spice"

TONE = 100e6
SETTLED = (20e-9, 120e-9)
SWING = 0.3
# output swings of the model's own HD3 curve, in Vppd
SWEEP = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6)
OUTPUT_BAND = (10e6, 300e6)
FIT_BAND = (1e6, 1e9)
INPUT_BAND = (1e3, 10e6)
VOCM = re.compile(r"(?m)^\s*fit_vocm\s*=\s*(\S+)")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", type=float, nargs="+", default=SWEEP, help="output swings of the HD3 curve, Vppd")
    options = parser.parse_args(arguments)
    try:
        return run(options.sweep)
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


def run(sweep):
    folder = Path(spice.environment("SIGNOFF_DIR")).resolve()
    header = Path(spice.environment("SIGNOFF_HEADER")).resolve()
    netlist_path = Path(spice.environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # transistors
    netlist = netlist_path.read_text()
    title, *body = TRANSISTORS.read_text().splitlines()
    body = spice.anchored_includes("\n".join(body), [TRANSISTORS.parent], leave_out=[TOP_PATH])
    body = spice.with_code(body, spice.gain_code())
    top = probe.undefined_subckts(TOP_PATH.read_text(), netlist)
    deck = folder / "model_transistors.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist_path}"', top + body, ""]))
    for name in ("model_ac.dat", "model_zout.dat", "model_tran.dat"):
        (folder / name).unlink(missing_ok=True)
    log = spice.run_ngspice(deck)

    # fit
    found = VOCM.findall(log)
    if len(found) != 1:
        raise ValueError(f"{deck.name}: expected one fit_vocm line, found {len(found)}")
    parameters, transistors = fitted(folder, float(found[0]))
    card = model_fit.model_card("fitted", parameters)
    (folder / "model.params").write_text(card + "\n")

    # model in the same source and load
    model = behaviour(folder, header, card, [SWING, *sweep])
    error = 20 * np.log10(model["gain100"] / transistors["gain100"])
    print(f"gain_error_db = {error:.4f}")
    print(f"gain_db = {20 * np.log10(model['gain50']):.3f}")
    print(f"hd3_dbc = {model['hd3'][0][1]:.2f}")
    print(f"transistors: {20 * np.log10(transistors['gain100']):.3f} dB at 100 MHz, HD3 {transistors['hd3']:.2f} dBc "
          f"at {1e3 * transistors['vpp']:.1f} mVppd; fit residual {transistors['residual']:.4f} dB rms")
    print(f"model: {card}")

    # the model's HD3 curve with the transistors' point, on the model's row within 10 mV or a row of its own
    rows = [[vpp, hd3, float("nan")] for vpp, hd3 in model["hd3"][1:]]
    near = [row for row in rows if abs(row[0] - transistors["vpp"]) < 0.01]
    if near:
        near[0][2] = transistors["hd3"]
    else:
        rows.append([transistors["vpp"], float("nan"), transistors["hd3"]])
    lines = ["vout_mvppd model_dbc transistors_dbc"] + [f"{1e3 * vpp:.1f} {hd3:.2f} {here:.2f}" for vpp, hd3, here in sorted(rows)]
    (folder / "hd3_amplitude.dat").write_text("\n".join(lines) + "\n")
    return 0


def fitted(folder, vocm):
    """(model parameters, transistor figures) from the transistor run's files."""
    ac = read_wrdata(folder / "model_ac.dat")
    frequency = ac["frequency"].real
    response = ac["vod"] / ac["vpin"]
    load = ac["iload"] / (ac["vod"] / 2)
    rcm, cin = model_fit.shunt_rc(frequency, ac["iin"] / (ac["vpin"] / 2), INPUT_BAND)

    # output admittance: the test current less what the load takes, over the side's voltage
    zout = read_wrdata(folder / "model_zout.dat")
    side = zout["vod"] / 2
    rout, cout = model_fit.shunt_rc(zout["frequency"].real, (1 - zout["iload"]) / side, OUTPUT_BAND)

    # the stage ahead of rout and cout, with the load as measured
    core = response / model_fit.output_stage(frequency, rout, cout, load)
    fit = model_fit.fit_response(frequency, core, FIT_BAND)

    tran = read_wrdata(folder / "model_tran.dat")
    tone = sine_harmonics(tran["time"], tran["vod"], TONE, *SETTLED)
    stage = model_fit.output_stage([TONE, 3 * TONE], rout, cout, complex_at([TONE, 3 * TONE], frequency, load))
    k3 = model_fit.third_order(tone.hd3_dbc, tone.vpp, stage[0], stage[1])

    gain100 = abs(complex_at(TONE, frequency, ac["vod"]))
    parameters = dict(gain=fit.gain, f_hp=fit.f_hp, f_0=fit.f_0, q=fit.q, f_z=fit.f_z, delay=fit.delay, k3=k3,
                      rcm=rcm, cin=cin, vocm=vocm, rout=rout, cout=cout)
    transistors = dict(gain100=gain100, hd3=tone.hd3_dbc, vpp=tone.vpp, residual=fit.rms_error_db)
    return parameters, transistors


def complex_at(points, frequency, values):
    """A complex vector interpolated at points, real and imaginary parts apart."""
    return np.interp(points, frequency, values.real) + 1j * np.interp(points, frequency, values.imag)


def behaviour(folder, header, card, swings):
    """The fitted model in the lane: gain at 50 and 100 MHz, and [(Vppd, HD3 dBc)] at each swing."""
    lines = ["postamp model: the fitted model in the lane's source and load",
             f'.include "{header}"', f'.include "{LANE}"', card,
             "VSIG vid 0 dc 0 ac 1 sin(0 0.02 100e6)",
             "XFE vid inp inn frontend",
             "NDUT inp inn outp outn fitted",
             "VDDL vddl 0 {vdd}",
             "XLOAD outp outn vddl limiter",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "ac dec 20 1e6 10e9",
             "let vod = v(outp) - v(outn)",
             "wrdata model_own_ac.dat vod",
             "let gain = abs(vod)",
             "meas ac g100 find gain at=100e6"]
    for number, swing in enumerate(swings):
        lines += ["setplot ac1",
                  f"let amplitude = {swing / 2} / g100",
                  "alter @vsig[sin] = [ 0 $&amplitude 100e6 ]",
                  "tran 5p 120n 0 5p",
                  "let vod = v(outp) - v(outn)",
                  f"wrdata model_own_tran{number}.dat vod"]
    lines += [".endc", ".end", ""]
    deck = folder / "model_behaviour.sp"
    deck.write_text("\n".join(lines))
    outputs = [folder / "model_own_ac.dat", *(folder / f"model_own_tran{number}.dat" for number in range(len(swings)))]
    for output in outputs:
        output.unlink(missing_ok=True)
    spice.run_ngspice(deck)

    ac = read_wrdata(outputs[0])
    frequency = ac["frequency"].real
    gains = abs(complex_at([50e6, TONE], frequency, ac["vod"]))
    hd3 = []
    for output in outputs[1:]:
        tran = read_wrdata(output)
        tone = sine_harmonics(tran["time"], tran["vod"], TONE, *SETTLED)
        hd3.append((tone.vpp, tone.hd3_dbc))
    return dict(gain50=gains[0], gain100=gains[1], hd3=hd3)


if __name__ == "__main__":
    sys.exit(main())
