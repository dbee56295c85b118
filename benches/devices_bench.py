#!/usr/bin/env python3
"""The op and hd3 benches on any netlist of the cells, their device vectors found by terminal nets."""

import argparse
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
# One BLAS thread, because ngspice and the post-processing share a small core budget.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from measure import devices, probe, spice  # noqa: E402

TOP = "postamp"
TOP_PATH = ROOT / "circuit" / "postamp.spice"


@dataclasses.dataclass(frozen=True)
class Bench:
    deck: Path
    post: Path


BENCHES = {
    "op": Bench(ROOT / "benches" / "op.sp", ROOT / "benches" / "op_post.py"),
    "hd3": Bench(ROOT / "benches" / "hd3.sp", ROOT / "benches" / "hd3_post.py"),
}
ECHOED = re.compile(r"(?im)^\s*echo\s+[\"']?(\w+)\s*=")
WRDATA = re.compile(r"(?im)^\s*wrdata\s+(\S+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    options = parser.parse_args(arguments)
    try:
        return run(options.bench)
    except (OSError, ValueError, KeyError, spice.SimulationError) as error:
        print(f"devices bench: {error}", file=sys.stderr)
        return 1


def run(name):
    bench = BENCHES[name]
    folder = Path(spice.environment("SIGNOFF_DIR")).resolve()
    header = Path(spice.environment("SIGNOFF_HEADER")).resolve()
    netlist_path = Path(spice.environment("SIGNOFF_NETLIST")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    deck_text = bench.deck.read_text()
    netlist = netlist_path.read_text()
    top_text = TOP_PATH.read_text()
    matches = device_matches(deck_text, top_text, devices.read_netlist(TOP_PATH), netlist)
    maps = {instance: {device: match.name for device, match in found.items()} for instance, found in matches.items()}
    turned = devices.negated_vectors(deck_text, matches)
    (folder / f"{name}.devices").write_text("".join(
        f"{instance}.{device} {match.name}{' turned' if match.turned else ''}\n"
        for instance, found in sorted(matches.items()) for device, match in found.items()))

    # deck: header, cells, top level, then the bench with its device vectors renamed
    top = probe.undefined_subckts(top_text, netlist)
    title, *body = deck_text.splitlines()
    body = spice.anchored_includes("\n".join(body), [bench.deck.parent], leave_out=[TOP_PATH])
    body = spice.with_code(body, spice.gain_code())
    body = devices.renamed_vectors(body, maps)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([title, f'.include "{header}"', f'.include "{netlist_path}"', top + body, ""]))

    outputs = [folder / file for file in WRDATA.findall(deck_text)]
    if not outputs:
        raise ValueError(f"{bench.deck}: no wrdata line")
    for output in outputs:
        output.unlink(missing_ok=True)
    log = spice.run_ngspice(deck)

    # figures that the deck echoes itself, as signoff would read them from its log
    echoed = set(ECHOED.findall(deck_text))
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1] in echoed:
            print(f"{match[1]} = {match[2]}")

    # vectors back to schematic names, for the post-processing
    back = {instance: {found: device for device, found in mapping.items()} for instance, mapping in maps.items()}
    for output in outputs:
        if not output.is_file():
            raise ValueError(f"ngspice wrote no {output}")
        output.write_text(devices.renamed_wrdata(output.read_text(), back, turned))

    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, str(bench.post)], env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        sys.stderr.write(done.stderr)
        raise ValueError(f"{bench.post.name} exited with {done.returncode}")
    return 0


def device_matches(deck_text, top_text, schematic, netlist):
    """{instance path: {schematic device: Match in netlist}} for each cell instance whose devices the deck saves."""
    dut = [card.word(0).lower() for card in probe.parse_cards(deck_text)
           if card.kind == "x" and len(card.head()) > 1 and card.head()[-1].lower() == TOP]
    if len(dut) != 1:
        raise ValueError(f"the deck needs exactly one instance of {TOP}, has {', '.join(dut) or 'none'}")
    cells = {}
    for card in probe.parse_cards(probe.subckt_text(top_text, TOP))[1:-1]:
        head = card.head() if card.kind == "x" else []
        if len(head) > 1:
            cells[f"{dut[0]}.{head[0].lower()}"] = head[-1].lower()

    defined = set(probe.subckt_names(netlist))
    saved = {match["path"].lower() for match in devices.DEVICE_VECTOR.finditer(deck_text)}
    matches, found = {}, {}
    for instance, cell in cells.items():
        if cell in defined and any(path.startswith(instance + ".") for path in saved):
            if cell not in found:
                found[cell] = devices.match_devices(schematic, netlist, cell)
            matches[instance] = found[cell]
    return matches


if __name__ == "__main__":
    sys.exit(main())
