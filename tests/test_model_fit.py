import math
import unittest

import numpy as np

from measure import model_fit
from measure.harmonics import sine_harmonics

FREQUENCY = np.logspace(2, 10, 321)
KNOWN = dict(gain=7.5, f_hp=25e3, f_0=0.7e9, q=0.72, f_z=1.1e9, delay=220e-12)


class FitResponse(unittest.TestCase):
    def check(self, known, tolerance=1e-3):
        fitted = model_fit.fit_response(FREQUENCY, model_fit.core_response(FREQUENCY, **known))
        for key, value in known.items():
            # the servo corner comes from a -3 dB crossing, interpolated between points
            allowed = 0.02 if key == "f_hp" else tolerance
            self.assertAlmostEqual(getattr(fitted, key) / value, 1, delta=allowed, msg=key)
        self.assertLess(fitted.rms_error_db, 1e-3)
        return fitted

    def test_known_response_comes_back(self):
        self.check(KNOWN)

    def test_other_pole_pairs_come_back(self):
        self.check(dict(KNOWN, q=1.2, f_z=0.6e9))
        self.check(dict(KNOWN, q=0.5, f_0=1.4e9, f_z=2.2e9))

    def test_half_gain_and_double_corner(self):
        fitted = self.check(dict(KNOWN, gain=3.75, f_hp=50e3))
        self.assertAlmostEqual(fitted.gain, 3.75, delta=0.01)

    def test_inverted_response_does_not_fit(self):
        # a sign slip in the data: a positive gain cannot match it
        try:
            fitted = model_fit.fit_response(FREQUENCY, -model_fit.core_response(FREQUENCY, **KNOWN))
        except model_fit.FitError:
            return
        self.assertGreater(fitted.rms_error_db, 0.1)

    def test_no_servo_corner_fails(self):
        flat = model_fit.core_response(FREQUENCY, **dict(KNOWN, f_hp=1e-3))
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_response(FREQUENCY, flat)

    def test_garbled_inputs_fail(self):
        response = model_fit.core_response(FREQUENCY, **KNOWN)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_response(FREQUENCY[:-1], response)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_response(FREQUENCY[::-1], response)
        broken = response.copy()
        broken[10] = np.nan
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_response(FREQUENCY, broken)
        with self.assertRaises(model_fit.FitError):
            model_fit.fit_response([], [])


class ShuntRC(unittest.TestCase):
    def test_known_rc(self):
        admittance = 1 / 35e3 + 2j * np.pi * FREQUENCY * 120e-15
        resistance, capacitance = model_fit.shunt_rc(FREQUENCY, admittance, (1e6, 1e9))
        self.assertAlmostEqual(resistance / 35e3, 1, delta=1e-6)
        self.assertAlmostEqual(capacitance / 120e-15, 1, delta=1e-6)

    def test_negative_capacitance_fails(self):
        admittance = 1 / 400 - 2j * np.pi * FREQUENCY * 100e-15
        with self.assertRaises(model_fit.FitError):
            model_fit.shunt_rc(FREQUENCY, admittance, (1e6, 1e9))

    def test_empty_band_fails(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.shunt_rc(FREQUENCY, np.ones(FREQUENCY.size), (2e10, 3e10))


class ThirdOrder(unittest.TestCase):
    def cubic_hd3(self, k3, amplitude):
        time = np.linspace(0, 100e-9, 20001)
        x = amplitude * np.sin(2 * np.pi * 100e6 * time)
        return sine_harmonics(time, x - k3 * x ** 3, 100e6, 0, 100e-9)

    def test_known_cubic_comes_back(self):
        for k3 in (0.2, 0.4):
            tone = self.cubic_hd3(k3, 0.15)
            found = model_fit.third_order(tone.hd3_dbc, tone.vpp, 1.0, 1.0)
            self.assertAlmostEqual(found / k3, 1, delta=0.02, msg=k3)

    def test_output_stage_is_divided_out(self):
        # a stage that halves the third harmonic relative to the fundamental needs twice the k3
        plain = model_fit.third_order(-50, 0.3, 1.0, 1.0)
        filtered = model_fit.third_order(-50, 0.3, 1.0, 0.5)
        self.assertAlmostEqual(filtered / plain, 2, delta=0.1)

    def test_amplitude_in_both_orders(self):
        small = model_fit.third_order(-50, 0.15, 1.0, 1.0)
        large = model_fit.third_order(-50, 0.30, 1.0, 1.0)
        self.assertAlmostEqual(small / large, 4, delta=1e-9)

    def test_missing_hd3_fails(self):
        for hd3, vpp in ((math.nan, 0.3), (-50, 0.0), (-50, math.inf)):
            with self.assertRaises(model_fit.FitError):
                model_fit.third_order(hd3, vpp, 1.0, 1.0)


class ModelCard(unittest.TestCase):
    def test_every_parameter_needed(self):
        codes = {f"gain{code}": 7.5 * 10 ** ((3 * code - 18) / 20) for code in range(6)}
        values = dict(KNOWN, **codes, k3=0.3, rcm=35e3, cin=1e-13, vocm=1.2, rout=400, cout=1.5e-13)
        card = model_fit.model_card("fitted", values)
        self.assertTrue(card.startswith(".model fitted postamp gain=7.5 "))
        del values["cout"]
        with self.assertRaises(model_fit.FitError):
            model_fit.model_card("fitted", values)
        with self.assertRaises(model_fit.FitError):
            model_fit.model_card("fitted", dict(KNOWN, **codes, k3=math.nan, rcm=1, cin=0, vocm=1, rout=1, cout=0))


if __name__ == "__main__":
    unittest.main()


class CodeGain(unittest.TestCase):
    SHAPE = model_fit.core_response(FREQUENCY, **dict(KNOWN, gain=1))

    def test_scaled_shape_gives_its_gain(self):
        for gain in (0.71, 2.0, 7.5):
            response = gain * self.SHAPE
            self.assertAlmostEqual(model_fit.code_gain(FREQUENCY, response, self.SHAPE), gain, delta=gain * 1e-9)

    def test_peaking_in_band_moves_the_gain_a_little_only(self):
        # a response 1 dB up over the top third of the band, in dB mean
        bump = np.where(FREQUENCY > 100e6, 10 ** (1 / 20), 1.0)
        gain = model_fit.code_gain(FREQUENCY, 2.0 * bump * self.SHAPE, self.SHAPE)
        self.assertGreater(gain, 2.0)
        self.assertLess(gain, 2.0 * 10 ** (0.3 / 20))

    def test_half_and_double_in_both_orders(self):
        half = model_fit.code_gain(FREQUENCY, 0.5 * self.SHAPE, self.SHAPE)
        double = model_fit.code_gain(FREQUENCY, self.SHAPE, 0.5 * self.SHAPE)
        self.assertAlmostEqual(half, 0.5, places=9)
        self.assertAlmostEqual(double, 2.0, places=9)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(model_fit.FitError):
            model_fit.code_gain(FREQUENCY, self.SHAPE[:-1], self.SHAPE)
        with self.assertRaises(model_fit.FitError):
            model_fit.code_gain(FREQUENCY, np.where(FREQUENCY > 1e7, np.nan, self.SHAPE), self.SHAPE)
        with self.assertRaises(model_fit.FitError):
            model_fit.code_gain(FREQUENCY, 0 * self.SHAPE, self.SHAPE)
        with self.assertRaises(model_fit.FitError):
            model_fit.code_gain(FREQUENCY[:5], self.SHAPE[:5], self.SHAPE[:5])
