#!/usr/bin/env python3
"""Phase margins of the FVF and CMFB loops of both post-amplifier cells, or of the offset servo, by Tian's double injection."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# One BLAS thread, because ngspice runs beside this script on a shared core budget.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from measure import loop, probe, spice  # noqa: E402

TOP = "postamp"


@dataclasses.dataclass(frozen=True)
class Loop:
    cell: str
    nets: tuple
    modes: dict
    sweep: str = loop.SWEEP
    inputs: dict = dataclasses.field(default_factory=dict)


# The offset servo closes a slow loop through cell 2's follower below about 100 kHz, which
# would swamp the FVF's own loop gain, so the cell loops are swept from 1 MHz.
# The CMFB loop is broken at the gate of its sense device (the amplifier's sense input in the
# schematic), because the Miller capacitor and the amplifier's reference side straddle any
# break at vcmfb. The servo is broken at the gates of its sense pair, which every path of its
# loop passes.
# It has no common-mode loop, and its sweep starts low enough to see its DC gain.
CELL_SWEEP = "dec 20 1meg 20g"
LOOPS = {
    "fvf": Loop("postamp_cell", ("xp", "xn"), loop.MODES, CELL_SWEEP),
    "cmfb": Loop("postamp_cell", ("cmo",), {"loop": (1,)}, CELL_SWEEP, {"postamp_cmfb": ("sense",)}),
    "servo": Loop("postamp_servo", ("gp", "gn"), {"dm": (1, -1)}, "dec 20 10 1g"),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loop", choices=sorted(LOOPS))
    parser.add_argument("--top", default=ROOT / "circuit" / "postamp.spice", type=Path)
    parser.add_argument("--harness", default=ROOT / "benches" / "loop_harness.spice", type=Path)
    options = parser.parse_args(arguments)
    try:
        margins, failures = run(options.loop, options.top, options.harness)
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        return 1

    for name, margin in margins.items():
        print(f"pm_{name}_deg = {margin.pm_deg:.3f}")
        print(f"ugf_{name}_mhz = {margin.ugf_hz / 1e6:.6g}")
    if failures:
        for failure in failures:
            print(f"loop bench: {failure}", file=sys.stderr)
        return 1
    least, where = loop.least_phase_margin(margins)
    print(f"pm_deg = {least:.3f}")
    print(f"least phase margin in {where}")
    return 0


def run(name, top_path, harness_path):
    """Probe, simulate and measure every position; return ({loop name: Margin}, [failures])."""
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = Path(spice.environment("SIGNOFF_HEADER")).resolve()
    netlist_path = Path(spice.environment("SIGNOFF_NETLIST")).resolve()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    code = spice.gain_code()
    chosen = LOOPS[name]
    cell, nets, modes = chosen.cell, chosen.nets, chosen.modes
    folder.mkdir(parents=True, exist_ok=True)

    # probed cell
    netlist = netlist_path.read_text()
    probed = probe.probe_subckt(netlist, cell, f"{cell}_probed", nets, inputs=chosen.inputs)
    probed_path = folder.resolve() / f"{name}_{cell}_probed.spice"
    probed_path.write_text(probed.text)
    for net, count in probed.moved.items():
        print(f"gates_moved_{net} = {count}")

    # top level and surroundings
    top_text = top_path.read_text()
    positions = probe.instances(top_text, TOP, cell)
    if not positions:
        raise ValueError(f"{top_path}: {TOP} has no instance of {cell}")
    helpers = probe.undefined_subckts(top_text, netlist, leave_out=[TOP])
    dut, harness = _harness(harness_path)
    harness = spice.anchored_includes(harness, [harness_path.resolve().parent, Path.cwd(), ROOT])

    margins, failures = {}, []
    for number, instance in enumerate(positions, start=1):
        label = re.sub(r"^x", "", instance.lower())
        stem = f"{name}_{label}"
        top_name = f"{TOP}_probe{number}"
        copy = probe.renamed_copy(top_text, TOP, top_name, {instance: f"{cell}_probed"})
        breaks = [loop.Break(net, f"{dut}.{instance}") for net in nets]
        deck = folder / f"{stem}.sp"
        deck.write_text("\n".join([
            f"* {name} loop of {instance} at {corner or 'the given corner'}",
            ".param " + " ".join(f"vinj_{net}=0 iinj_{net}=0" for net in nets),
            f".param code={code}",
            f'.include "{header}"',
            f'.include "{netlist_path}"',
            f'.include "{probed_path}"',
            helpers + copy,
            harness.replace("{TOP}", top_name),
            ".control",
            *loop.control_lines(breaks, modes, stem, chosen.sweep),
            ".endc",
            ".end",
            ""]))
        for files in loop.output_files(folder, modes, stem).values():
            for file in files:
                file.unlink(missing_ok=True)
        try:
            spice.run_ngspice(deck)
            gains = loop.read_loop_gains(folder, breaks, modes, stem)
            for mode, (frequency, gain) in gains.items():
                margins[label if len(modes) == 1 else f"{label}_{mode}"] = loop.phase_margin(frequency, gain)
        except (OSError, ValueError, KeyError, spice.SimulationError) as error:
            failures.append(f"{stem}: {error}")
    return margins, failures


def _harness(path):
    """The DUT's instance name and the harness text; the harness must call {TOP} exactly once."""
    text = path.read_text()
    for word in (".control", ".endc", ".end"):
        if re.search(rf"(?im)^\s*{re.escape(word)}\s*$", text):
            raise ValueError(f"{path}: a harness fragment must not contain {word}")
    calls = []
    for card in probe.parse_cards(text):
        words = [card.word(n).lower() for n in range(len(card.words))]
        if "{top}" in words:
            calls.append(words[0])
        # any other AC excitation would add to the injected signal
        if card.kind in "vi" and "ac" in words[:-1] and _number(words[words.index("ac") + 1]) != 0:
            raise ValueError(f"{path}: source {words[0]} has an AC magnitude, so the loop runs would not be the probe's alone")
    if len(calls) != 1 or not calls[0].startswith("x"):
        raise ValueError(f"{path}: needs exactly one X instance of {{TOP}}, has {', '.join(calls) or 'none'}")
    return calls[0], text


def _number(word):
    try:
        return float(word)
    except ValueError:
        return None


if __name__ == "__main__":
    sys.exit(main())
