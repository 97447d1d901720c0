import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import calibrate  # noqa: E402
import frontend  # noqa: E402
import measure  # noqa: E402


class Mismatch(unittest.TestCase):
    def log(self, values):
        return "\n".join(f"{probe} = {value:e}" for probe, value in zip(frontend.MISMATCH_PROBES, values))

    def test_reads_every_probe_in_order(self):
        values = [0.01 * (index + 1) for index in range(len(frontend.MISMATCH_PROBES))]
        self.assertEqual(frontend.read_mismatch(self.log(values)), values)

    def test_missing_probe_fails(self):
        values = [0.0] * (len(frontend.MISMATCH_PROBES) - 1)
        with self.assertRaises(measure.MeasureError):
            frontend.read_mismatch(self.log(values))


class Corner(unittest.TestCase):
    def test_outside_signoff_fails(self):
        with self.assertRaises(SystemExit):
            frontend.Corner({})

    def test_missing_header_fails(self):
        environ = {"SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "/nonexistent/header.spice",
                   "SIGNOFF_NETLIST": "/nonexistent/cells.spice", "SIGNOFF_DIR": "/tmp",
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"}
        with self.assertRaises(SystemExit):
            frontend.Corner(environ)


class KitCells(unittest.TestCase):
    def test_buffer_and_inverter_copied(self):
        with tempfile.TemporaryDirectory() as directory:
            text = frontend.write_kit_cells(Path(directory)).read_text()
        for cell in frontend.KIT_CELLS:
            self.assertIn(f".subckt {cell} ", text)
        self.assertEqual(text.count(".ends"), len(frontend.KIT_CELLS))


class SupplyStep(unittest.TestCase):
    def test_supply_and_high_bits_move_together(self):
        lines = calibrate.supply_lines(5, 1.98).splitlines()
        self.assertIn("alter vdd dc=1.98", lines)
        self.assertIn("alter ven dc=1.98", lines)
        self.assertEqual([line for line in lines if line.startswith("alter vcode")],
                         ["alter vcode0 dc=1.98", "alter vcode1 dc=0", "alter vcode2 dc=1.98",
                          "alter vcode3 dc=0", "alter vcode4 dc=0"])

    def test_sweep_deck_names_each_supply_and_temperature(self):
        with tempfile.TemporaryDirectory() as directory:
            corner = type("CornerStub", (), {"vdd": 1.8, "header": "h", "netlist": "n", "directory": Path(directory)})()
            deck = calibrate.small_signal_deck(corner, 16, temps=(-40, 85), supplies=[1.8, 1.62])
        for name in ("gain_at_0_0", "gain_at_0_1", "gain_at_1_0", "gain_at_1_1"):
            self.assertIn(f"print {name}", deck)
        self.assertLess(deck.index("alter vdd dc=1.8"), deck.index("gain_at_0_0"))
        self.assertLess(deck.index("alter vdd dc=1.62"), deck.index("gain_at_1_0"))


class SteppedPower(unittest.TestCase):
    def synthetic(self, compression_dbm):
        time = np.arange(0, calibrate.STEP_START + len(calibrate.STEP_POWERS_DBM) * calibrate.STEP_TIME, 10e-12)
        value = np.zeros_like(time)
        for index, power in enumerate(calibrate.STEP_POWERS_DBM):
            start = calibrate.STEP_START + index * calibrate.STEP_TIME
            inside = (time >= start) & (time < start + calibrate.STEP_TIME)
            # a gain of 4 that falls by 1 dB at compression_dbm and by 1 dB a further dB above it
            drop_db = max(0.0, power - compression_dbm + 1.0)
            amplitude = measure.source_amplitude(power) / 2 * 4 * 10 ** (-drop_db / 20)
            value[inside] = amplitude * np.sin(2 * math.pi * frontend.FREQUENCY * time[inside])
        return time, value

    def test_gain_and_compression_recovered(self):
        time, value = self.synthetic(-6.0)
        powers, gains = calibrate.step_gains(time, value)
        self.assertAlmostEqual(gains[0], 20 * math.log10(4), delta=0.02)
        self.assertAlmostEqual(measure.input_compression_dbm(powers, gains), -6.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
