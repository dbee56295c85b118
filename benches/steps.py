#!/usr/bin/env python3
"""The ac bench at every gain code in one run, with the worst 3 dB step and the worst gain against 3 x code."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import probe, spice, steps  # noqa: E402

TOP_PATH = ROOT / "circuit" / "postamp.spice"
DECK = ROOT / "benches" / "ac.sp"


def main():
    try:
        gains = run()
        step, upper = steps.worst_step(gains)
        error, code = steps.worst_code_error(gains)
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        print(f"steps bench: {error}", file=sys.stderr)
        return 1
    for code_number in steps.CODES:
        print(f"gain_code{code_number}_db = {gains[code_number]:.4f}")
    print(f"worst_step_db = {step:.4f}")
    print(f"code_error_db = {error:.4f}")
    print(f"worst step from code {upper - 1} to {upper}, largest gain error at code {code}")
    return 0


def run():
    """{code: gain at 50 MHz in dB}, one ngspice run through the codes."""
    folder = Path(spice.environment("SIGNOFF_DIR")).resolve()
    header = Path(spice.environment("SIGNOFF_HEADER")).resolve()
    netlist_path = Path(spice.environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # the ac deck's circuit, with a control block of its own
    netlist = netlist_path.read_text()
    title, *body = DECK.read_text().splitlines()
    body = "\n".join(body).split(".control")[0]
    body = spice.anchored_includes(body, [DECK.parent], leave_out=[TOP_PATH])
    top = probe.undefined_subckts(TOP_PATH.read_text(), netlist)
    control = [".control", "set num_threads=1", "save outp outn"]
    for code in steps.CODES:
        control += [f"alterparam code={code}", "reset", "op", "ac lin 1 50e6 50e6",
                    f"let gain_code{code} = db(v(outp) - v(outn))", f'echo "gain_code{code} = $&gain_code{code}"']
    deck = folder / "steps.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist_path}"', top + body,
                               *control, ".endc", ".end", ""]))
    log = spice.run_ngspice(deck)
    gains = steps.read_gains(log)
    return {code: float(value) for code, value in steps.checked_gains(gains).items()}


if __name__ == "__main__":
    os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
    sys.exit(main())
