import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import merge_fingers  # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"

EXTRACTED = f"""* pair, extracted by Magic
.subckt pair d s g vss
X0 d g s vss {NFET} ad=0.4 pd=3 as=0.7 ps=5 w=2 l=0.15
X1 s g d vss {NFET} ad=0.4 pd=3 as=0.4 ps=3 w=2 l=0.15
X2 d vss s vss {NFET} ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15
X3 d s sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 d vss 1.5e-15
.ends pair
"""

SCHEMATIC = f"""* pair
.subckt pair d s g vss
xmain d g s vss {NFET} w=4 l=0.15 nf=2   ; two fingers
xoff s vss d vss {NFET} w=1 l=0.15 nf=1
.ends pair
"""


def devices(lines):
    parsed = {}
    for line in lines:
        name, nets, model, params = merge_fingers.split_device(line)
        parsed[name] = (nets, model, params)
    return parsed


class MergeTest(unittest.TestCase):
    def test_fingers_merged_per_side(self):
        _, merged, others, _ = merge_fingers.merge(EXTRACTED.splitlines())
        self.assertEqual(len(merged), 2)
        found = [entry for entry in devices(merged).values() if entry[0][1] == "g"]
        self.assertEqual(len(found), 1)
        nets, _, params = found[0]
        self.assertEqual(nets, ["d", "g", "s", "vss"])
        self.assertAlmostEqual(float(params["w"]), 4)
        self.assertEqual(params["nf"], "2")
        # X1 runs the other way round, so its as lies on d and its ad on s
        self.assertAlmostEqual(float(params["ad"]), 0.8)
        self.assertAlmostEqual(float(params["as"]), 1.1)
        self.assertAlmostEqual(float(params["pd"]), 6)
        self.assertAlmostEqual(float(params["ps"]), 8)
        self.assertEqual(len(others), 2)

    def test_names_and_orientation_from_schematic(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "pair.spice"
            path.write_text(SCHEMATIC)
            names = merge_fingers.schematic_names(path, "pair")
        _, merged, _, _ = merge_fingers.merge(EXTRACTED.splitlines(), names)
        parsed = devices(merged)
        self.assertEqual(sorted(parsed), ["xmain", "xoff"])
        self.assertEqual(parsed["xoff"][0], ["s", "vss", "d", "vss"])
        self.assertAlmostEqual(float(parsed["xoff"][2]["ad"]), 0.2)

    def test_other_gate_or_length_not_merged(self):
        text = EXTRACTED.replace("X1 s g d vss", "X1 s vss d vss").replace("w=1 l=0.15", "w=2 l=0.15")
        _, merged, _, _ = merge_fingers.merge(text.splitlines())
        self.assertEqual(len(merged), 2)
        text = EXTRACTED.replace("as=0.4 ps=3 w=2 l=0.15", "as=0.4 ps=3 w=2 l=0.3")
        _, merged, _, _ = merge_fingers.merge(text.splitlines())
        self.assertEqual(len(merged), 3)

    def test_garbled_input_fails(self):
        for text in (EXTRACTED.replace("ad=0.4 pd=3 as=0.7", "ad=0.4 pd 3 as=0.7"),
                     EXTRACTED.replace(".subckt pair d s g vss\n", ""),
                     EXTRACTED.replace("Cw0 d vss 1.5e-15", "Q1 d g s npn"),
                     EXTRACTED.replace(" w=1 l=0.15", " l=0.15")):
            with self.assertRaises(merge_fingers.NetlistError):
                merge_fingers.merge(text.splitlines())


if __name__ == "__main__":
    unittest.main()
