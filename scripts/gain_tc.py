#!/usr/bin/env python3
"""Gain over temperature with the code frozen at its 27 C calibration."""

import math
import sys

import calibrate
import frontend
import measure

CALIBRATION_TEMP = 27
TEMPS = (-40, -15, 10, 35, 60, 85)


def main():
    corner = frontend.Corner()
    deck, _ = calibrate.calibration_deck(corner, temp=CALIBRATION_TEMP)
    log = frontend.run(deck, "calibration", corner.directory)
    code = int(round(measure.read_figures(log, ["code"])["code"]))
    draws = frontend.read_mismatch(log)

    names = [f"gain_at_{index}" for index in range(len(TEMPS))]
    log = frontend.run(calibrate.small_signal_deck(corner, code, temps=TEMPS), "temperature_sweep", corner.directory)
    gains = measure.read_figures(log, names)
    if frontend.read_mismatch(log) != draws:
        raise SystemExit("the sweep drew other mismatch than the calibration")
    linear = [gains[name] for name in names]

    print(f"code = {code}")
    print(f"tc_ppm = {measure.temperature_coefficient_ppm(linear, TEMPS[-1] - TEMPS[0]):.6g}")
    print(f"gain_min_db = {20 * math.log10(min(linear)):.6g}")
    print(f"gain_max_db = {20 * math.log10(max(linear)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
