#!/usr/bin/env python3
"""Calibration of the whole front end with its state machine, then its small-signal figures."""

import math
import os
import sys

import numpy as np

import frontend
import measure

SETTLE_AFTER_DONE = 150e-9
GAIN_WINDOW = 100e-9
STEP_POWERS_DBM = np.arange(-36.0, 7.0, 2.0)    # the stepped tone of small_signal.sp
STEP_TIME = 5e-9
STEP_START = 20e-9
CAL_TARGET_DB = 12.0
LOOP_NODES = ("strobe_logic", "decision", "xfe.det_a", "xfe.det_b", "xfe.nbias", "xfe.xlna.gate")
CAL_BITS = 5
TRANSIENT_MAX_STEP = 20e-12    # 40 ps moved the first strobe's pair by 0.8 mV and the tt code from 15 to 18

# SLOW SUPPLY RAMP AHEAD OF THE CALIBRATION (make ramp-cal, --at supply_ramp=1)
RAMP_TIME = 100e-6
RAMP_WAIT = 300e-6    # vdd final to the calibration's start, en follows ENABLE_TIME later
RAMP_MAX_STEP = 20e-9


def calibration_deck(corner, temp=None, supply=None, gain_window=True, interferer_dbm=None, interferer_offset=1e6,
                     initial_state=""):
    """benches/frontend/calibration.sp at the corner, or at another temperature and supply of its process.

    interferer_dbm puts a second tone at the antenna, interferer_offset above the calibration tone.
    initial_state holds .ic lines, written to the run folder where the deck includes them.
    """
    (corner.directory / "initial_state.ic").write_text(initial_state)
    run_temp = corner.temp if temp is None else temp
    run_vdd = corner.vdd if supply is None else supply
    clock_to_q = frontend.clock_to_output(frontend.liberty_path(corner.process, run_vdd, run_temp))
    # done comes at most CAL_CYCLES periods and the clock to output after en; one period more leaves
    # room for the output bridge's edge
    stop = frontend.ENABLE_TIME + (frontend.CAL_CYCLES + 1) * frontend.CLOCK_PERIOD + clock_to_q
    stop += SETTLE_AFTER_DONE + GAIN_WINDOW if gain_window else 20e-9
    # make cal-phases moves the tone against the clock (--at tone_phase=DEGREES)
    phase = float(os.environ.get("SIGNOFF_TONE_PHASE", "0"))
    parameters = {
        "cal_amp": measure.source_amplitude(frontend.CAL_TONE_DBM),
        "ant_amp": measure.source_amplitude(frontend.ANTENNA_TONE_DBM),
        "int_amp": 0 if interferer_dbm is None else measure.source_amplitude(interferer_dbm),
        "int_offset": interferer_offset,
        "tone_delay": phase / 360 / frontend.FREQUENCY,
        "t_enable": frontend.ENABLE_TIME,
        "stop": stop,
        "settle_after_done": SETTLE_AFTER_DONE,
        "max_step": TRANSIENT_MAX_STEP,
        "clock_to_q": clock_to_q,
        "run_temp": run_temp,
        "supply": run_vdd,
    }
    return frontend.deck(corner, "calibration", parameters), stop


def ramp_state(corner):
    """State of the front end after a slow supply ramp and a wait with en low, as .ic lines."""
    parameters = {"ramp_time": RAMP_TIME, "wait_time": RAMP_WAIT, "max_step": RAMP_MAX_STEP}
    frontend.run(frontend.deck(corner, "supply_ramp", parameters), "supply_ramp", corner.directory)
    return frontend.initial_conditions((corner.directory / "supply_ramp.raw").read_text())


def code_lines(code, vdd):
    """alter lines that set the trim bits' logic sources to a code."""
    return "\n".join(f"alter vcode{bit} dc={level}" for bit, level in enumerate(frontend.code_levels(code, vdd)))


def held_logic(code, vdd):
    """Logic sources of the front end held in antenna mode at a code, detectors off."""
    lines = [f"Ven en_logic 0 {vdd}", "Vsel sel_cal_logic 0 0", "Vdet det_en_logic 0 0", "Vstrobe strobe_logic 0 0"]
    lines += [f"Vcode{bit} code{bit}_logic 0 {level}" for bit, level in enumerate(frontend.code_levels(code, vdd))]
    return "\n".join(lines)


def small_signal_deck(corner, code):
    """benches/frontend/small_signal.sp at a frozen code: .ac, .noise, .sp, stepped power and idle current."""
    return frontend.deck(corner, "small_signal", frontend.code_bits(code))


def step_gains(time, value):
    powers, gains = [], []
    for index, power in enumerate(STEP_POWERS_DBM):
        start = STEP_START + index * STEP_TIME
        amplitude = measure.tone_amplitude(time, value, frontend.FREQUENCY, start + 1.5e-9, start + STEP_TIME - 0.1e-9)
        powers.append(power)
        gains.append(measure.gain_db(amplitude, measure.source_amplitude(power)))
    return powers, gains


