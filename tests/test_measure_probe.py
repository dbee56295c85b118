import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import loop, probe, spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CELLS = (CASES / "probe_cells.spice").read_text()


def card_of(text, name):
    """The logical line of instance name, continuation lines joined."""
    cards = probe.parse_cards(text)
    for card in cards:
        if card.words and card.word(0).lower() == name:
            return " ".join(card.word(n) for n in range(len(card.words)))
    raise AssertionError(f"no {name}")


class ProbeWriterTest(unittest.TestCase):
    def test_fvf_nets(self):
        probed = probe.probe_subckt(CELLS, "postamp_cell", "postamp_cell_probed", ["xp", "xn"])
        self.assertEqual(probed.moved, {"xp": 2, "xn": 2})
        text = probed.text
        self.assertTrue(text.startswith(".subckt postamp_cell_probed inp inn outp outn vdd vss\n"))
        self.assertEqual(card_of(text, "xm3"), "xm3 sp xp_loop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15")
        self.assertEqual(card_of(text, "x17").split()[2], "xp_loop")
        self.assertEqual(card_of(text, "xm4"), "xm4 sn xn_loop vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15")
        self.assertEqual(card_of(text, "xm8").split()[:3], ["xm8", "outn", "xn_loop"])
        # diode, drain-only and other terminals stay
        self.assertEqual(card_of(text, "xm5"), "xm5 xp xp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5")
        self.assertEqual(card_of(text, "xm1"), "xm1 xp inp sp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15")
        self.assertEqual(card_of(text, "r1"), "r1 xp xp__a_1# 12.5")
        self.assertIn("Vloop_xp xp xp_loop dc 0 ac {vinj_xp}\n", text)
        self.assertIn("Iloop_xp 0 xp_loop dc 0 ac {iinj_xp}\n", text)
        self.assertIn("Vloop_xn xn xn_loop dc 0 ac {vinj_xn}\n", text)
        self.assertTrue(text.endswith(".ends postamp_cell_probed\n"))
        # nothing else is copied
        self.assertNotIn("postamp_cmfb\n", text.replace("xcmfb outp outn vcmfb vss postamp_cmfb\n", ""))
        self.assertNotIn(".subckt other", text)
        self.assertEqual(probe.subckt_names(CELLS + text), ["postamp_cell", "postamp_cmfb", "other", "postamp_cell_probed"])

    def test_cmfb_net(self):
        probed = probe.probe_subckt(CELLS, "postamp_cell", "postamp_cell_probed", "vcmfb")
        self.assertEqual(probed.moved, {"vcmfb": 2})
        self.assertEqual(card_of(probed.text, "xcmfb"), "xcmfb outp outn vcmfb vss postamp_cmfb")
        self.assertEqual(card_of(probed.text, "xm10").split()[2], "vcmfb_loop")

    def test_subcircuit_input(self):
        # the schematic's CMFB instance: its first port counts as a gate, the second does not
        probed = probe.probe_subckt(CELLS, "postamp_cell", "postamp_cell_probed", ["outn"], inputs={"POSTAMP_CMFB": ["outn"]})
        self.assertEqual(probed.moved, {"outn": 1})
        self.assertEqual(card_of(probed.text, "xcmfb"), "xcmfb outp outn_loop vcmfb vss postamp_cmfb")
        self.assertEqual(card_of(probed.text, "xm10"), "xm10 outn vcmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15")
        probed = probe.probe_subckt(CELLS, "postamp_cell", "postamp_cell_probed", ["vcmfb"], inputs={"postamp_cmfb": ["outp"]})
        self.assertEqual(probed.moved, {"vcmfb": 2})
        self.assertEqual(card_of(probed.text, "xcmfb"), "xcmfb outp outn vcmfb vss postamp_cmfb")
        # a flat netlist that never calls the subcircuit needs no definition of it
        flat = CELLS.split(".subckt postamp_cmfb")[0].replace("xcmfb outp outn vcmfb vss postamp_cmfb\n", "")
        self.assertEqual(probe.probe_subckt(flat, "postamp_cell", "probed", ["xp"], inputs={"postamp_cmfb": ["outp"]}).moved, {"xp": 2})

    def test_subcircuit_input_refusals(self):
        cases = {
            "no such port": (CELLS, {"postamp_cmfb": ["nokit"]}),
            "no port given": (CELLS, {"postamp_cmfb": []}),
            "called but not defined": (CELLS.split(".subckt postamp_cmfb")[0], {"postamp_cmfb": ["outn"]}),
            "too few nodes": (CELLS.replace("xcmfb outp outn vcmfb vss", "xcmfb outp outn vcmfb"), {"postamp_cmfb": ["outn"]}),
        }
        for what, (text, inputs) in cases.items():
            with self.subTest(what), self.assertRaises(probe.NetlistError):
                probe.probe_subckt(text, "postamp_cell", "probed", ["outn"], inputs=inputs)

    def test_pieces_off(self):
        probed = probe.probe_subckt(CELLS, "postamp_cell", "postamp_cell_probed", ["xp"], pieces=False)
        self.assertEqual(probed.moved, {"xp": 1})
        self.assertEqual(card_of(probed.text, "x17").split()[2], "xp__a_1#")

    def test_model_set(self):
        with self.assertRaises(probe.NetlistError):
            probe.probe_subckt(CELLS, "postamp_cell", "probed", ["xp"], models=["nokit_nfet"])
        probed = probe.probe_subckt(CELLS, "postamp_cell", "probed", ["xp"], models=["sky130_fd_pr__nfet_01v8"])
        self.assertEqual(probed.moved, {"xp": 2})

    def test_refusals(self):
        cases = {
            "missing subckt": (CELLS, "nokit_cell", ["xp"]),
            "net with no movable gate": (CELLS, "postamp_cell", ["sp"]),
            "absent net": (CELLS, "postamp_cell", ["nokit"]),
            "one of two nets absent": (CELLS, "postamp_cell", ["xp", "nokit"]),
            "only a diode on the net": (CELLS, "postamp_cmfb", ["vcmfb"]),
            "garbled line": (CELLS.replace("c1 xp vss 1f", "17 xp vss 1f"), "postamp_cell", ["xp"]),
            "MOSFET with three nodes": (CELLS.replace("xm9 outp vcmfb vdd vdd", "xm9 outp vcmfb vdd"), "postamp_cell", ["xp"]),
            "no .ends": (CELLS.replace(".ends postamp_cell", ""), "postamp_cell", ["xp"]),
            "name taken": (CELLS.replace("c1 xp vss 1f", "c1 xp_loop vss 1f"), "postamp_cell", ["xp"]),
            "continuation first": ("+ w=1\n" + CELLS, "postamp_cell", ["xp"]),
        }
        for what, (text, cell, nets) in cases.items():
            with self.subTest(what), self.assertRaises(probe.NetlistError):
                probe.probe_subckt(text, cell, "probed", nets)

    def test_renamed_top(self):
        top = ".subckt postamp inp inn outp outn en vdd vss\nxcell1 inp inn m1 m2 en vdd vss postamp_cell\n" \
              "xcell2 m1 m2 outp outn en vdd vss postamp_cell\nxbias en vdd vss postamp_bias\n.ends\n"
        self.assertEqual(probe.instances(top, "postamp", "postamp_cell"), ["xcell1", "xcell2"])
        copy = probe.renamed_copy(top, "postamp", "postamp_probe2", {"xcell2": "postamp_cell_probed"})
        self.assertEqual(copy.splitlines()[:3], [".subckt postamp_probe2 inp inn outp outn en vdd vss",
                                                 "xcell1 inp inn m1 m2 en vdd vss postamp_cell",
                                                 "xcell2 m1 m2 outp outn en vdd vss postamp_cell_probed"])
        with self.assertRaises(probe.NetlistError):
            probe.renamed_copy(top, "postamp", "postamp_probe3", {"xcell3": "postamp_cell_probed"})


