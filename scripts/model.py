#!/usr/bin/env python3
"""Real-number model of the front end: block simulations, fit, Icarus run and check against transistors."""

import itertools
import math
import re
import subprocess
import sys

import calibrate
import frontend
import measure
import model_fit

ROOT = frontend.ROOT
MODEL = ROOT / "model" / "rx_frontend_model.sv"
SAR = ROOT / "rtl" / "calibration_sar.sv"
ICARUS = ROOT / "scripts" / "icarus.sh"

TEMPS = (-40.0, 27.0, 85.0)
SUPPLIES = (1.62, 1.8, 1.98)
CHECK_CODES = (4, 16, 28)
TRIM_CONDITIONS = tuple(itertools.product((-40.0, 85.0), (1.62, 1.98)))
HOLD_TEMP_STEP = 5
HOLD_SUPPLY_STEPS = 4
ALL_CODES = (0, 31)
RS_OHM = 50.0


def bench_parts():
    """Coil values of the bench and the front end's estimated wire loads, as the decks need them."""
    coils = model_fit.instance_values((ROOT / "tb" / "rf_loads.spice").read_text(), r"XL[gsd]", "l")
    loads = model_fit.wire_loads((ROOT / "cells" / "rx_frontend.spice").read_text())
    missing = [name for name in ("XLg", "XLs", "XLd") if name not in coils]
    missing += [net for net in ("rf", "mix", "cal", "pad_out") if net not in loads]
    if missing:
        raise measure.MeasureError("not found in the bench files: " + ", ".join(missing))
    return coils, loads


def grid():
    return list(itertools.product(TEMPS, SUPPLIES))


def point_name(index):
    return f"p{index}"


def trim_lines(vdd):
    """Kit buffers driving the cascode gates, as in the assembled front end."""
    lines = []
    for bit, level in enumerate(frontend.code_levels(0, vdd)):
        lines.append(f"Vcode{bit} code{bit}_logic 0 {level}")
        lines.append(f"Xbuf_c{bit} code{bit}_logic 0 0 vdd vdd c{bit} sky130_fd_sc_hd__buf_2")
        lines.append(f"Xinv_c{bit} code{bit}_logic 0 0 vdd vdd c{bit}b sky130_fd_sc_hd__inv_2")
    return "\n".join(lines)


def printed(name, expression):
    return f"let {name}_re = real({expression})\nlet {name}_im = imag({expression})\nprint {name}_re\nprint {name}_im"


def sweep(points, body, supply_sources=("vdd", "ven")):
    """Control lines that run body at each temperature and supply of the grid."""
    steps = []
    for index, (temp, vdd) in enumerate(points):
        steps.append(f"option temp={temp}")
        steps += [f"alter {source} dc={vdd}" for source in supply_sources]
        steps.append(body(point_name(index), vdd))
    return "\n".join(steps)


# M1 AND THE TRIM
# Current is fed into lg and the drain is held at vdd, so V(lg) is the input impedance
# with Ls and the drain current is the transconductor's, share f(code) of M1's.
def core_deck(corner, coils):
    netlist = f"""M1 and the trim legs of lna_core, input impedance and current gain
{frontend.includes(corner)}
Vdd vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Xref en ibias nbias pbias vdd 0 ptat_reference
Xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en ibias vdd 0 lna_core
{trim_lines(corner.vdd)}
XLs src 0 coil l={coils['XLs']}
Iin 0 lg dc 0 ac 1
Rlg lg 0 1e9
Rrf rf 0 50
Vdrain vdd drain 0
Rmix mix 0 233
"""

    def body(name, vdd):
        lines = []
        for code in ALL_CODES:
            lines.append(calibrate.code_lines(code, vdd))
            lines.append(f"ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}")
            lines.append(printed(f"zin_{name}_c{code}", "v(lg)"))
            lines.append(printed(f"h21_{name}_c{code}", "i(vdrain)"))
        return "\n".join(lines)

    sources = ["vdd", "ven"]
    return netlist + f"""
.control
set num_threads=1
{sweep(grid(), body, sources)}
.endc
.end
"""


