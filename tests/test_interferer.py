import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibrate  # noqa: E402
import frontend  # noqa: E402
import interferer  # noqa: E402
import measure  # noqa: E402


class Level(unittest.TestCase):
    def test_default_is_the_rows_level(self):
        self.assertEqual(interferer.interferer_level({}), -10.0)

    def test_scratch_level_read_from_signoff(self):
        self.assertEqual(interferer.interferer_level({"SIGNOFF_INTERFERER_DBM": "-30"}), -30.0)


class WorstShift(unittest.TestCase):
    def test_larger_magnitude_keeps_its_sign(self):
        self.assertEqual(interferer.worst_shift([0.1, -0.4]), -0.4)
        self.assertEqual(interferer.worst_shift([0.3, -0.2]), 0.3)

    def test_nothing_to_compare_fails(self):
        with self.assertRaises(measure.MeasureError):
            interferer.worst_shift([])


class Corner:
    def __init__(self, directory):
        self.vdd, self.temp, self.header, self.netlist, self.process = 1.8, 27.0, "h", "n", "tt"
        self.directory = Path(directory)


class Deck(unittest.TestCase):
    def parameters(self, **options):
        with tempfile.TemporaryDirectory() as directory:
            deck, stop = calibrate.calibration_deck(Corner(directory), gain_window=False, **options)
        lines = deck.splitlines()
        return {line.split()[1].split("=")[0]: float(line.split("=")[1]) for line in lines if line.startswith(".param ")
                and "=" in line and not line.startswith(".param freq")}, stop

    def test_clean_run_has_no_interferer(self):
        values, _ = self.parameters()
        self.assertEqual(values["int_amp"], 0)

    def test_interferer_amplitude_and_offset(self):
        values, stop = self.parameters(interferer_dbm=-10.0, interferer_offset=5e6)
        self.assertAlmostEqual(values["int_amp"], measure.source_amplitude(-10.0))
        self.assertEqual(values["int_offset"], 5e6)
        self.assertAlmostEqual(values["int_amp"] / values["ant_amp"], 10 ** (30 / 20))
        clock_to_q = values["clock_to_q"]
        self.assertGreater(clock_to_q, 0.1e-9)
        self.assertLess(clock_to_q, 2e-9)
        self.assertAlmostEqual(stop, frontend.ENABLE_TIME + (frontend.CAL_CYCLES + 1) * frontend.CLOCK_PERIOD
                               + clock_to_q + 20e-9)


class StrobePairs(unittest.TestCase):
    def test_pair_read_at_each_rising_strobe(self):
        time = np.linspace(0, 2e-6, 2001)
        strobe = np.zeros_like(time)
        for index in range(calibrate.CAL_BITS):
            strobe[(time > (0.7 + 0.28 * index) * 1e-6) & (time < (0.72 + 0.28 * index) * 1e-6)] = 1.8
        det_a = np.full_like(time, 1.0)
        det_b = 1.0 + 1e-3 * time / 1e-6
        columns = [strobe, strobe, det_a, det_b, det_a, det_a]
        with tempfile.TemporaryDirectory() as directory:
            name = "run"
            rows = np.column_stack([value for column in columns for value in (time, column)])
            np.savetxt(Path(directory) / f"loop_nodes_{name}.txt", rows)
            pairs = interferer.strobe_pairs(Corner(directory), name)
        self.assertEqual(len(pairs), calibrate.CAL_BITS)
        for index, pair in enumerate(pairs):
            self.assertAlmostEqual(pair, 0.7 + 0.28 * index, delta=0.002)


if __name__ == "__main__":
    unittest.main()
