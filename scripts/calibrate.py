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
STEP_POWERS_DBM = np.arange(-36.0, 7.0, 2.0)
STEP_TIME = 5e-9
STEP_START = 20e-9
AC_POINTS = "lin 33 2.36e9 2.52e9"
CAL_TARGET_DB = 12.0
LOOP_NODES = ("strobe_logic", "decision", "xfe.det_a", "xfe.det_b", "xfe.nbias", "xfe.xlna.gate")
CAL_BITS = 5
TRANSIENT_RELTOL = 1e-3
TRANSIENT_MAX_STEP = 20e-12    # 40 ps moved the first strobe's pair by 0.8 mV and the tt code from 15 to 18


def calibration_deck(corner, temp=None, gain_window=True):
    vdd = corner.vdd
    half = vdd / 2
    cal_amplitude = measure.source_amplitude(frontend.CAL_TONE_DBM)
    antenna_amplitude = measure.source_amplitude(frontend.ANTENNA_TONE_DBM)
    stop = frontend.ENABLE_TIME + frontend.CAL_CYCLES * frontend.CLOCK_PERIOD
    stop += SETTLE_AFTER_DONE + GAIN_WINDOW if gain_window else 20e-9
    codes = " ".join(f"d_c{bit}" for bit in range(4, -1, -1))
    code_nets = " ".join(f"code{bit}_logic" for bit in range(4, -1, -1))
    temperature = f"option temp={temp}" if temp is not None else ""
    # make cal-phases moves the tone against the clock (--at tone_phase=DEGREES). The tone is
    # delayed and starts at a zero crossing, because a sine that starts off zero puts a DC step
    # on the coupling capacitors of detector A that decays through the first strobes.
    phase = float(os.environ.get("SIGNOFF_TONE_PHASE", "0"))
    tone = f"sin(2*pi*{frontend.FREQUENCY}*time)"
    if phase:
        delay = phase / 360 / frontend.FREQUENCY
        tone = f"sin(2*pi*{frontend.FREQUENCY}*(time - {delay:.6e}))*(time > {delay:.6e} ? 1 : 0)"
    sources = f"""* bench clock and enable, 50 ohm and 100 ps edges
Vclk clk_source 0 PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk clk_source clk 50
Ven en_source 0 PULSE(0 {vdd} {frontend.ENABLE_TIME} 100p 100p 1 2)
Ren en_source en_logic 50

* calibration tone, removed by the tester once done rises
Bcal cal_source 0 V = {cal_amplitude}*{tone}*(v(done_logic) < {half} ? 1 : 0)
Rcal cal_source cal 50

* antenna test tone
Vant ant_source 0 SIN(0 {antenna_amplitude} {frontend.FREQUENCY})
Rant ant_source ant 50

* state machine, co-simulated
Abridge_in [decision en_logic clk] [d_decision d_en d_clk] to_digital
.model to_digital adc_bridge in_low={half} in_high={half}
Asar [d_decision d_en d_clk] [d_done d_strobe d_det_en d_sel_cal {codes}] sar
.model sar d_cosim simulation="{frontend.COSIM_LIBRARY}"
Abridge_out [d_done d_strobe d_det_en d_sel_cal {codes}] [done_logic strobe_logic det_en_logic sel_cal_logic {code_nets}] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""
    code_value = " + ".join(f"{2 ** bit}*(v(code{bit}_logic) gt {half})" for bit in range(5))
    # The configuration's reltol of 1e-4 holds the step near 7 ps on the carrier and took
    # over 20 minutes a run on a loaded core; 1e-3 is used in this transient alone, and
    # the code it picks is checked against the .ac balance (cal_balance_db).
    control = f"""
.control
set num_threads=1
option reltol={TRANSIENT_RELTOL}
{temperature}
save mix en_logic done_logic strobe_logic decision {" ".join(LOOP_NODES[2:])} {code_nets}
tran {TRANSIENT_MAX_STEP:.4e} {stop:.4e} 0 {TRANSIENT_MAX_STEP:.4e}
rusage tranpoints accept rejected traniter trantime
meas tran t_enable when v(en_logic)={half} rise=1
meas tran t_done when v(done_logic)={half} rise=1
meas tran gate_first find v(xfe.xlna.gate) when v(strobe_logic)={half} rise=1
meas tran gate_final find v(xfe.xlna.gate) when v(done_logic)={half} rise=1
let code_final = {code_value}
meas tran code find code_final at={stop - 1e-9:.4e}
let window_start = t_done + {SETTLE_AFTER_DONE}
print window_start
wrdata mix_tran.txt v(mix)
wrdata loop_nodes.txt {" ".join(f"v({node})" for node in LOOP_NODES)}
{frontend.mismatch_lines()}
.endc
.end
"""
    return "calibration of the front end\n" + frontend.circuit(corner, sources) + control, stop


def code_lines(code, vdd):
    """alter lines that set the trim bits' logic sources to a code."""
    return "\n".join(f"alter vcode{bit} dc={level}" for bit, level in enumerate(frontend.code_levels(code, vdd)))


def held_logic(code, vdd):
    """Logic sources of the front end held in antenna mode at a code, detectors off."""
    lines = [f"Ven en_logic 0 {vdd}", "Vsel sel_cal_logic 0 0", "Vdet det_en_logic 0 0", "Vstrobe strobe_logic 0 0"]
    lines += [f"Vcode{bit} code{bit}_logic 0 {level}" for bit, level in enumerate(frontend.code_levels(code, vdd))]
    return "\n".join(lines)


def supply_lines(code, vdd):
    """alter lines that move the supply and every logic level held high with it."""
    return f"alter vdd dc={vdd}\nalter ven dc={vdd}\n" + code_lines(code, vdd)