# SWITCH, CALIBRATION PAD AND COILS
# Each arm of the switch is simulated on its own copy: the open-circuit voltage at rf,
# then the source impedance seen from rf with the source quiet. The detectors compare
# mix with the cal node itself, so the calibration arm's impedance is taken with the
# cal node held, and its share is referred to V(cal).
def input_deck(corner, coils, loads):
    netlist = f"""Antenna switch, calibration pad and input coils: sources seen from rf
{frontend.includes(corner)}
Vdd vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vlow low 0 0

* antenna arm selected, cal port terminated
Xsel_a low 0 0 vdd vdd sel_cal_a sky130_fd_sc_hd__buf_2
Xinv_a low 0 0 vdd vdd sel_ant_a sky130_fd_sc_hd__inv_2
Vant ant_source 0 dc 0 ac 1
Rant ant_source ant_a 50
Xswitch_a ant_a pad_out_a rf_a sel_ant_a sel_cal_a 0 antenna_switch
Xpad_a cal_a pad_out_a 0 cal_pad
Rcal_a cal_a 0 50
Cw_rf_a rf_a 0 {loads['rf']}
Cw_pad_a pad_out_a 0 {loads['pad_out']}
Cw_cal_a cal_a 0 {loads['cal']}
Itest_a 0 rf_a dc 0 ac 0

* calibration arm selected, antenna terminated
Xsel_c en 0 0 vdd vdd sel_cal_c sky130_fd_sc_hd__buf_2
Xinv_c en 0 0 vdd vdd sel_ant_c sky130_fd_sc_hd__inv_2
Vcal cal_source 0 dc 0 ac 1
Rcal cal_source cal_c 50
Xswitch_c ant_c pad_out_c rf_c sel_ant_c sel_cal_c 0 antenna_switch
Xpad_c cal_c pad_out_c 0 cal_pad
Rant_c ant_c 0 50
Cw_rf_c rf_c 0 {loads['rf']}
Cw_pad_c pad_out_c 0 {loads['pad_out']}
Cw_cal_c cal_c 0 {loads['cal']}
Itest_c 0 rf_c dc 0 ac 0

* bench coils
Ilg 0 lg_coil dc 0 ac 1
XLg lg_coil 0 coil l={coils['XLg']}
Ils 0 ls_coil dc 0 ac 1
XLs ls_coil 0 coil l={coils['XLs']}
"""

    def body(name, vdd):
        return "\n".join([
            f"ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}",
            printed(f"share_{name}", "v(rf_a)"),
            printed(f"calshare_{name}", "v(rf_c)/v(cal_c)"),
            printed(f"calport_{name}", "v(cal_c)"),
            printed(f"zlg_{name}", "v(lg_coil)"),
            printed(f"zls_{name}", "v(ls_coil)"),
            "alter vant acmag=0", "alter vcal acmag=0", "alter itest_a acmag=1", "alter itest_c acmag=1",
            "alter rcal resistance=1e-6",
            f"ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}",
            printed(f"zant_{name}", "v(rf_a)"),
            printed(f"zcal_{name}", "v(rf_c)"),
            "alter vant acmag=1", "alter vcal acmag=1", "alter itest_a acmag=0", "alter itest_c acmag=0",
            "alter rcal resistance=50",
        ])

    return netlist + f"""
.control
set num_threads=1
{sweep(grid(), body)}
.endc
.end
"""


# LOAD AT MIX
# Current is fed into the drain with the input quiet: V(mix) over it is the load that the
# cascode legs drive, with Ld, Cout, the mixer quad and detector B, off and then on.
def load_deck(corner, loads):
    netlist = f"""Load at mix: drain current to mixer input, detectors off and on
{frontend.includes(corner)}
Vdd vdd 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vdet det_en_logic 0 0
Xref en ibias nbias pbias vdd 0 ptat_reference
Xlna rf lg src drain mix c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b en ibias vdd 0 lna_core
{trim_lines(corner.vdd)}
Xloads rf lg src drain mix vdd 0 rf_loads
Rrf rf 0 50
Xbuf_det det_en_logic 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
Xdetectors cal mix det_a det_b nbias det_en vdd 0 envelope_detectors
Rcal cal 0 50
Cw_mix mix 0 {loads['mix']}
Cw_det_a det_a 0 {loads.get('det_a', 0)}
Cw_det_b det_b 0 {loads.get('det_b', 0)}
Iinj 0 drain dc 0 ac 1
"""

    def body(name, vdd):
        lines = []
        for code in ALL_CODES:
            lines.append(calibrate.code_lines(code, vdd))
            lines.append("alter vdet dc=0")
            lines.append(f"ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}")
            lines.append(printed(f"zt_{name}_c{code}", "v(mix)"))
            lines.append(f"alter vdet dc={vdd}")
            lines.append(f"ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}")
            lines.append(printed(f"ztdet_{name}_c{code}", "v(mix)"))
        return "\n".join(lines)

    return netlist + f"""
.control
set num_threads=1
{sweep(grid(), body)}
.endc
.end
"""


