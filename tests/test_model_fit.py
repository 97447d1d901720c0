import itertools
import math
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import model_fit  # noqa: E402

TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)


def points_of(coefficients, relative=True):
    return [(temp, vdd, model_fit.law_value(coefficients, temp, vdd, relative))
            for temp, vdd in itertools.product(TEMPS, SUPPLIES)]


class BenchFiles(unittest.TestCase):
    def test_coil_values(self):
        text = "XLg rf lg coil l=7.5n\nXLs src vss coil l=0.4n   ; degeneration\nXmixer mix vlo mixer_quad\n"
        self.assertEqual(model_fit.instance_values(text, r"XL[gsd]", "l"), {"XLg": "7.5n", "XLs": "0.4n"})

    def test_value_from_the_subckt_default(self):
        text = ".subckt rf_loads rf src vss ls=0.4n\nXLs src vss coil l={ls}\n.ends rf_loads\n"
        self.assertEqual(model_fit.instance_values(text, r"XL[gsd]", "l"), {"XLs": "0.4n"})

    def test_value_in_a_comment_is_not_read(self):
        text = "XLd vdd drain coil ; l=2.75n\n"
        self.assertEqual(model_fit.instance_values(text, r"XL[gsd]", "l"), {})

    def test_wire_loads(self):
        text = "* WIRE LOADS\nCw_rf rf vss 30f\nCw_mix mix vss 40f\nCout drain mix 5p\n"
        self.assertEqual(model_fit.wire_loads(text), {"rf": "30f", "mix": "40f"})


class ComplexValues(unittest.TestCase):
    def test_pairs(self):
        text = "zin_p0_re = 1.790000e+01\nzin_p0_im = -8.432000e+01\n"
        value = model_fit.read_complex(text, ["zin_p0"])["zin_p0"]
        self.assertEqual(value, complex(17.9, -84.32))

    def test_missing_imaginary_part_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_fit.read_complex("zin_p0_re = 1.79e+01\n", ["zin_p0"])

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            model_fit.read_complex("zin_p0_re = nonsense\nzin_p0_im = 1\n", ["zin_p0"])


class Laws(unittest.TestCase):
    def test_relative_law_is_recovered(self):
        law = {"p0": 4.86e10, "t1": 1.3e-4, "t2": -9.4e-7, "v1": 0.19, "tv": -5.2e-4}
        fitted = model_fit.fit_law(points_of(law))
        for term in law:
            self.assertAlmostEqual(fitted[term] / law[term], 1.0, places=6)

    def test_additive_law_through_zero(self):
        law = {"p0": 1.5, "t1": -0.05, "t2": 1e-5, "v1": 3.0, "tv": 0.01}
        fitted = model_fit.fit_law(points_of(law, relative=False), relative=False)
        for term in law:
            self.assertAlmostEqual(fitted[term], law[term], places=9)

    def test_relative_law_that_changes_sign_fails(self):
        law = {"p0": 1.5, "t1": -0.05, "t2": 0.0, "v1": 0.0, "tv": 0.0}
        with self.assertRaises(measure.MeasureError):
            model_fit.fit_law(points_of(law, relative=False))

    def test_two_temperatures_fail(self):
        points = [(temp, vdd, 1.0) for temp, vdd in itertools.product((27.0, 85.0), SUPPLIES)]
        with self.assertRaises(measure.MeasureError):
            model_fit.fit_law(points)

    def test_value_that_is_not_finite_fails(self):
        points = points_of({"p0": 70.0, "t1": 0.0, "t2": 0.0, "v1": 0.0, "tv": 0.0})
        points[4] = (27.0, 1.8, math.nan)
        with self.assertRaises(measure.MeasureError):
            model_fit.fit_law(points)

    def test_worst_law_error(self):
        law = {"p0": 70.0, "t1": 0.0, "t2": 0.0, "v1": 0.0, "tv": 0.0}
        points = points_of(law)
        points[0] = (-40.0, 1.62, 77.0)
        self.assertAlmostEqual(model_fit.worst_law_error(law, points), 1 - 70.0 / 77.0)
        self.assertAlmostEqual(model_fit.worst_law_error(law, points, relative=False), 7.0)

    def test_constant(self):
        mean, spread = model_fit.constant([0.44, 0.46])
        self.assertAlmostEqual(mean, 0.45)
        self.assertAlmostEqual(spread, 0.01 / 0.45)
        with self.assertRaises(measure.MeasureError):
            model_fit.constant([])


class TrimLegs(unittest.TestCase):
    def test_fixed_share(self):
        self.assertAlmostEqual(model_fit.fixed_share(1.399, 3.173), 0.4409, places=4)

    def test_codes_in_the_wrong_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            model_fit.fixed_share(3.173, 1.399)

    def test_dead_legs_fail(self):
        with self.assertRaises(measure.MeasureError):
            model_fit.fixed_share(0.0, 3.173)


class WorstError(unittest.TestCase):
    def test_worst_of_both_signs(self):
        model = {4: 8.55, 16: 11.30, 28: 14.01}
        transistor = {4: 8.51, 16: 11.54, 28: 13.99}
        self.assertAlmostEqual(model_fit.worst_error(model, transistor), 0.24)
        self.assertAlmostEqual(model_fit.worst_error(transistor, model), 0.24)

    def test_other_codes_fail(self):
        with self.assertRaises(measure.MeasureError):
            model_fit.worst_error({4: 8.5, 16: 11.5}, {4: 8.5, 28: 14.0})


if __name__ == "__main__":
    unittest.main()
