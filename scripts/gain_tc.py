#!/usr/bin/env python3
"""Gain over temperature with the code frozen at its 27 C calibration."""

import sys

import calibrate
import frontend
import measure

CALIBRATION_TEMP = 27


def main():
    corner = frontend.Corner()
    deck, _ = calibrate.calibration_deck(corner, temp=CALIBRATION_TEMP, gain_window=False)
    log = frontend.run(deck, "calibration", corner.directory)
    code = int(round(measure.read_figures(log, ["code"])["code"]))
    draws = frontend.read_mismatch(log)

    log = frontend.run(frontend.deck(corner, "frozen_sweep", frontend.code_bits(code)), "frozen_sweep", corner.directory)
    if frontend.read_mismatch(log) != draws:
        raise SystemExit("the sweep drew other mismatch than the calibration")
    gains = frontend.read_sweep(log)
    temps = frontend.SWEEP_TEMPS
    if corner.vdd not in frontend.SWEEP_SUPPLIES:
        raise SystemExit(f"the corner's supply {corner.vdd} V is not on the sweep's grid")

    print(f"code = {code}")
    print(f"tc_ppm = {measure.temperature_coefficient_ppm([gains[corner.vdd, temp] for temp in temps], temps[-1] - temps[0]):.6g}")
    for supply in frontend.SUPPLY_RANGE:
        if supply != corner.vdd:
            label = f"{supply:.2f}".replace(".", "v")
            row = [gains[supply, temp] for temp in temps]
            print(f"tc_ppm_{label} = {measure.temperature_coefficient_ppm(row, temps[-1] - temps[0]):.6g}")
    low, high = measure.window_db(list(gains.values()))
    print(f"gain_min_db = {low:.6g}")
    print(f"gain_max_db = {high:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