# WHOLE FRONT END, THE REFERENCE
def reference_deck(corner):
    vdd = corner.vdd
    sources = f"""* logic held in antenna mode
{calibrate.held_logic(0, vdd)}

* antenna port driven, calibration port terminated
Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vcal cal 0 dc 0 ac 0 portnum 2 z0 50
"""
    steps = []
    for code in CHECK_CODES:
        steps += [calibrate.code_lines(code, vdd),
                  f"ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}",
                  f"let gain_code{code} = mag(v(mix))*2",
                  f"print gain_code{code}"]
    control = f"""
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    return "gain of the whole front end at three codes\n" + frontend.circuit(corner, sources) + control


# FIT
def fit_parameters(corner, core, source, load):
    """Model parameters from the block simulations, and the worst distance of each law from its points."""
    w0 = 2 * math.pi * frontend.FREQUENCY
    points = {name: [] for name in ("wt", "share", "rloss", "x", "rl", "cal_share", "cal_dr", "cal_dx")}
    fixed, ls, code_slope, detector_load = [], [], [], []
    for index, (temp, vdd) in enumerate(grid()):
        p = point_name(index)
        wt = w0 * abs(core[f"h21_{p}_c31"])
        zin = (core[f"zin_{p}_c0"] + core[f"zin_{p}_c31"]) / 2
        zant, zlg, zls, zcal = (source[f"{kind}_{p}"] for kind in ("zant", "zlg", "zls", "zcal"))
        values = {
            "wt": wt,
            "share": abs(source[f"share_{p}"]),
            "rloss": zant.real + zlg.real + zls.real - RS_OHM,
            "x": (zant + zlg + zin).imag,
            "rl": abs(load[f"zt_{p}_c0"]),
            "cal_share": abs(source[f"calshare_{p}"]),
            "cal_dr": (zcal - zant).real,
            "cal_dx": (zcal - zant).imag,
        }
        for name, value in values.items():
            points[name].append((temp, vdd, value))
        fixed.append(model_fit.fixed_share(abs(core[f"h21_{p}_c0"]), abs(core[f"h21_{p}_c31"])))
        ls.append((zin.real - zls.real) / wt)
        code_slope.append(abs(load[f"zt_{p}_c31"]) / abs(load[f"zt_{p}_c0"]))
        detector_load += [abs(load[f"ztdet_{p}_c{code}"]) / abs(load[f"zt_{p}_c{code}"]) for code in ALL_CODES]

    if (corner.temp, corner.vdd) not in grid():
        raise measure.MeasureError(f"the corner's {corner.temp} C and {corner.vdd} V are not on the fit's grid")
    corner_point = point_name(grid().index((corner.temp, corner.vdd)))
    parameters = {
        "FIXED_SHARE": model_fit.constant(fixed),
        "LS_H": model_fit.constant(ls),
        "DETECTOR_LOAD": model_fit.constant(detector_load),
        "CAL_PORT_MV": (abs(source[f"calport_{corner_point}"]) * measure.source_amplitude(frontend.CAL_TONE_DBM) * 1e3, 0.0),
    }
    slope, spread = model_fit.constant(code_slope)
    parameters["RL_CODE"] = (slope - 1, spread)
    laws = {"WT": ("WT_RAD_S", "wt", True), "SHARE": ("SHARE", "share", True),
            "RLOSS": ("RLOSS_OHM", "rloss", True), "X": ("X_OHM", "x", False),
            "RL": ("RL_OHM", "rl", True), "CAL_SHARE": ("CAL_SHARE", "cal_share", True),
            "CAL_DR": ("CAL_DR_OHM", "cal_dr", False), "CAL_DX": ("CAL_DX_OHM", "cal_dx", False)}
    for prefix, (parameter, name, relative) in laws.items():
        law = model_fit.fit_law(points[name], relative)
        parameters[parameter] = (law["p0"], model_fit.worst_law_error(law, points[name], relative))
        for term in model_fit.LAW_TERMS:
            parameters[f"{prefix}_{term.upper()}"] = (law[term], None)
    return parameters


# MODEL RUN
def testbench(corner, parameters, table):
    values = ", ".join(f".{name}({value:.10g})" for name, (value, _) in parameters.items())
    trims = []
    for index, (temp, vdd) in enumerate(TRIM_CONDITIONS):
        trims.append(f"""    logic [4:0] code_{index};
    logic sel_cal_{index}, det_en_{index}, strobe_{index}, done_{index}, decision_{index};
    calibration_sar sar_{index} (.clk(clk), .en(en), .decision(decision_{index}), .code(code_{index}),
        .sel_cal(sel_cal_{index}), .det_en(det_en_{index}), .strobe(strobe_{index}), .done(done_{index}));
    rx_frontend_model #(.TEMP_C({temp}), .VDD_V({vdd}), .OFFSET_MV(0.0), `FIT) trim_{index} (
        .code(code_{index}), .det_en(det_en_{index}), .strobe(strobe_{index}), .decision(decision_{index}));
