"""Loop gain by double injection, and its phase margin."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from .wavefile import read_wrdata

SWEEP = "dec 20 1k 20g"
MODES = {"dm": (1, -1), "cm": (1, 1)}

# Tian's double injection at a broken net. The probe sits between the net as
# driven (old) and the gates moved off it (new):
#   Vloop old new ac vinj     (V(old) - V(new) = vinj)
#   Iloop 0 new ac iinj       (iinj flows into new)
# Run 1 sets vinj = 1, iinj = 0 and reads v1 = V(new).
# Run 2 sets vinj = 0, iinj = 1 and reads i2 = I(Vloop), positive from old to
# new through the source, as ngspice reports a V source's branch current.
# Then
#   1 / (1 + T) = 1 + i2 - v1,   T = (v1 - i2) / (1 + i2 - v1),
# which is Middlebrook's 1/(1+T) = 1/(1+Tv) + 1/(1+Ti) with Tv = -(1 + v1)/v1
# and Ti = -i2/(1 + i2). T is the return ratio with negative feedback counted
# in, so T is positive real at low frequency for negative feedback and the
# loop oscillates where T = -1.


def tian_loop_gain(v_new_voltage_run, i_probe_current_run):
    """T from V(new) of the voltage run and I(Vloop) of the current run, both for unit injection."""
    v1 = np.asarray(v_new_voltage_run, dtype=complex)
    i2 = np.asarray(i_probe_current_run, dtype=complex)
    if v1.shape != i2.shape or v1.ndim != 1 or len(v1) == 0:
        raise ValueError("the two runs must give vectors of the same length")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(i2))):
        raise ValueError("loop probe data holds NaN or infinity")
    return (v1 - i2) / (1 + i2 - v1)


def mode_loop_gain(v_plus, v_minus, i_plus, i_minus, mode):
    """T of a differential pair of breaks, from runs that injected +1 on both sides (cm) or +1 and -1 (dm).

    Each side's quantity is taken per unit of injection: the half difference
    for dm and the half sum for cm. In a symmetric circuit that is exactly the
    half circuit's value in that mode.
    """
    signs = MODES.get(mode)
    if signs is None:
        raise ValueError(f"mode is dm or cm, not {mode!r}")
    return tian_loop_gain(_projected([v_plus, v_minus], signs), _projected([i_plus, i_minus], signs))


@dataclasses.dataclass(frozen=True)
class Break:
    """A net probed by measure.probe, as ngspice names it in the deck, e.g. net xp in instance path xdut.xcell1."""

    net: str
    path: str

    @property
    def tag(self):
        return re.sub(r"\W", "_", self.net)

    @property
    def node(self):
        return f"v({self._inside}{self.net}_loop)".lower()

    @property
    def current(self):
        source = f"v.{self.path}.vloop_{self.tag}" if self.path else f"vloop_{self.tag}"
        return f"i({source})".lower()

    @property
    def _inside(self):
        return f"{self.path}." if self.path else ""


def control_lines(breaks, modes, stem, sweep=SWEEP):
    """ngspice control lines for a voltage and a current run of each mode, written to STEM_MODE_v/i.txt.

    modes maps a mode name to one injection sign per break, e.g. {"dm": (1, -1)}.
    """
    lines = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    vectors = " ".join(f"{each.node} {each.current}" for each in breaks)
    for mode, signs in modes.items():
        if len(signs) != len(breaks):
            raise ValueError(f"mode {mode} gives {len(signs)} signs for {len(breaks)} breaks")
        for run in ("v", "i"):
            for each, sign in zip(breaks, signs):
                lines += [f"alterparam vinj_{each.tag}={sign if run == 'v' else 0}",
                          f"alterparam iinj_{each.tag}={sign if run == 'i' else 0}"]
            lines += ["reset", f"ac {sweep}", f"wrdata {stem}_{mode}_{run}.txt {vectors}"]
    return lines


def output_files(folder, modes, stem):
    """{mode: (voltage run file, current run file)} that control_lines names."""
    return {mode: tuple(Path(folder) / f"{stem}_{mode}_{run}.txt" for run in ("v", "i")) for mode in modes}


def read_loop_gains(folder, breaks, modes, stem):
    """{mode: (frequency, T)} from the files that control_lines had ngspice write in folder."""
    gains = {}
    for mode, (voltage_file, current_file) in output_files(folder, modes, stem).items():
        voltage_run, current_run = read_wrdata(voltage_file), read_wrdata(current_file)
        frequency = voltage_run["frequency"].real
        if len(current_run["frequency"]) != len(frequency) or np.any(current_run["frequency"].real != frequency):
            raise ValueError(f"the {mode} runs of {stem} swept different frequencies")
        v1 = _projected([voltage_run[each.node] for each in breaks], modes[mode])
        i2 = _projected([current_run[each.current] for each in breaks], modes[mode])
        gains[mode] = (frequency, tian_loop_gain(v1, i2))
    return gains


def _projected(values, signs):
    """Per unit of injection in the mode given by signs: sum of sign * value over sum of sign squared."""
    values = [np.asarray(value, dtype=complex) for value in values]
    return sum(sign * value for sign, value in zip(signs, values)) / sum(sign * sign for sign in signs)


@dataclasses.dataclass(frozen=True)
class Margin:
    """pm_deg and ugf_hz belong to the worst unity crossing; crossings lists every (ugf_hz, pm_deg)."""

    pm_deg: float
    ugf_hz: float
    crossings: tuple


def phase_margin(frequency, loop_gain):
    """Phase margin of T(f), 180 deg + phase of T where |T| = 1.

    The phase is unwrapped from the lowest frequency, which must show
    |T| > 1 and a positive real part (negative feedback). Magnitude and
    phase are interpolated linearly in log frequency. Where |T| crosses
    unity more than once, the least margin is reported.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or loop_gain.shape != frequency.shape or len(frequency) < 2:
        raise ValueError("frequency and loop gain must be 1-D vectors of equal length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] < 1:
        raise ValueError(f"|T| is {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, below unity at the lowest frequency")
    if loop_gain[0].real <= 0:
        raise ValueError(f"T is {loop_gain[0]:.3g} at {frequency[0]:.3g} Hz: positive feedback, a reversed probe, or two poles below the sweep")

    level = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    where = np.flatnonzero((level[:-1] >= 0) != (level[1:] >= 0))
    if len(where) == 0:
        raise ValueError(f"|T| never crosses unity up to {frequency[-1]:.3g} Hz")

    crossings = []
    for k in where:
        share = level[k] / (level[k] - level[k + 1])
        ugf = 10 ** (math.log10(frequency[k]) + share * math.log10(frequency[k + 1] / frequency[k]))
        crossings.append((float(ugf), float(180 + phase[k] + share * (phase[k + 1] - phase[k]))))
    # A margin over 180 deg means T leads where it falls through unity, which only a loop gain
    # with a right-half-plane pole does, and then no margin tells its stability.
    for ugf, pm in crossings:
        if pm > 180:
            raise ValueError(f"T leads by {pm - 180:.1f} deg at its unity crossing {ugf:.3g} Hz: "
                             "a right-half-plane pole in T, so a phase margin does not apply")
    ugf, pm = min(crossings, key=lambda crossing: crossing[1])
    return Margin(pm_deg=pm, ugf_hz=ugf, crossings=tuple(crossings))


def least_phase_margin(margins):
    """(least phase margin, its name) over {name: Margin or degrees}."""
    if not margins:
        raise ValueError("no loops")
    values = {name: getattr(margin, "pm_deg", margin) for name, margin in margins.items()}
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"loop {name} has no phase margin ({value!r})")
    name = min(values, key=values.get)
    return float(values[name]), name
