import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+")

# Junction rule of every cell: each finger end is a 0.29 um contacted diffusion strip,
# so as = ad = 0.29*W and ps = pd = 2*W + 0.58*nf.
STRIP_UM = 0.29


def mosfets(path):
    """Instance name and parameters of each MOSFET in a SPICE file, continuation lines joined."""
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower().startswith("x") and any(MOSFET.fullmatch(word) for word in words):
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            yield words[0], {key: float(value) for key, value in parameters.items()}


def geometry_errors(name, parameters):
    missing = [key for key in ("w", "l", "as", "ad", "ps", "pd") if key not in parameters]
    if missing:
        return [f"{name}: no {' '.join(missing)}"]
    width = parameters["w"]
    fingers = parameters.get("nf", 1)
    errors = []
    for key in ("ps", "pd"):
        if parameters[key] < width:
            errors.append(f"{name}: {key} {parameters[key]} is less than w {width}")
    expected = {"as": STRIP_UM * width, "ad": STRIP_UM * width,
                "ps": 2 * width + 2 * STRIP_UM * fingers, "pd": 2 * width + 2 * STRIP_UM * fingers}
    for key, value in expected.items():
        if abs(parameters[key] - value) > 0.01 * value + 0.005:
            errors.append(f"{name}: {key} {parameters[key]} against {value:.4g} by the rule")
    return errors


class JunctionRule(unittest.TestCase):
    def test_every_mosfet_follows_the_rule(self):
        files = sorted((ROOT / "cells").glob("*.spice")) + sorted((ROOT / "tb").glob("*.spice"))
        self.assertTrue(files)
        errors = []
        for path in files:
            for name, parameters in mosfets(path):
                errors += [f"{path.name} {error}" for error in geometry_errors(name, parameters)]
        self.assertEqual(errors, [])

    def test_short_perimeter_is_caught(self):
        errors = geometry_errors("xfol", {"w": 120, "l": 1, "nf": 12, "as": 34.8, "ad": 34.8, "ps": 4.06, "pd": 247})
        self.assertTrue(any("ps 4.06 is less than w" in error for error in errors))

    def test_missing_junction_is_caught(self):
        self.assertEqual(geometry_errors("xm", {"w": 2, "l": 0.15, "as": 0.58, "ad": 0.58, "ps": 4.58}),
                         ["xm: no pd"])

    def test_rule_holds_for_a_multi_finger_device(self):
        self.assertEqual(geometry_errors("xm1", {"w": 210, "l": 0.15, "nf": 84, "as": 60.9, "ad": 60.9,
                                                 "ps": 468.72, "pd": 468.72}), [])


if __name__ == "__main__":
    unittest.main()
