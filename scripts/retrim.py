#!/usr/bin/env python3
"""One calibration at an end of the temperature and supply ranges, then the gain over both with the code frozen."""

import math
import os
import subprocess
import sys

import calibrate
import frontend
import measure
import model

# the ends whose frozen code reads lowest and highest over the ranges
TRIMS = ((-40.0, 1.98), (85.0, 1.62))
# make retrim-ends (--at trim_set=5): every end of the ranges and the middle
ALL_TRIMS = ((-40.0, 1.62), (-40.0, 1.98), (85.0, 1.62), (85.0, 1.98), (27.0, 1.8))
MODEL = frontend.ROOT / "scripts" / "model.py"


def label(temp, vdd):
    """m40c_1v98 for -40 C and 1.98 V, as the model bench names its trims."""
    sign = "m" if temp < 0 else "p"
    return f"{sign}{abs(temp):.0f}c_{vdd:.2f}".replace(".", "v")


def trims_asked(environ=os.environ):
    """signoff hands --at trim_set=5 over as 5.0."""
    text = environ.get("SIGNOFF_TRIM_SET", "2")
    try:
        count = float(text)
    except ValueError:
        raise SystemExit(f"trim_set is 2 or 5, not {text}")
    if count not in (2, 5):
        raise SystemExit(f"trim_set is 2 or 5, not {text}")
    return TRIMS if count == 2 else ALL_TRIMS


def model_error(transistor, model):
    """Worst difference in dB between the model's and the transistors' window, over the trims both ran."""
    errors = [abs(model[name] - value) for name, value in transistor.items() if name in model]
    if not errors:
        raise measure.MeasureError("the model ran none of these trims")
    return max(errors)


def run_model(directory):
    """The model bench in this run folder; its window after each of its trims."""
    result = subprocess.run([sys.executable, str(MODEL)], cwd=frontend.ROOT, stdin=subprocess.DEVNULL,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (directory / "model.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"the model bench failed:\n{result.stdout[-2000:]}")
    names = [f"retrim_gain_{kind}_db_{label(temp, vdd)}" for temp, vdd in model.TRIM_CONDITIONS for kind in ("min", "max")]
    return measure.read_figures(result.stdout, names)


def main():
    corner = frontend.Corner()
    directory = corner.directory
    lowest, highest = [], []
    windows = {}
    for temp, vdd in trims_asked():
        name = label(temp, vdd)
        deck, _ = calibrate.calibration_deck(corner, temp=temp, supply=vdd, gain_window=False)
        log = frontend.run(deck, f"calibration_{name}", directory)
        code = int(round(measure.read_figures(log, ["code"])["code"]))
        draws = frontend.read_mismatch(log)

        sweep = frontend.deck(corner, "frozen_sweep", {"supply": vdd, "run_temp": temp, **frontend.code_bits(code)})
        log = frontend.run(sweep, f"frozen_sweep_{name}", directory)
        if frontend.read_mismatch(log) != draws:
            raise SystemExit("the sweep drew other mismatch than the calibration")
        landed = measure.read_figures(log, ["gain_here"])["gain_here"]
        low, high = measure.window_db(list(frontend.read_sweep(log).values()))
        lowest.append(low)
        highest.append(high)
        windows[f"retrim_gain_min_db_{name}"] = low
        windows[f"retrim_gain_max_db_{name}"] = high

        print(f"retrim_code_{name} = {code}")
        print(f"retrim_landed_db_{name} = {20 * math.log10(landed):.6g}")
        print(f"retrim_min_db_{name} = {low:.6g}")
        print(f"retrim_max_db_{name} = {high:.6g}")

    model = run_model(directory)
    for name, value in windows.items():
        if name in model:
            print(f"model_{name} = {model[name]:.6g}")
    print(f"retrim_min_db = {min(lowest):.6g}")
    print(f"retrim_max_db = {max(highest):.6g}")
    print(f"model_error_db = {model_error(windows, model):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
