import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402
import noise_contributors  # noqa: E402

# A noise plot in ngspice's print format: the source at 17 C (290 K) with 1e-9 V/rtHz at the
# output, M1 with 2e-9 in all (its drain part 1.8e-9), a kit resistor whose body and heads
# give 1e-9 each, and a plain resistor of 0.5e-9.
PLOT = """frequency = 2.440000e+09
onoise_spectrum = 3.000000e-09
onoise.m.xlna.xm1.msky130_fd_pr__nfet_01v8 = 2.000000e-09
onoise.m.xlna.xm1.msky130_fd_pr__nfet_01v8.id = 1.800000e-09
onoise.m.xlna.xm1.msky130_fd_pr__nfet_01v8.1overf = 3.000000e-10
onoise_r.xlna.xrl1.x0.rbody = 1.000000e-09
onoise_r.xlna.xrl1.x0.rbody_thermal = 1.000000e-09
onoise_r.xlna.xrl1.x0.rhead = 1.000000e-09
onoise_r.xloads.xlg.r1 = 5.000000e-10
onoise_r.xloads.xlg.r1_thermal = 5.000000e-10
onoise_rs = 1.000000e-09
onoise_rs_thermal = 1.000000e-09
"""


class Shares(unittest.TestCase):
    def test_known_shares_largest_first(self):
        ranked = noise_contributors.shares(PLOT, 16.85)
        self.assertEqual([name for name, _ in ranked], ["xlna.xm1", "xlna.xrl1", "xloads.xlg.r1"])
        values = [value for _, value in ranked]
        self.assertAlmostEqual(values[0], 4.0, places=6)
        self.assertAlmostEqual(values[1], 2.0, places=6)
        self.assertAlmostEqual(values[2], 0.25, places=6)

    def test_source_referred_to_290_kelvin(self):
        hot = dict(noise_contributors.shares(PLOT, 85.0))
        self.assertAlmostEqual(hot["xlna.xm1"], 4.0 * 358.15 / 290.0, places=6)

    def test_diffusion_resistor_with_its_diodes(self):
        lines = [
            "onoise_r.xlna.x152.r0 = 1.000000e-09",
            "onoise_r.xlna.x152.r0_thermal = 1.000000e-09",
            "onoise_d.xlna.x152.xd0.dsky130_fd_pr__diode_pw2nd_05v5 = 1.000000e-09",
            "onoise_d.xlna.x152.xd0.dsky130_fd_pr__diode_pw2nd_05v5_id = 1.000000e-09",
            "onoise_d.xlna.x152.xd1.dsky130_fd_pr__diode_pw2nd_05v5_rs = 1.000000e-09",
        ]
        ranked = dict(noise_contributors.shares(PLOT + "\n".join(lines) + "\n", 16.85))
        self.assertAlmostEqual(ranked["xlna.x152"], 3.0, places=6)
        self.assertNotIn("xlna.x152.r0", ranked)

    def test_kit_diode(self):
        lines = [
            "onoise_d.xsw.xdn.dsky130_fd_pr__diode_pw2nd_05v5 = 1.000000e-09",
            "onoise_d.xsw.xdn.dsky130_fd_pr__diode_pw2nd_05v5_id = 1.000000e-09",
            "onoise_d.xsw.xdn.dsky130_fd_pr__diode_pw2nd_05v5_rs = 1.000000e-09",
        ]
        ranked = dict(noise_contributors.shares(PLOT + "\n".join(lines) + "\n", 16.85))
        self.assertAlmostEqual(ranked["xsw.xdn"], 1.0, places=6)

    def test_missing_source_fails(self):
        text = "\n".join(line for line in PLOT.splitlines() if not line.startswith("onoise_rs"))
        with self.assertRaises(measure.MeasureError):
            noise_contributors.shares(text, 27.0)

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            noise_contributors.shares(PLOT.replace("2.000000e-09", "2.0e-0x9"), 27.0)


if __name__ == "__main__":
    unittest.main()
