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
                   "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27", "SIGNOFF_PROCESS": "tt"}
        with self.assertRaises(SystemExit) as raised:
            frontend.Corner(environ)
        self.assertIn("/nonexistent/header.spice", str(raised.exception))


class KitCells(unittest.TestCase):
    def test_buffer_and_inverter_copied(self):
        with tempfile.TemporaryDirectory() as directory:
            text = frontend.write_kit_cells(Path(directory)).read_text()
        for cell in frontend.KIT_CELLS:
            self.assertIn(f".subckt {cell} ", text)
        self.assertEqual(text.count(".ends"), len(frontend.KIT_CELLS))


class PlainDecks(unittest.TestCase):
    def corner(self, directory):
        return type("CornerStub", (), {"vdd": 1.8, "temp": 27.0, "header": "h", "netlist": "n",
                                       "directory": Path(directory)})()

    def test_parameters_go_ahead_of_the_circuit(self):
        with tempfile.TemporaryDirectory() as directory:
            deck = frontend.deck(self.corner(directory), "frozen_sweep", {"supply": 1.62, **frontend.code_bits(5)})
        lines = deck.splitlines()
        self.assertTrue(lines[0].startswith("Gain of the front end"))
        self.assertIn(".param supply=1.62", lines)
        self.assertNotIn(".param supply=1.8", lines)
        self.assertIn(".param run_temp=27", lines)
        self.assertIn(".csparam code_b0={code_b0}", lines)
        self.assertEqual([line for line in lines if line.startswith(".param code_b")],
                         [".param code_b0=1", ".param code_b1=0", ".param code_b2=1", ".param code_b3=0", ".param code_b4=0"])
        self.assertLess(deck.index(".param supply"), deck.index("Xfe ant"))

    def test_root_is_filled_in(self):
        with tempfile.TemporaryDirectory() as directory:
            deck = frontend.deck(self.corner(directory), "calibration", {})
        self.assertNotIn("$ROOT", deck)
        self.assertIn(f'simulation="{frontend.ROOT}/build/cosim/', deck)

    def test_missing_deck_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(SystemExit):
                frontend.deck(self.corner(directory), "nodeck", {})

    def test_code_out_of_range_fails(self):
        with self.assertRaises(ValueError):
            frontend.code_bits(32)


class InitialState(unittest.TestCase):
    RAW = ("Title: ramp\nPlotname: Transient Analysis\nNo. Variables: 5\nNo. Points: 2\nVariables:\n"
           "\t0\ttime\ttime\n\t1\tv(vdd)\tvoltage\n\t2\tv(xfe.xdetectors.gbias)\tvoltage\n"
           "\t3\tv(m.xfe.xm1.msky130_fd_pr__nfet_01v8#body)\tvoltage\n\t4\ti(vdd)\tcurrent\nValues:\n"
           " 0\t3.9e-04\n\t1.62\n\t0.5\n\t0.0\n\t-1e-06\n\n"
           " 1\t4.0e-04\n\t1.62\n\t0.51\n\t0.0\n\t-1e-06\n")

    def test_last_point_of_each_node(self):
        self.assertEqual(frontend.initial_conditions(self.RAW), ".ic v(xfe.xdetectors.gbias)=0.51\n")

    def test_cut_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            frontend.initial_conditions(self.RAW[:-8])


class Sweep(unittest.TestCase):
    def log(self, skip=None):
        lines = []
        for row, supply in enumerate(frontend.SWEEP_SUPPLIES):
            for column, temp in enumerate(frontend.SWEEP_TEMPS):
                if (supply, temp) != skip:
                    lines.append(f"gain_at_{10 * row + column} = {supply * 10 + temp / 100:.6g}")
        return "\n".join(lines)

    def test_each_point_read_at_its_supply_and_temperature(self):
        gains = frontend.read_sweep(self.log())
        self.assertEqual(len(gains), len(frontend.SWEEP_SUPPLIES) * len(frontend.SWEEP_TEMPS))
        self.assertAlmostEqual(gains[1.98, -40], 19.4)
        self.assertAlmostEqual(gains[1.62, 85], 17.05)

    def test_missing_point_fails(self):
        with self.assertRaises(measure.MeasureError):
            frontend.read_sweep(self.log(skip=(1.8, 35)))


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


LIBERTY = """library ("sample") {
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("Q") {
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.03");
                    values("0.30, 0.50", \\
                        "0.40, 0.60");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.03");
                    values("0.20, 0.40", \\
                        "0.30, 0.50");
                }
                related_pin : "CLK";
                timing_type : "rising_edge";
            }
            timing () {
                cell_fall ("del_1_2_2") {
                    index_1("0.1, 0.2");
                    index_2("0.01, 0.03");
                    values("0.90, 0.90", \\
                        "0.90, 0.90");
                }
                related_pin : "RESET_B";
                timing_type : "clear";
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfstp_1") {
    }
}
"""


class ClockToOutput(unittest.TestCase):
    def liberty(self, directory, text=LIBERTY):
        path = Path(directory) / "sample.lib"
        path.write_text(text)
        return path

    def test_slower_edge_interpolated_at_slew_and_load(self):
        with tempfile.TemporaryDirectory() as directory:
            delay = frontend.clock_to_output(self.liberty(directory), transition_ns=0.15, load_pf=0.02)
        self.assertAlmostEqual(delay, 0.45e-9)    # fall: 0.35 at 0.1 ns, 0.55 at 0.2 ns

    def test_reset_arc_is_not_counted(self):
        with tempfile.TemporaryDirectory() as directory:
            delay = frontend.clock_to_output(self.liberty(directory), transition_ns=0.2, load_pf=0.03)
        self.assertAlmostEqual(delay, 0.60e-9)

    def test_cell_without_clock_arcs_fails(self):
        with tempfile.TemporaryDirectory() as directory:
            with self.assertRaises(SystemExit):
                frontend.clock_to_output(self.liberty(directory), cell="sky130_fd_sc_hd__dfstp_1")
            with self.assertRaises(SystemExit):
                frontend.clock_to_output(self.liberty(directory), cell="sky130_fd_sc_hd__nocell")

    def test_nearest_supply_then_temperature(self):
        self.assertEqual(frontend.liberty_path("ss", 1.62, -40).name, "sky130_fd_sc_hd__ss_n40C_1v60.lib")
        self.assertEqual(frontend.liberty_path("ss", 1.62, 85).name, "sky130_fd_sc_hd__ss_100C_1v60.lib")
        self.assertEqual(frontend.liberty_path("ff", 1.98, 85).name, "sky130_fd_sc_hd__ff_100C_1v95.lib")
        self.assertEqual(frontend.liberty_path("tt", 1.8, 27).name, "sky130_fd_sc_hd__tt_025C_1v80.lib")

    def test_process_without_liberty_fails(self):
        with self.assertRaises(SystemExit):
            frontend.liberty_path("zz", 1.8, 27)

    def test_kit_flop_at_the_corners(self):
        delays = [frontend.clock_to_output(frontend.liberty_path(process, vdd, temp))
                  for process, vdd, temp in (("ff", 1.98, 85), ("tt", 1.8, 27), ("ss", 1.62, 85))]
        self.assertEqual(delays, sorted(delays))
        self.assertTrue(0.2e-9 < delays[0] and delays[-1] < 1.5e-9)


if __name__ == "__main__":
    unittest.main()
