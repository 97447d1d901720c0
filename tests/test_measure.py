import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402


class ToneAmplitude(unittest.TestCase):
    def test_known_tone_with_drift(self):
        frequency = 2.44e9
        time = np.sort(np.random.default_rng(7).uniform(0, 20e-9, 4000))
        value = 0.3 + 1e5 * time + 0.0125 * np.sin(2 * math.pi * frequency * time + 0.7)
        amplitude = measure.tone_amplitude(time, value, frequency, 5e-9, 15e-9)
        self.assertAlmostEqual(amplitude, 0.0125, delta=1e-5)

    def test_other_frequency_is_rejected(self):
        time = np.linspace(0, 20e-9, 4000)
        value = 0.01 * np.sin(2 * math.pi * 4.88e9 * time)
        self.assertLess(measure.tone_amplitude(time, value, 2.44e9, 0, 20e-9), 2e-4)

    def test_window_outside_data_fails(self):
        time = np.linspace(0, 5e-9, 500)
        with self.assertRaises(measure.MeasureError):
            measure.tone_amplitude(time, np.zeros_like(time), 2.44e9, 4e-9, 8e-9)

    def test_sparse_samples_fail(self):
        time = np.linspace(0, 20e-9, 60)
        with self.assertRaises(measure.MeasureError):
            measure.tone_amplitude(time, np.zeros_like(time), 2.44e9, 0, 20e-9)


class RisingEdges(unittest.TestCase):
    def setUp(self):
        index = np.arange(1000)
        self.time = index * 0.1e-9
        # strobes high from sample 201 to 300 and 601 to 700, so they rise through 0.9 V at 20.05 and
        # 60.05 ns and fall at 30.05 and 70.05 ns; a ramp marks the time
        self.edge = np.where(((index > 200) & (index <= 300)) | ((index > 600) & (index <= 700)), 1.8, 0.0)
        self.ramp = index * 0.1

    def test_levels_at_each_edge_in_order(self):
        events = measure.levels_at_rising_edges(self.time, self.edge, 0.9, {"ramp": self.ramp, "flat": 0 * self.ramp + 1.1})
        self.assertEqual(len(events), 2)
        self.assertAlmostEqual(events[0]["ramp"], 20.05, delta=0.01)
        self.assertAlmostEqual(events[1]["ramp"], 60.05, delta=0.01)
        self.assertAlmostEqual(events[1]["time"], 60.05e-9, delta=1e-12)
        self.assertAlmostEqual(events[0]["flat"], 1.1)

    def test_falling_edges_are_not_counted(self):
        events = measure.levels_at_rising_edges(self.time, 1.8 - self.edge, 0.9, {"ramp": self.ramp})
        self.assertEqual([round(event["ramp"], 2) for event in events], [30.05, 70.05])

    def test_unequal_lengths_fail(self):
        with self.assertRaises(measure.MeasureError):
            measure.levels_at_rising_edges(self.time, self.edge, 0.9, {"ramp": self.ramp[:-3]})


class Gain(unittest.TestCase):
    def test_half_source_reference(self):
        self.assertAlmostEqual(measure.gain_db(4.0, 2.0), 20 * math.log10(4.0), places=9)

    def test_source_amplitude(self):
        # -15 dBm into 50 ohm is 56.2 mV peak at the matched port
        self.assertAlmostEqual(measure.source_amplitude(-15) / 2, 0.0562, delta=2e-4)

    def test_rejects_zero(self):
        with self.assertRaises(measure.MeasureError):
            measure.gain_db(0.0, 1.0)


class Compression(unittest.TestCase):
    def test_interpolated_point(self):
        power = [-30, -25, -20, -15, -10]
        gains = [12.0, 12.0, 11.8, 11.4, 10.6]
        # drop crosses 1 dB halfway between -15 (0.6) and -10 (1.4)
        self.assertAlmostEqual(measure.input_compression_dbm(power, gains), -12.5, places=6)

    def test_expansion_then_compression(self):
        power = [-30, -20, -10, 0]
        gains = [12.0, 12.3, 11.5, 9.0]
        self.assertAlmostEqual(measure.input_compression_dbm(power, gains), -10 + 10 * 0.5 / 2.5, places=6)

    def test_never_compresses_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.input_compression_dbm([-30, -20, -10], [12, 12, 11.5])

    def test_falling_power_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.input_compression_dbm([-10, -20, -30], [12, 11, 10])


