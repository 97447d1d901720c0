#!/usr/bin/env python3
"""Curves of the front end at one corner for the datasheet, written as wrdata files."""

import sys

import calibrate
import frontend
import measure

TEMPS = range(-40, 90, 5)
CODES = range(32)
BAND = "lin 81 2.0e9 2.8e9"
CODE_NETS = " ".join(f"v(code{bit}_logic)" for bit in range(5))


def sweep_deck(corner, code):
    """Frequency, temperature and code sweeps at the corner's supply, code frozen."""
    vdd = corner.vdd
    temperatures = "\n".join(f"""option temp={temp}
ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}
let gain_{index} = mag(v(mix))*2
print gain_{index}""" for index, temp in enumerate(TEMPS))
    codes = "\n".join(f"""{calibrate.code_lines(trial, vdd)}
ac lin 1 {frontend.FREQUENCY} {frontend.FREQUENCY}
let code_gain_{trial} = mag(v(mix))*2
print code_gain_{trial}""" for trial in CODES)
    sources = f"""* logic held at the trimmed state
{calibrate.held_logic(code, vdd)}

* antenna port, mixer-side port for .sp only, calibration port terminated
Vant ant 0 dc 0 ac 1 portnum 1 z0 50
Vport2 port2 0 dc 0.3 ac 0 portnum 2 z0 50
Rport2 port2 mix 1e12
Vcal cal 0 dc 0 ac 0 portnum 3 z0 50
"""
    control = f"""
.control
set num_threads=1
ac {BAND}
let gain = mag(v(mix))*2
wrdata gain_band.txt gain
noise v(mix) vant {BAND}
setplot noise1
wrdata noise_band.txt inoise_spectrum
setplot ac1
alter rport2 resistance=1e-3
sp {BAND}
wrdata s11_band.txt s_1_1
alter rport2 resistance=1e12
{codes}
{calibrate.code_lines(code, vdd)}
{temperatures}
.endc
.end
"""
    return "curves of the trimmed front end\n" + frontend.circuit(corner, sources) + control


def main():
    corner = frontend.Corner()
    directory = corner.directory

    deck, _ = calibrate.calibration_deck(corner)
    deck = deck.replace("wrdata loop_nodes.txt", f"wrdata code_nets.txt {CODE_NETS}\nwrdata loop_nodes.txt")
    log = frontend.run(deck, "calibration", directory)
    code = int(round(measure.read_figures(log, ["code"])["code"]))

    log = frontend.run(sweep_deck(corner, code), "sweeps", directory)
    names = [f"gain_{index}" for index in range(len(TEMPS))] + [f"code_gain_{trial}" for trial in CODES]
    figures = measure.read_figures(log, names)
    with open(directory / "gain_temperature.txt", "w") as table:
        for index, temp in enumerate(TEMPS):
            table.write(f"{temp} {figures[f'gain_{index}']:.6e}\n")
    with open(directory / "gain_code.txt", "w") as table:
        for trial in CODES:
            table.write(f"{trial} {figures[f'code_gain_{trial}']:.6e}\n")
    print(f"code = {code}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"measurement failed: {error}")
