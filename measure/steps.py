"""Gain steps of the programmable gain: the step furthest from 3 dB and the gain furthest from 3 x code."""

import math

CODES = range(7)
STEP_DB = 3.0


def checked_gains(gains):
    """{code: gain in dB} for codes 0 to 6, every value a finite number."""
    missing = [code for code in CODES if code not in gains]
    if missing:
        raise ValueError(f"no gain for code {', '.join(map(str, missing))}")
    checked = {}
    for code in CODES:
        try:
            value = float(gains[code])
        except (TypeError, ValueError):
            raise ValueError(f"gain of code {code} is not a number: {gains[code]!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"gain of code {code} is {value}")
        checked[code] = value
    return checked


def worst_step(gains):
    """(step in dB, upper code) of the step between neighbouring codes that lies furthest from 3 dB."""
    gains = checked_gains(gains)
    steps = [(gains[code] - gains[code - 1], code) for code in CODES if code > 0]
    return max(steps, key=lambda step: abs(step[0] - STEP_DB))


def worst_code_error(gains):
    """(gain less 3 x code in dB, code) of the code whose gain lies furthest from 3 x code dB."""
    gains = checked_gains(gains)
    errors = [(gains[code] - STEP_DB * code, code) for code in CODES]
    return max(errors, key=lambda error: abs(error[0]))


def read_gains(text):
    """{code: gain} from lines "gain_code<N> = <value>" of a bench log."""
    gains = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("gain_code"):
            continue
        try:
            code = int(name[len("gain_code"):])
        except ValueError:
            raise ValueError(f"garbled line: {line.strip()}") from None
        if code in gains:
            raise ValueError(f"two gains for code {code}")
        gains[code] = value.strip()
    return gains