class NoiseAndMatch(unittest.TestCase):
    def test_noiseless_amplifier_is_zero_db(self):
        self.assertAlmostEqual(measure.noise_figure_db(0.0), 0.0, places=9)

    def test_equal_added_noise_is_3db(self):
        density = math.sqrt(4 * measure.BOLTZMANN * 290 * 50)
        self.assertAlmostEqual(measure.noise_figure_db(density), 10 * math.log10(2), places=9)

    def test_negative_noise_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.noise_figure_db(-1e-9)

    def test_worst_in_band_both_orders(self):
        frequency = np.linspace(2.3e9, 2.6e9, 31)
        rising = np.linspace(0.1, 0.4, 31)
        band = (frequency >= 2.4e9) & (frequency <= 2.48e9)
        expected = 20 * math.log10(rising[band].max())
        self.assertAlmostEqual(measure.worst_in_band_db(frequency, rising, 2.4e9, 2.48e9), expected)
        falling = rising[::-1]
        expected = 20 * math.log10(falling[band].max())
        self.assertAlmostEqual(measure.worst_in_band_db(frequency, falling, 2.4e9, 2.48e9), expected)

    def test_band_not_covered_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.worst_in_band_db([2.3e9, 2.45e9], [0.1, 0.1], 2.4e9, 2.48e9)

    def test_mu_of_matched_isolated_amplifier(self):
        # a unilateral two-port has mu = 1 / |S22|, whatever S11
        mu = measure.stability_mu([0.5], [0.0], [4.0], [0.25])
        self.assertAlmostEqual(float(mu[0]), 4.0, places=9)

    def test_mu_below_one_for_feedback(self):
        mu = measure.stability_mu([0.9], [0.5], [4.0], [0.9])
        self.assertLess(float(mu[0]), 1.0)


class TemperatureCoefficient(unittest.TestCase):
    def test_known_swing(self):
        gains = [3.9, 4.0, 4.1]
        self.assertAlmostEqual(measure.temperature_coefficient_ppm(gains, 125), 0.2 / (4.0 * 125) * 1e6)

    def test_order_does_not_matter(self):
        self.assertEqual(measure.temperature_coefficient_ppm([4.1, 3.9, 4.0], 125),
                         measure.temperature_coefficient_ppm([3.9, 4.0, 4.1], 125))

    def test_negative_gain_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.temperature_coefficient_ppm([4.0, -1.0], 125)


class Files(unittest.TestCase):
    def test_columns_and_complex(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("1 2 1 3 4\n2 5 2 6 7\n")
            path = handle.name
        x, values = measure.read_columns(path, ["a", "b:complex"])
        os.unlink(path)
        self.assertEqual(list(x), [1, 2])
        self.assertEqual(list(values["a"]), [2, 5])
        self.assertEqual(values["b"][1], 6 + 7j)

    def test_garbled_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("1 2 x\n")
            path = handle.name
        with self.assertRaises(measure.MeasureError):
            measure.read_columns(path, ["a"])
        os.unlink(path)

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_columns("/nonexistent/file.txt", ["a"])

    def test_figures(self):
        text = "junk\ncode = 2.100000e+01\nt_done  =  1.8e-06 at= 2\nidle =  -3.6e-03 from=  1e-08 to=  2e-08\n"
        self.assertEqual(measure.read_figures(text, ["code", "t_done", "idle"]),
                         {"code": 21.0, "t_done": 1.8e-6, "idle": -3.6e-3})

    def test_missing_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("code = 3\n", ["code", "t_done"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_figures("code = abc\n", ["code"])


class Window(unittest.TestCase):
    def test_lowest_and_highest_in_db(self):
        low, high = measure.window_db([4.0, 2.0, 3.0])
        self.assertAlmostEqual(low, 6.0206, places=3)
        self.assertAlmostEqual(high, 12.0412, places=3)

    def test_empty_or_dead_sweep_fails(self):
        for gains in ([], [2.0, 0.0]):
            with self.assertRaises(measure.MeasureError):
                measure.window_db(gains)


if __name__ == "__main__":
    unittest.main()