""")
    holds = []
    for index, (temp, vdd) in enumerate(TRIM_CONDITIONS):
        holds.append(f"""        $display("trim_{index}_code = %0d", code_{index});
        hold(code_{index}, low, high);
        $display("trim_{index}_gain_min_db = %.6f", low);
        $display("trim_{index}_gain_max_db = %.6f", high);
        if (low < lowest) lowest = low;
        if (high > highest) highest = high;""")
    checks = "\n".join(f'        $display("model_code{code}_db = %.6f", corner_model.gain_db({code}));' for code in CHECK_CODES)
    done = " && ".join(f"done_{index}" for index in range(len(TRIM_CONDITIONS)))
    return f"""// Generated by scripts/model.py: the fitted model at one corner, and the trim at each end of the ranges.
`timescale 1ns / 1ps
`define FIT {values}

module model_bench;
    localparam real TEMP_LOW = {TEMPS[0]};
    localparam real TEMP_HIGH = {TEMPS[-1]};
    localparam real TEMP_STEP = {HOLD_TEMP_STEP:.1f};
    localparam real VDD_LOW = {SUPPLIES[0]};
    localparam real VDD_STEP = {(SUPPLIES[-1] - SUPPLIES[0]) / HOLD_SUPPLY_STEPS};

    logic [4:0] idle_code = 5'd16;
    logic idle = 1'b0;
    logic unused;
    rx_frontend_model #(.TEMP_C({corner.temp}), .VDD_V({corner.vdd}), `FIT) corner_model (
        .code(idle_code), .det_en(idle), .strobe(idle), .decision(unused));

    // TRIMS
    logic clk = 1'b0, en = 1'b0;
    always #10 clk = ~clk;
{"".join(trims)}
    task automatic hold(input logic [4:0] code, output real low, output real high);
        real gain;
        low = 1.0e9;
        high = -1.0e9;
        for (real temp = TEMP_LOW; temp <= TEMP_HIGH + 0.1; temp += TEMP_STEP)
            for (int step = 0; step <= {HOLD_SUPPLY_STEPS}; step++) begin
                gain = corner_model.gain_db_at(int'(code), temp, VDD_LOW + step * VDD_STEP);
                if (gain < low) low = gain;
                if (gain > high) high = gain;
            end
    endtask

    integer table_file;
    real low, high, lowest, highest;

    initial begin
{checks}
        $display("model_balance_db = %.6f", corner_model.balance_db_at({corner.temp}, {corner.vdd}));

        table_file = $fopen("{table}", "w");
        $fdisplay(table_file, "code,temp_c,vdd_v,gain_db");
        for (int code = 0; code < 32; code++)
            for (real temp = TEMP_LOW; temp <= TEMP_HIGH + 0.1; temp += TEMP_STEP)
                for (int step = 0; step <= {HOLD_SUPPLY_STEPS}; step++)
                    $fdisplay(table_file, "%0d,%.0f,%.3f,%.4f", code, temp, VDD_LOW + step * VDD_STEP,
                              corner_model.gain_db_at(code, temp, VDD_LOW + step * VDD_STEP));
        $fclose(table_file);

        #100 en = 1'b1;
        wait ({done});
        #20;
        lowest = 1.0e9;
        highest = -1.0e9;
{chr(10).join(holds)}
        $display("retrim_gain_min_db = %.6f", lowest);
        $display("retrim_gain_max_db = %.6f", highest);
        $finish;
    end

    // The calibration ends near 2 us; a state machine that never finishes stops the run here.
    initial begin
        #10000;
        $fatal(1, "calibration did not finish");
    end
endmodule
"""


def run_model(corner, parameters):
    directory = corner.directory
    table = directory / "model_gain.csv"
    bench = directory / "model_bench.sv"
    bench.write_text(testbench(corner, parameters, table))
    result = subprocess.run(["sh", str(ICARUS), "model_bench", str(MODEL), str(SAR), str(bench)],
                            cwd=directory, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    output = result.stdout
    if result.returncode != 0 or re.search(r"\berror\b|fatal", output, re.I):
        raise SystemExit(f"the model run failed:\n{output[-2000:]}")
    return output


def main():
    corner = frontend.Corner()
    directory = corner.directory
    coils, loads = bench_parts()

    log = frontend.run(core_deck(corner, coils), "core", directory)
    names = [f"{kind}_{point_name(i)}_c{code}" for i in range(len(grid())) for kind in ("zin", "h21") for code in ALL_CODES]
    core = model_fit.read_complex(log, names)
    log = frontend.run(input_deck(corner, coils, loads), "input", directory)
    names = [f"{kind}_{point_name(i)}" for i in range(len(grid()))
             for kind in ("share", "calshare", "calport", "zlg", "zls", "zant", "zcal")]
    source = model_fit.read_complex(log, names)
    log = frontend.run(load_deck(corner, loads), "load", directory)
    names = [f"{kind}_{point_name(i)}_c{code}" for i in range(len(grid())) for kind in ("zt", "ztdet") for code in ALL_CODES]
    load = model_fit.read_complex(log, names)

    parameters = fit_parameters(corner, core, source, load)
    (directory / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.10g}\n" for name, (value, _) in parameters.items()))
    output = run_model(corner, parameters)
    names = [f"model_code{code}_db" for code in CHECK_CODES] + ["model_balance_db", "retrim_gain_min_db", "retrim_gain_max_db"]
    names += [f"trim_{index}_{kind}" for index in range(len(TRIM_CONDITIONS)) for kind in ("code", "gain_min_db", "gain_max_db")]
    model = measure.read_figures(output, names)

    log = frontend.run(reference_deck(corner), "reference", directory)
    reference = measure.read_figures(log, [f"gain_code{code}" for code in CHECK_CODES])
    transistor = {code: 20 * math.log10(reference[f"gain_code{code}"]) for code in CHECK_CODES}
    modelled = {code: model[f"model_code{code}_db"] for code in CHECK_CODES}

    print(f"error_db = {model_fit.worst_error(modelled, transistor):.6g}")
    for code in CHECK_CODES:
        print(f"model_code{code}_db = {modelled[code]:.6g}")
        print(f"transistor_code{code}_db = {transistor[code]:.6g}")
    print(f"model_balance_db = {model['model_balance_db']:.6g}")
    for index, (temp, vdd) in enumerate(TRIM_CONDITIONS):
        label = f"{temp:+.0f}c_{vdd:.2f}v".replace("-", "m").replace("+", "p").replace(".", "v", 1).rstrip("v")
        print(f"retrim_code_{label} = {model[f'trim_{index}_code']:.0f}")
        print(f"retrim_gain_min_db_{label} = {model[f'trim_{index}_gain_min_db']:.6g}")
        print(f"retrim_gain_max_db_{label} = {model[f'trim_{index}_gain_max_db']:.6g}")
    print(f"retrim_gain_min_db = {model['retrim_gain_min_db']:.6g}")
    print(f"retrim_gain_max_db = {model['retrim_gain_max_db']:.6g}")
    for name, (value, spread) in parameters.items():
        if spread is not None:
            print(f"fit_spread_{name.lower()} = {spread:.3g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
