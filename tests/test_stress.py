import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import stress  # noqa: E402

NETLIST = """* two levels, as the front end instantiates its blocks
.subckt lna_core rf drain bias vdd vss
xm1 cas rf vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4
+ as=1 ad=1 ps=1 pd=1
XMC drain bias cas vss sky130_fd_pr__nfet_01v8 w=10 l=0.15  ; cascode
xr drain vdd vss sky130_fd_pr__res_high_po_5p73 l=6
.ends lna_core
.subckt antenna_switch ant rf sel vss
xs ant sel rf vss sky130_fd_pr__nfet_01v8 w=200 l=0.15
.ends
.subckt front ant drain vdd vss
xsw ant rf sel vss antenna_switch
xlna rf drain sel vdd vss lna_core
xbuf a vss vss vdd vdd sel sky130_fd_sc_hd__buf_2
.ends front
"""
DECK = "title\nxfe ant drain vdd 0 front\nvdd vdd 0 1.8\n"


def devices():
    return stress.block_mosfets(stress.top_instances(DECK), stress.read_subcircuits(NETLIST))


class Netlist(unittest.TestCase):
    def test_terminals_reach_the_top(self):
        found = {path: (block, terminals) for path, block, terminals in devices()}
        self.assertEqual(sorted(found), ["xfe.xlna.xm1", "xfe.xlna.xmc", "xfe.xsw.xs"])
        block, terminals = found["xfe.xlna.xm1"]
        self.assertEqual(block, "lna_core")
        self.assertEqual(terminals, {"d": "xfe.xlna.cas", "g": "xfe.rf", "s": "0", "b": "0"})
        self.assertEqual(found["xfe.xlna.xmc"][1]["d"], "drain")
        self.assertEqual(found["xfe.xsw.xs"][1], {"d": "ant", "g": "xfe.sel", "s": "xfe.rf", "b": "0"})

    def test_missing_block_fails(self):
        with self.assertRaises(measure.MeasureError):
            stress.block_mosfets(stress.top_instances(DECK), stress.read_subcircuits(NETLIST),
                                 blocks=("lna_core", "cal_pad"))

    def test_wrong_port_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            stress.block_mosfets(stress.top_instances("t\nxfe ant drain 0 front\n"), stress.read_subcircuits(NETLIST))


class Peaks(unittest.TestCase):
    def setUp(self):
        # Three 1 ns steps of a 2.44 GHz tone of 0.1, 0.2 and 0.4 V on the drain, which sits at 1.8 V.
        # The cascode gate and the switch gate sit at 1.8 V, the cascode source at 1.0 V and rf at 50 mV.
        self.time = np.linspace(0, 3e-9, 3001)
        amplitude = np.select([self.time < 1e-9, self.time < 2e-9], [0.1, 0.2], 0.4)
        self.columns = {
            "drain": 1.8 + amplitude * np.sin(2 * np.pi * 2.44e9 * self.time),
            "xfe.xlna.cas": np.full_like(self.time, 1.0),
            "xfe.rf": np.full_like(self.time, 0.05),
            "xfe.sel": np.full_like(self.time, 1.8),
            "ant": np.zeros_like(self.time),
        }
        self.steps = [(0, 1e-9), (1e-9, 2e-9), (2e-9, 3e-9)]
        self.peaks = stress.step_peaks(self.time, self.columns, devices(), self.steps)

    def test_known_peaks(self):
        np.testing.assert_allclose(self.peaks[("xfe.xlna.xmc", "ds")], [0.9, 1.0, 1.2], atol=2e-3)
        np.testing.assert_allclose(self.peaks[("xfe.xlna.xmc", "gd")], [0.1, 0.2, 0.4], atol=2e-3)
        np.testing.assert_allclose(self.peaks[("xfe.xlna.xmc", "db")], [1.9, 2.0, 2.2], atol=2e-3)
        np.testing.assert_allclose(self.peaks[("xfe.xsw.xs", "gs")], [1.75, 1.75, 1.75])

    def test_worst_pair(self):
        value, path, pair = stress.worst(self.peaks, stress.RATED_PAIRS, 2)
        self.assertEqual((path, pair), ("xfe.xsw.xs", "gd"))
        self.assertAlmostEqual(value, 1.8)
        value, path, pair = stress.worst(self.peaks, ("db",), 2)
        self.assertEqual((path, pair), ("xfe.xlna.xmc", "db"))
        self.assertAlmostEqual(value, 2.2, delta=2e-3)

    def test_safe_input(self):
        powers = [-12, -11, -10]
        self.assertEqual(stress.safe_input_dbm(powers, self.peaks, rating=1.98), -10)
        self.assertEqual(stress.safe_input_dbm(powers, self.peaks, pairs=("db",), rating=1.98), -12)
        self.assertEqual(stress.safe_input_dbm(powers, self.peaks, pairs=("db",), rating=2.1), -11)
        self.assertIsNone(stress.safe_input_dbm(powers, self.peaks, pairs=("db",), rating=1.5))

    def test_falling_powers_fail(self):
        with self.assertRaises(measure.MeasureError):
            stress.safe_input_dbm([-10, -11, -12], self.peaks)

    def test_missing_node_fails(self):
        del self.columns["xfe.xlna.cas"]
        with self.assertRaises(measure.MeasureError):
            stress.step_peaks(self.time, self.columns, devices(), self.steps)


class RawFile(unittest.TestCase):
    def write(self, points, count=None, cut=0):
        names = ["time", "v(drain)", "v(xfe.rf)"]
        header = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\n"
                  f"No. Variables: {count or len(names)}\nNo. Points: {len(points)}\nVariables:\n"
                  + "".join(f"\t{index}\t{name}\tvoltage\n" for index, name in enumerate(names)) + "Binary:\n")
        data = np.asarray(points, dtype="<f8").tobytes()
        path = Path(self.folder.name) / "test.raw"
        path.write_bytes(header.encode() + data[:len(data) - cut])
        return path

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_columns_by_node(self):
        time, columns = stress.read_raw(self.write([[0, 1.8, 0.1], [1e-9, 1.9, -0.2]]))
        np.testing.assert_array_equal(time, [0, 1e-9])
        np.testing.assert_array_equal(columns["drain"], [1.8, 1.9])
        np.testing.assert_array_equal(columns["xfe.rf"], [0.1, -0.2])

    def test_truncated_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            stress.read_raw(self.write([[0, 1.8, 0.1], [1e-9, 1.9, -0.2]], cut=8))

    def test_wrong_variable_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            stress.read_raw(self.write([[0, 1.8, 0.1], [1e-9, 1.9, -0.2]], count=4))

    def test_missing_file_fails(self):
        with self.assertRaises(measure.MeasureError):
            stress.read_raw(Path(self.folder.name) / "none.raw")


if __name__ == "__main__":
    unittest.main()
