import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import steps  # noqa: E402

EVEN = {code: 3.0 * code for code in range(7)}


def changed(**values):
    """EVEN with the gains of some codes replaced, given as c<code>=<gain>."""
    gains = dict(EVEN)
    gains.update({int(name[1:]): value for name, value in values.items()})
    return gains


class WorstStepTest(unittest.TestCase):
    def test_even_steps(self):
        step, upper = steps.worst_step(EVEN)
        self.assertAlmostEqual(step, 3.0)
        self.assertEqual(steps.worst_code_error(EVEN), (0.0, 0))

    def test_known_gains(self):
        gains = {0: -0.07, 1: 3.18, 2: 6.35, 3: 9.19, 4: 11.96, 5: 14.92, 6: 17.70}
        step, upper = steps.worst_step(gains)
        self.assertAlmostEqual(step, 3.25)
        self.assertEqual(upper, 1)
        error, code = steps.worst_code_error(gains)
        self.assertAlmostEqual(error, 0.35)
        self.assertEqual(code, 2)

    def test_large_step_before_small_one(self):
        gains = changed(c2=6.4, c3=9.1)
        # steps 1 to 2 is 3.4 dB, 2 to 3 is 2.7 dB: the larger deviation wins wherever it lies
        self.assertAlmostEqual(steps.worst_step(gains)[0], 3.4)
        self.assertEqual(steps.worst_step(gains)[1], 2)

    def test_small_step_before_large_one(self):
        gains = changed(c2=5.6, c3=8.9)
        # steps 1 to 2 is 2.6 dB, 2 to 3 is 3.3 dB
        self.assertAlmostEqual(steps.worst_step(gains)[0], 2.6)
        self.assertEqual(steps.worst_step(gains)[1], 2)

    def test_code_error_either_sign(self):
        high = changed(c4=13.2)
        low = changed(c1=1.9)
        self.assertAlmostEqual(steps.worst_code_error(high)[0], 1.2)
        self.assertAlmostEqual(steps.worst_code_error(low)[0], -1.1)
        both = changed(c1=1.9, c4=13.2)
        self.assertEqual(steps.worst_code_error(both)[1], 4)

    def test_missing_code_fails(self):
        gains = dict(EVEN)
        del gains[3]
        with self.assertRaises(ValueError):
            steps.worst_step(gains)
        with self.assertRaises(ValueError):
            steps.worst_code_error({})

    def test_garbled_value_fails(self):
        for bad in ("abc", None, float("nan"), "inf"):
            with self.assertRaises(ValueError):
                steps.worst_step(changed(c5=bad))


class ReadGainsTest(unittest.TestCase):
    def test_log_lines(self):
        log = "Doing analysis\ngain_code0 = -0.07\nnoise\ngain_code1 = 3.18\n"
        self.assertEqual(steps.read_gains(log), {0: "-0.07", 1: "3.18"})

    def test_garbled_name_fails(self):
        with self.assertRaises(ValueError):
            steps.read_gains("gain_codeX = 1.0\n")

    def test_repeated_code_fails(self):
        with self.assertRaises(ValueError):
            steps.read_gains("gain_code2 = 6.0\ngain_code2 = 6.1\n")

    def test_empty_log_gives_nothing_to_judge(self):
        with self.assertRaises(ValueError):
            steps.worst_step(steps.read_gains(""))


if __name__ == "__main__":
    unittest.main()
