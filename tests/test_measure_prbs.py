import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import eye, prbs, spice  # noqa: E402
from measure.wavefile import read_wrdata  # noqa: E402


def runs(bits):
    edges = np.flatnonzero(np.diff(bits)) + 1
    lengths = np.diff(np.concatenate([[0], edges, [len(bits)]]))
    return [(int(bits[start]), int(length)) for start, length in zip(np.concatenate([[0], edges]), lengths)]


class Prbs7Test(unittest.TestCase):
    def test_period_and_balance(self):
        bits = prbs.prbs7(3 * 127)
        np.testing.assert_array_equal(bits[:127], bits[127:254])
        self.assertEqual(int(bits[:127].sum()), 64)
        for shift in (1, 7, 63, 126):
            self.assertFalse(np.array_equal(bits[:127], bits[shift:shift + 127]))

    def test_polynomial(self):
        bits = prbs.prbs7(300).astype(int)
        np.testing.assert_array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
        self.assertFalse(np.array_equal(bits[7:], bits[4:-3] ^ bits[:-7]))

    def test_longest_runs(self):
        found = runs(prbs.prbs7(127 * 2)[127:])
        self.assertEqual(max(length for bit, length in found if bit == 1), 7)
        self.assertEqual(max(length for bit, length in found if bit == 0), 6)

    def test_fixed_start(self):
        np.testing.assert_array_equal(prbs.prbs7(20), prbs.prbs7(20))
        self.assertFalse(np.array_equal(prbs.prbs7(20), prbs.prbs7(20, state=0x01)))

    def test_bad_state(self):
        for state in (0, 128, -1):
            with self.assertRaises(ValueError):
                prbs.prbs7(10, state)


class Prbs15Test(unittest.TestCase):
    def test_period_and_balance(self):
        period = 2 ** 15 - 1
        bits = prbs.prbs15(2 * period + 20)
        np.testing.assert_array_equal(bits[:period], bits[period:2 * period])
        self.assertEqual(int(bits[:period].sum()), 2 ** 14)
        for shift in (1, 15, 127, 16383):
            self.assertFalse(np.array_equal(bits[:200], bits[shift:shift + 200]))

    def test_polynomial(self):
        bits = prbs.prbs15(400).astype(int)
        np.testing.assert_array_equal(bits[15:], bits[1:-14] ^ bits[:-15])
        self.assertFalse(np.array_equal(bits[15:], bits[:-15] ^ bits[8:-7]))

    def test_longest_runs(self):
        period = 2 ** 15 - 1
        found = runs(prbs.prbs15(2 * period)[period:])
        self.assertEqual(max(length for bit, length in found if bit == 1), 15)
        self.assertEqual(max(length for bit, length in found if bit == 0), 14)

    def test_bad_state(self):
        for state in (0, 2 ** 15, -1):
            with self.assertRaises(ValueError):
                prbs.prbs15(10, state)


class NrzTest(unittest.TestCase):
    def test_edges(self):
        times, values = prbs.nrz_points([0, 1, 1, 0], 1e-9, 0.03, edge_time=100e-12, delay=2e-9)
        self.assertTrue(np.all(np.diff(times) > 0))
        self.assertAlmostEqual(values.min(), -0.015)
        self.assertAlmostEqual(values.max(), 0.015)
        # rising edge centred on 3 ns, full ramp 125 ps
        np.testing.assert_allclose(times[1:3], [3e-9 - 62.5e-12, 3e-9 + 62.5e-12], rtol=0, atol=1e-18)
        np.testing.assert_allclose(values[1:3], [-0.015, 0.015])
        self.assertAlmostEqual(times[-1], 6e-9, delta=1e-18)

    def test_refusals(self):
        with self.assertRaises(ValueError):
            prbs.nrz_points([0, 1, 2], 1e-9, 0.03)
        with self.assertRaises(ValueError):
            prbs.nrz_points([0, 1], 1e-9, 0.03, edge_time=0.9e-9)
        with self.assertRaises(ValueError):
            prbs.nrz_points([], 1e-9, 0.03)
        with self.assertRaises(ValueError):
            prbs.nrz_points([0, 1], 1e-9, -0.03)


class FilesourceRunTest(unittest.TestCase):
    def test_ngspice_plays_the_file(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            bits = prbs.write_prbs7_pwl(folder / "data.txt", 1e-9, 0.03, 150, delay=1e-9)
            self.assertEqual(len(bits), 150)
            deck = folder / "play.sp"
            deck.write_text("* PRBS7 from a file\n" + prbs.filesource_card("asource", "p", "n", folder / "data.txt")
                            + "rp p 0 1k\nrn n 0 1k\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
                            + "tran 2p 150n\nwrdata wave.txt v(p,n)\n.endc\n.end\n")
            spice.run_ngspice(deck)
            waves = read_wrdata(folder / "wave.txt")
        time, v = waves["time"], waves["v(p,n)"]

        found = eye.eye_opening(time, v, bits, 1e-9, 10e-9, 140e-9, first_bit=1e-9)
        self.assertAlmostEqual(found.opening, 0.03, delta=1e-5)
        self.assertAlmostEqual(found.delay, 0.0, delta=1e-12)

        # 10-90 % time of the first rising edge
        boundary = 1e-9 + (np.flatnonzero(np.diff(bits) == 1)[0] + 1) * 1e-9
        near = (time > boundary - 0.2e-9) & (time < boundary + 0.2e-9)
        t10 = np.interp(-0.012, v[near], time[near])
        t90 = np.interp(0.012, v[near], time[near])
        self.assertAlmostEqual(t90 - t10, 100e-12, delta=1e-12)
        self.assertAlmostEqual((t10 + t90) / 2, boundary, delta=1e-12)


if __name__ == "__main__":
    unittest.main()