def toy_deck(folder, parameters, probed_text, runs_text):
    (folder / "probed.spice").write_text(probed_text)
    deck = folder / "toy.sp"
    deck.write_text("* toy loop\n" + "".join(f".param {name}={value:.12g}\n" for name, value in parameters.items())
                    + ".param vinj_xp=0 iinj_xp=0\n"
                    + f'.include "{CASES / "toy_loop.spice"}"\n.include "{folder / "probed.spice"}"\n'
                    + "xdut in out toyloop_probed\nvin in 0 dc 0\n.control\n" + runs_text + "\n.endc\n.end\n")
    return deck


def toy_parameters(first_pole, second_pole, gain_first=100.0, gain_second=10.0, gate=5e-15):
    """Element values of toy_loop.spice for T = A1 A2 / ((1 + s/p1)(1 + s/p2)), poles in rad/s."""
    r1, r2, diode = 10e3, 2e3, 0.5e-3
    gates = {"cg1": 4 * gate, "cgd": 2 * gate, "cg7": 3 * gate}
    r2_total = 1 / (1 / r2 + diode)
    return {"g1": gain_first / r1, "r1": r1, "c1": 1 / (first_pole * r1), "g2": gain_second / r2_total, "r2": r2,
            "gd": diode, "c2": 1 / (second_pole * r2_total) - sum(gates.values()), **gates}


class ProbedLoopRunTest(unittest.TestCase):
    def margin(self, parameters):
        probed = probe.probe_subckt((CASES / "toy_loop.spice").read_text(), "toyloop", "toyloop_probed", ["xp"], models=["toyfet"])
        self.assertEqual(probed.moved, {"xp": 2})
        self.assertNotIn("bystander", probed.text)
        breaks = [loop.Break("xp", "xdut")]
        modes = {"loop": (1,)}
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            deck = toy_deck(folder, parameters, probed.text, "\n".join(loop.control_lines(breaks, modes, "toy")))
            spice.run_ngspice(deck)
            frequency, gain = loop.read_loop_gains(folder, breaks, modes, "toy")["loop"]
        return loop.phase_margin(frequency, gain)

    def test_sixty_degrees(self):
        gain = 1000.0
        theta2 = math.radians((120 - math.degrees(math.acos(2 / gain + 0.5))) / 2)
        second = 2 * math.pi * 1e9
        unity = second * math.tan(theta2)
        first = unity / math.tan(math.radians(120) - theta2)
        margin = self.margin(toy_parameters(first, second))
        self.assertAlmostEqual(margin.pm_deg, 60.0, delta=1.0)
        self.assertAlmostEqual(margin.ugf_hz / (unity / (2 * math.pi)), 1.0, delta=0.01)

    def test_one_pole(self):
        # the second pole sits far above the sweep
        margin = self.margin(toy_parameters(2 * math.pi * 1e5, 1e15, gate=1e-20))
        self.assertAlmostEqual(margin.pm_deg, 90.0, delta=1.0)
        self.assertAlmostEqual(margin.ugf_hz, 1e8, delta=1e6)

    def test_positive_feedback_refused(self):
        parameters = toy_parameters(2 * math.pi * 1e5, 2 * math.pi * 1e9)
        parameters["g2"] = -parameters["g2"]
        with self.assertRaises(ValueError):
            self.margin(parameters)


if __name__ == "__main__":
    unittest.main()
