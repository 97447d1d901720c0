#!/usr/bin/env python3
"""Calibration with a signal at the antenna, against a clean calibration."""

import os
import sys

import calibrate
import frontend
import measure

INTERFERER_DBM = -10.0
INTERFERER_OFFSETS = {"1mhz": 1e6, "5mhz": 5e6}


def interferer_level(environ=os.environ):
    """Level at the antenna; --at interferer_dbm=LEVEL moves it in scratch runs only."""
    text = environ.get("SIGNOFF_INTERFERER_DBM")
    return INTERFERER_DBM if text is None else float(text)


def worst_shift(shifts):
    """The shift of larger magnitude, sign kept; the first one on a tie."""
    if not shifts:
        raise measure.MeasureError("no shifts to compare")
    return max(shifts, key=abs)


def calibrate_once(corner, name, power_dbm=None, offset=1e6):
    deck, _ = calibrate.calibration_deck(corner, gain_window=False, interferer_dbm=power_dbm, interferer_offset=offset)
    log = frontend.run(deck, name, corner.directory)
    code = int(round(measure.read_figures(log, ["code"])["code"]))
    (corner.directory / "loop_nodes.txt").replace(corner.directory / f"loop_nodes_{name}.txt")
    return code, frontend.read_mismatch(log)


def strobe_pairs(corner, name):
    """Detector B less detector A at each strobe, in mV."""
    levels = calibrate.strobe_levels(corner.directory / f"loop_nodes_{name}.txt", corner.vdd)
    return [levels[f"det_diff_strobe{index}_mv"] for index in range(1, calibrate.CAL_BITS + 1)]


def ac_figures(corner, code, draws):
    log = frontend.run(frontend.deck(corner, "interferer_ac", frontend.code_bits(code)), f"ac_code{code}", corner.directory)
    if frontend.read_mismatch(log) != draws:
        raise SystemExit("the .ac deck drew other mismatch than the calibration")
    return measure.read_figures(log, ["gain_db", "iso_ant_loaded_db", "cal_to_rf_db"])


def main():
    corner = frontend.Corner()
    level = interferer_level()

    runs = {"clean": calibrate_once(corner, "clean")}
    for label, offset in INTERFERER_OFFSETS.items():
        runs[label] = calibrate_once(corner, f"interferer_{label}", level, offset)
    draws = runs["clean"][1]
    if any(run[1] != draws for run in runs.values()):
        raise SystemExit("the calibrations drew different mismatch")

    figures = {}
    for code in sorted({run[0] for run in runs.values()}):
        figures[code] = ac_figures(corner, code, draws)

    clean_code = runs["clean"][0]
    results = {"interferer_dbm": level}
    for label, (code, _) in runs.items():
        results[f"code_{label}"] = code
        results[f"gain_{label}_db"] = figures[code]["gain_db"]
    shifts = []
    for label in INTERFERER_OFFSETS:
        shift = results[f"gain_{label}_db"] - results["gain_clean_db"]
        results[f"cal_interferer_{label}_db"] = shift
        shifts.append(shift)
    results["cal_interferer_db"] = worst_shift(shifts)
    results["iso_ant_loaded_db"] = figures[clean_code]["iso_ant_loaded_db"]
    results["cal_to_rf_db"] = figures[clean_code]["cal_to_rf_db"]
    for label in runs:
        name = label if label == "clean" else f"interferer_{label}"
        for index, pair in enumerate(strobe_pairs(corner, name), start=1):
            results[f"pair_{label}_strobe{index}_mv"] = pair
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