def small_signal_deck(corner, code, temps=None, supplies=None):
    """Deck at a frozen code: .ac, .noise, .sp, stepped power and idle current.

    With temps, only .ac at 2.44 GHz is run at each temperature, and at each of
    the supplies when they are given (gain_at_SUPPLY_TEMP, both indices).
    """
    vdd = corner.vdd
    set_mid_code = code_lines(frontend.MID_CODE, vdd)
    restore_code = code_lines(code, vdd)
    envelope = []
    for index, power in enumerate(STEP_POWERS_DBM):
        start = STEP_START + index * STEP_TIME
        amplitude = measure.source_amplitude(power)
        envelope.append(f"{start:.4e} {amplitude:.6e} {start + STEP_TIME - 50e-12:.4e} {amplitude:.6e}")
    stop = STEP_START + len(STEP_POWERS_DBM) * STEP_TIME
    sources = f"""* logic held at the trimmed state
{held_logic(code, vdd)}

* antenna port, stepped tone in series for compression
Venvelope envelope 0 PWL(0 0 {STEP_START - 50e-12:.4e} 0 {' '.join(envelope)})
Bstep ant_source 0 V = v(envelope)*sin(2*pi*{frontend.FREQUENCY}*time)
Vant ant ant_source dc 0 ac 1 portnum 1 z0 50

* mixer-side port, connected only for .sp
Vport2 port2 0 dc 0.3 ac 0 portnum 2 z0 50
Rport2 port2 mix 1e12

* calibration port terminated
Vcal cal 0 dc 0 ac 0 portnum 3 z0 50
"""
    if temps is not None:
        steps = []
        for row, supply in enumerate(supplies or [vdd]):
            steps.append(supply_lines(code, supply))
            steps += [f"""option temp={temp}
ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}
let gain_at_{row}_{index} = mag(v(mix))*2
print gain_at_{row}_{index}""" for index, temp in enumerate(temps)]
        loops = "\n".join(steps)
        control = f"""
.control
set num_threads=1
{loops}
{frontend.mismatch_lines()}
.endc
.end
"""
        return "temperature sweep of the trimmed front end\n" + frontend.circuit(corner, sources) + control
    control = f"""
.control
set num_threads=1
ac {AC_POINTS}
let mix_mag = mag(v(mix))
let ant_mag = mag(v(ant))
meas ac gain_mag find mix_mag at={frontend.FREQUENCY}
meas ac pad_node_mag find ant_mag at={frontend.FREQUENCY}

noise v(mix) vant lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}
print inoise_spectrum

alter rport2 resistance=1e-3
sp dec 40 1e8 1e10
wrdata sp_wide.txt s_1_1 s_1_2 s_2_1 s_2_2
sp lin 17 2.4e9 2.48e9
wrdata sp_band.txt s_1_1
alter rport2 resistance=1e12

{set_mid_code}
ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}
let untrimmed_mag = mag(v(mix))
print untrimmed_mag
{restore_code}

alter vsel dc={vdd}
alter vdet dc={vdd}
alter vant acmag=0
alter vcal acmag=1
ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}
let pad_ratio = mag(v(cal))/mag(v(xfe.pad_out))
let cal_path = mag(v(mix))/mag(v(cal))
print pad_ratio
print cal_path
alter vsel dc=0
alter vdet dc=0
alter vant acmag=1
alter vcal acmag=0

save mix vdd#branch
tran 20p {stop:.4e} 0 20p
meas tran idle_current avg i(vdd) from=10n to={STEP_START - 1e-9:.4e}
wrdata mix_step.txt v(mix)
{frontend.mismatch_lines()}
.endc
.end
"""
    return "small-signal figures of the trimmed front end\n" + frontend.circuit(corner, sources) + control


def step_gains(time, value):
    powers, gains = [], []
    for index, power in enumerate(STEP_POWERS_DBM):
        start = STEP_START + index * STEP_TIME
        amplitude = measure.tone_amplitude(time, value, frontend.FREQUENCY, start + 1.5e-9, start + STEP_TIME - 0.1e-9)
        powers.append(power)
        gains.append(measure.gain_db(amplitude, measure.source_amplitude(power)))
    return powers, gains


def strobe_levels(directory, vdd):
    """Detector outputs and nbias at each strobe of the calibration, and the drift of det_a."""
    time, values = measure.read_columns(directory / "loop_nodes.txt", list(LOOP_NODES))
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

    deck, stop = calibration_deck(corner)
    log = frontend.run(deck, "calibration", directory)
    figures = measure.read_figures(log, ["t_enable", "t_done", "code", "window_start", "gate_first", "gate_final"])
    code = int(round(figures["code"]))
    time, values = measure.read_columns(directory / "mix_tran.txt", ["mix"])
    start = figures["window_start"]
    amplitude = measure.tone_amplitude(time, values["mix"], frontend.FREQUENCY, start, min(start + GAIN_WINDOW, stop))
    gain_tran = measure.gain_db(amplitude, measure.source_amplitude(frontend.ANTENNA_TONE_DBM))
    draws_calibration = frontend.read_mismatch(log)
    loop = strobe_levels(directory, corner.vdd)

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
        "nf_db": measure.noise_figure_db(small["inoise_spectrum"]),
        "s11_db": measure.worst_in_band_db(band, s11["s11"], 2.40e9, 2.48e9),
        "mu_min": float(np.min(mu)),
        "icp1db_dbm": measure.input_compression_dbm(powers, gains),
        "power_mw": -small["idle_current"] * corner.vdd * 1e3,
    }
    results.update(loop)
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