def strobe_levels(path, vdd):
    """Detector outputs and nbias at each strobe of a calibration's loop_nodes file, and the drift of det_a."""
    time, values = measure.read_columns(path, list(LOOP_NODES))
    names = {"det_a": "xfe.det_a", "det_b": "xfe.det_b", "nbias": "xfe.nbias"}
    events = measure.levels_at_rising_edges(time, values["strobe_logic"], vdd / 2,
                                            {name: values[node] for name, node in names.items()})
    if len(events) != CAL_BITS:
        raise measure.MeasureError(f"{len(events)} strobes in the calibration, not {CAL_BITS}")
    figures = {}
    for index, event in enumerate(events, start=1):
        figures[f"det_a_strobe{index}_v"] = event["det_a"]
        figures[f"det_b_strobe{index}_v"] = event["det_b"]
        figures[f"det_diff_strobe{index}_mv"] = (event["det_b"] - event["det_a"]) * 1e3
    levels = [event["det_a"] for event in events]
    figures["det_a_drift_mv"] = (max(levels) - min(levels)) * 1e3
    figures["nbias_first_strobe_v"] = events[0]["nbias"]
    return figures


def main():
    corner = frontend.Corner()
    directory = corner.directory

    ramp = float(os.environ.get("SIGNOFF_SUPPLY_RAMP", "0")) > 0
    deck, stop = calibration_deck(corner, initial_state=ramp_state(corner) if ramp else "")
    log = frontend.run(deck, "calibration", directory)
    figures = measure.read_figures(log, ["t_enable", "t_done", "code", "window_start", "gate_first", "gate_final"])
    code = int(round(figures["code"]))
    time, values = measure.read_columns(directory / "mix_tran.txt", ["mix"])
    start = figures["window_start"]
    amplitude = measure.tone_amplitude(time, values["mix"], frontend.FREQUENCY, start, min(start + GAIN_WINDOW, stop))
    gain_tran = measure.gain_db(amplitude, measure.source_amplitude(frontend.ANTENNA_TONE_DBM))
    draws_calibration = frontend.read_mismatch(log)
    loop = strobe_levels(directory / "loop_nodes.txt", corner.vdd)

    log = frontend.run(small_signal_deck(corner, code), "small_signal", directory)
    small = measure.read_figures(log, ["gain_mag", "pad_node_mag", "inoise_spectrum", "untrimmed_mag",
                                       "pad_ratio", "cal_path", "idle_current"])
    if frontend.read_mismatch(log) != draws_calibration:
        raise SystemExit("the small-signal deck drew other mismatch than the calibration")
    frequency, sp = measure.read_columns(directory / "sp_wide.txt", ["s11:complex", "s12:complex", "s21:complex", "s22:complex"])
    mu = measure.stability_mu(sp["s11"], sp["s12"], sp["s21"], sp["s22"])
    band, s11 = measure.read_columns(directory / "sp_band.txt", ["s11:complex"])
    time, values = measure.read_columns(directory / "mix_step.txt", ["mix"])
    powers, gains = step_gains(time, values["mix"])

    results = {
        "gain_tran_db": gain_tran,
        "cal_time_us": (figures["t_done"] - figures["t_enable"]) * 1e6,
        "gate_settle_mv": abs(figures["gate_first"] - figures["gate_final"]) * 1e3,
        "code": code,
        "gain_db": 20 * math.log10(2 * small["gain_mag"]),
        "gain_pad_db": 20 * math.log10(small["gain_mag"] / small["pad_node_mag"]),
        "gain_untrimmed_db": 20 * math.log10(2 * small["untrimmed_mag"]),
        "pad_atten_db": 20 * math.log10(small["pad_ratio"]),
        "cal_balance_db": 20 * math.log10(small["cal_path"]),
        "arm_error_db": 20 * math.log10(2 * small["gain_mag"] / small["cal_path"]) - CAL_TARGET_DB,
        "landing_db": 20 * math.log10(2 * small["gain_mag"]) - CAL_TARGET_DB,
        "nf_db": measure.noise_figure_db(small["inoise_spectrum"]),
        "s11_db": measure.worst_in_band_db(band, s11["s11"], 2.40e9, 2.48e9),
        "mu_min": float(np.min(mu)),
        "icp1db_dbm": measure.input_compression_dbm(powers, gains),
        "power_mw": -small["idle_current"] * corner.vdd * 1e3,
    }
    # where the gain lands against 12 dB: the pad's error, the arms' difference and the loop's balance
    results["landing_pad_db"] = results["pad_atten_db"] - CAL_TARGET_DB
    results["landing_arm_db"] = results["arm_error_db"] - results["landing_pad_db"]
    results.update(loop)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
