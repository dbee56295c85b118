"""PRBS data and NRZ stimulus files for ngspice."""

from pathlib import Path

import numpy as np

PRBS7_SEED = 0x7F
PRBS15_SEED = 0x7FFF


def prbs7(count, state=PRBS7_SEED):
    """The first count bits (0 or 1) of the x^7 + x^6 + 1 sequence, b[n] = b[n-6] xor b[n-7]."""
    return _shift_register(7, count, state)


def prbs15(count, state=PRBS15_SEED):
    """The first count bits (0 or 1) of the x^15 + x^14 + 1 sequence, b[n] = b[n-14] xor b[n-15]."""
    return _shift_register(15, count, state)


def _shift_register(order, count, state):
    """Bits of the maximal-length sequence x^order + x^(order-1) + 1 from a non-zero state."""
    if not 0 < state < 1 << order:
        raise ValueError(f"PRBS{order} state must be 1 to {(1 << order) - 1}, not {state}")
    if count < 1:
        raise ValueError("at least one bit")
    mask = (1 << order) - 1
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        new = ((state >> (order - 1)) ^ (state >> (order - 2))) & 1
        state = ((state << 1) | new) & mask
        bits[n] = new
    return bits


def nrz_points(bits, bit_period, amplitude, edge_time=100e-12, delay=0.0):
    """Corner points (time, value) of a differential NRZ waveform.

    The levels are +-amplitude/2, so amplitude is peak-to-peak differential.
    Each edge is a straight ramp centred on the bit boundary whose 10-90 %
    time is edge_time, so the full ramp lasts edge_time / 0.8. Bit k starts
    at delay + k * bit_period, and the first level holds from time zero.
    """
    bits = _checked_bits(bits)
    if bit_period <= 0 or amplitude <= 0 or edge_time <= 0 or delay < 0:
        raise ValueError("bit period, amplitude and edge time must be positive, delay not negative")
    ramp = edge_time / 0.8
    if ramp >= bit_period:
        raise ValueError(f"a {edge_time:g} s edge does not fit in a {bit_period:g} s bit")

    levels = np.where(bits == 1, amplitude / 2, -amplitude / 2)
    times, values = [0.0], [levels[0]]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            boundary = delay + k * bit_period
            times += [boundary - ramp / 2, boundary + ramp / 2]
            values += [levels[k - 1], levels[k]]
    times.append(delay + len(bits) * bit_period)
    values.append(levels[-1])
    return np.array(times), np.array(values)


def write_nrz_pwl(path, bits, bit_period, amplitude, edge_time=100e-12, delay=0.0):
    """Write the NRZ waveform of bits as two columns (time, volts) and return the path.

    ngspice 45 has no PWL file option on V sources, so the file is read by the
    XSPICE filesource model (see filesource_card). filesource parses plain
    numbers only (1e-9, never 1n), which is what this writer emits.
    """
    times, values = nrz_points(bits, bit_period, amplitude, edge_time, delay)
    path = Path(path)
    path.write_text("".join(f"{time:.12e} {value:.9e}\n" for time, value in zip(times, values)))
    return path


def write_prbs7_pwl(path, bit_period, amplitude, count, edge_time=100e-12, delay=0.0, state=PRBS7_SEED):
    """Write count bits of PRBS7 as an NRZ file; return the bits, which the eye needs."""
    bits = prbs7(count, state)
    write_nrz_pwl(path, bits, bit_period, amplitude, edge_time, delay)
    return bits


def filesource_card(instance, plus, minus, path, model=None):
    """SPICE lines for a differential source that plays a file from write_nrz_pwl between plus and minus."""
    model = model or f"{instance}_wave"
    return (f"{instance} %vd([{plus} {minus}]) {model}\n"
            f".model {model} filesource (file=\"{Path(path).resolve()}\" amploffset=[0] amplscale=[1]\n"
            f"+ timeoffset=0 timescale=1 timerelative=false amplstep=false)\n")


def _checked_bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ValueError("bits must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.astype(np.int8)
