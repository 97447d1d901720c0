#!/usr/bin/env python3
"""Real-number model of the front end: block simulations, fit, Icarus run and check against transistors."""

import itertools
import math
import re
import subprocess
import sys

import frontend
import measure
import model_fit

ROOT = frontend.ROOT
MODEL = ROOT / "model" / "rx_frontend_model.sv"
SAR = ROOT / "rtl" / "calibration_sar.sv"
ICARUS = ROOT / "scripts" / "icarus.sh"

TEMPS = (-40.0, 27.0, 85.0)    # the grid of the model_core, model_input and model_load decks
SUPPLIES = (1.62, 1.8, 1.98)
CHECK_CODES = (4, 16, 28)    # the codes of model_reference.sp
TRIM_CONDITIONS = tuple(itertools.product((-40.0, 85.0), (1.62, 1.98)))
HOLD_TEMP_STEP = 5
HOLD_SUPPLY_STEPS = 4
ALL_CODES = (0, 31)    # the codes of the block decks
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


def coil_and_wire_parameters(coils, loads):
    """The bench's coils and the front end's wire loads, as the block decks take them."""
    return {"lg": coils["XLg"], "ls": coils["XLs"], "cw_rf": loads["rf"], "cw_pad_out": loads["pad_out"],
            "cw_cal": loads["cal"], "cw_mix": loads["mix"], "cw_det_a": loads.get("det_a", "0"),
            "cw_det_b": loads.get("det_b", "0")}


# BLOCK DECKS
# Plain decks in benches/frontend, each swept over the grid of TEMPS and SUPPLIES in its
# own control block, point 3*T + S, at the codes of ALL_CODES.
def core_deck(corner, parameters):
    return frontend.deck(corner, "model_core", parameters)


def input_deck(corner, parameters):
    return frontend.deck(corner, "model_input", parameters)


def load_deck(corner, parameters):
    return frontend.deck(corner, "model_load", parameters)


def reference_deck(corner):
    """The whole front end at the codes of CHECK_CODES."""
    return frontend.deck(corner, "model_reference")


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
    parameters = coil_and_wire_parameters(*bench_parts())

    log = frontend.run(core_deck(corner, parameters), "core", directory)
    names = [f"{kind}_{point_name(i)}_c{code}" for i in range(len(grid())) for kind in ("zin", "h21") for code in ALL_CODES]
    core = model_fit.read_complex(log, names)
    log = frontend.run(input_deck(corner, parameters), "input", directory)
    names = [f"{kind}_{point_name(i)}" for i in range(len(grid()))
             for kind in ("share", "calshare", "calport", "zlg", "zls", "zant", "zcal")]
    source = model_fit.read_complex(log, names)
    log = frontend.run(load_deck(corner, parameters), "load", directory)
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
