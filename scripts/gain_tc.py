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
    deck, _ = calibrate.calibration_deck(corner, temp=CALIBRATION_TEMP, gain_window=False)
    log = frontend.run(deck, "calibration", corner.directory)
    code = int(round(measure.read_figures(log, ["code"])["code"]))
    draws = frontend.read_mismatch(log)

    # the corner's own supply first, for the TC; then both ends of the range
    supplies = [corner.vdd] + [supply for supply in frontend.SUPPLY_RANGE if supply != corner.vdd]
    names = [[f"gain_at_{row}_{index}" for index in range(len(TEMPS))] for row in range(len(supplies))]
    deck = calibrate.small_signal_deck(corner, code, temps=TEMPS, supplies=supplies)
    log = frontend.run(deck, "temperature_sweep", corner.directory)
    gains = measure.read_figures(log, [name for row in names for name in row])
    if frontend.read_mismatch(log) != draws:
        raise SystemExit("the sweep drew other mismatch than the calibration")
    linear = [[gains[name] for name in row] for row in names]
    everything = [gain for row in linear for gain in row]

    print(f"code = {code}")
    print(f"tc_ppm = {measure.temperature_coefficient_ppm(linear[0], TEMPS[-1] - TEMPS[0]):.6g}")
    for supply, row in zip(supplies[1:], linear[1:]):
        label = f"{supply:.2f}".replace(".", "v")
        print(f"tc_ppm_{label} = {measure.temperature_coefficient_ppm(row, TEMPS[-1] - TEMPS[0]):.6g}")
    print(f"gain_min_db = {20 * math.log10(min(everything)):.6g}")
    print(f"gain_max_db = {20 * math.log10(max(everything)):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
