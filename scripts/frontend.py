"""Decks of the whole front end for the command benches, and their runs."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "frontend"
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2")

FREQUENCY = 2.44e9
CLOCK_PERIOD = 20e-9
CAL_TONE_DBM = -15.0
ANTENNA_TONE_DBM = -40.0
# en's 100 ps rise starts at 110.1 ns and crosses half-supply at 110.15 ns, 100 ps after the clock's
# rising edge (110.05 ns), its worst phase: that edge just misses en, so the synchroniser first sees
# it a whole period later.
ENABLE_TIME = 110.1e-9
CAL_CYCLES = 99    # en to done at most: one to the first edge, one to the release, 27 waiting, 14 a bit
SUPPLY_RANGE = (1.62, 1.98)

# CLOCK TO OUTPUT OF THE STATE MACHINE
# The flow maps done, strobe, det_en, sel_cal and code[3:0] to sky130_fd_sc_hd__dfrtp_1 (code[4] to
# dfstp_1). The co-simulated logic delays its outputs by that flop's CLK to Q delay from the kit's
# Liberty nearest the run's process, supply and temperature, the slower of rise and fall, at the
# clock transition and output load of the flow's constraints. The clock tree and the output
# buffers that the flow adds are not counted.
OUTPUT_FLOP = "sky130_fd_sc_hd__dfrtp_1"
CLOCK_TRANSITION_NS = 0.15    # set_clock_transition in flow/constraint.sdc
OUTPUT_LOAD_PF = 0.02         # set_load in flow/constraint.sdc

# grid of benches/frontend/frozen_sweep.sp, which prints gain_at_K with K = 10*supply + temperature index
SWEEP_SUPPLIES = (1.62, 1.8, 1.98)
SWEEP_TEMPS = (-40, -15, 10, 35, 60, 85)

# Mismatch draws printed by every deck, so that two decks of one sample can be shown
# to hold the same circuit. Only devices of blocks simulated as schematics can be
# probed, because an extracted netlist renumbers its devices.
MISMATCH_PROBES = tuple(
    f"@m.xfe.{device}.msky130_fd_pr__nfet_01v8[delvto]"
    for device in ("xlna.xm1", "xdetectors.xfola", "xdetectors.xfolb")
)


class Corner:
    """The corner and sample that signoff hands to a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.directory = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.process = environ["SIGNOFF_PROCESS"]
        except (KeyError, ValueError) as error:
            raise SystemExit(f"not run by signoff: {error}")
        self.seed = environ.get("SIGNOFF_SEED", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"missing {path}")


def write_kit_cells(directory):
    """Copy the kit's buffer and inverter netlists into the run folder."""
    source = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    text = source.read_text()
    pieces = []
    for cell in KIT_CELLS:
        match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise SystemExit(f"{cell} not found in {source}")
        pieces.append(match.group(0))
    path = directory / "kit_cells.spice"
    path.write_text("\n\n".join(pieces) + "\n")
    return path


def includes(corner):
    """Models, cells, kit buffers and bench models for a deck at the corner."""
    kit = write_kit_cells(corner.directory)
    return f"""* models and cells
.include {corner.header}
.include {corner.netlist}
.include {kit}
.include {ROOT}/tb/coil.spice
.include {ROOT}/tb/mixer_quad.spice
.include {ROOT}/tb/rf_loads.spice
.include {ROOT}/tb/bond_pads.spice
"""


def circuit(corner, sources):
    """The front end in its bench, with the sources given as netlist lines."""
    return includes(corner) + f""".include {ROOT}/cells/rx_frontend.spice

* front end and its loads
Xfe ant cal rf lg src drain mix en_logic sel_cal_logic det_en_logic strobe_logic
+ code0_logic code1_logic code2_logic code3_logic code4_logic decision vdd 0 rx_frontend
Xloads rf lg src drain mix vdd 0 rf_loads
Xbond_ant ant 0 bond_pad
Xbond_cal cal 0 bond_pad
Vdd vdd 0 {corner.vdd}

{sources}
"""


def deck(corner, name, parameters=None):
    """A plain deck of benches/frontend with the corner's models and cells and its parameters put ahead of the circuit.

    supply and run_temp default to the corner's. A value is a number or a SPICE value such as 7.5n.
    Each parameter is also a vector in .control (.csparam).
    """
    path = DECKS / f"{name}.sp"
    try:
        title, _, body = path.read_text().partition("\n")
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    values = {"supply": corner.vdd, "run_temp": corner.temp}
    values.update(parameters or {})
    lines = [f".param {key}={value if isinstance(value, str) else format(value, '.10g')}" for key, value in values.items()]
    lines += [f".csparam {key}={{{key}}}" for key in values]
    return (f"{title}\n{includes(corner)}.include {ROOT}/cells/rx_frontend.spice\n\n* bench parameters\n"
            + "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT)))


def initial_conditions(raw_text, skip=("vdd",)):
    """.ic lines that hold every node voltage of an ASCII raw file at its last point.

    Nodes inside a device model (NAME#body) are left to the operating point.
    """
    lines = raw_text.splitlines()
    try:
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:")
    except ValueError:
        raise measure.MeasureError("not an ASCII raw file")
    variables = [line.split() for line in lines[start:values_at]]
    values = [line.split()[-1] for line in lines[values_at + 1:] if line.strip()]
    if not variables or len(values) < len(variables) or len(values) % len(variables):
        raise measure.MeasureError("raw file without whole points")
    last = values[-len(variables):]
    ic = []
    for (_, name, kind), value in zip(variables, last):
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and "#" not in name and node.group(1) not in skip:
            ic.append(f".ic v({node.group(1)})={float(value):.9g}")
    return "\n".join(ic) + "\n"


def code_bits(code):
    """Trim bits as the decks' parameters code_b0 to code_b4, LSB first."""
    if not 0 <= code < 32:
        raise ValueError(f"trim code {code} out of range")
    return {f"code_b{bit}": code >> bit & 1 for bit in range(5)}


def read_sweep(text):
    """Linear gains of frozen_sweep.sp by (supply, temperature)."""
    names = {(supply, temp): f"gain_at_{10 * row + column}"
             for row, supply in enumerate(SWEEP_SUPPLIES) for column, temp in enumerate(SWEEP_TEMPS)}
    figures = measure.read_figures(text, list(names.values()))
    return {point: figures[name] for point, name in names.items()}


def code_levels(code, vdd):
    """Logic level of each trim bit, LSB first."""
    return [vdd if code >> bit & 1 else 0 for bit in range(5)]


def liberty_path(process, vdd, temp):
    """The kit's sky130_fd_sc_hd Liberty of a process nearest a supply and then a temperature."""
    directory = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    choices = []
    for path in directory.glob(f"sky130_fd_sc_hd__{process}_*.lib"):
        match = re.fullmatch(rf"sky130_fd_sc_hd__{process}_(n?)(\d+)C_(\d)v(\d\d)\.lib", path.name)
        if match:
            lib_temp = -int(match.group(2)) if match.group(1) else int(match.group(2))
            lib_vdd = int(match.group(3)) + int(match.group(4)) / 100
            choices.append((abs(lib_vdd - vdd), abs(lib_temp - temp), path))
    if not choices:
        raise SystemExit(f"no Liberty of process {process} in {directory}")
    return min(choices)[2]


def interpolate(table, x, y):
    """Bilinear value of a Liberty table (index_1, index_2, values) at index_1 = x and index_2 = y."""
    rows, columns, values = table
    i = min(max(int(np.searchsorted(rows, x)) - 1, 0), len(rows) - 2)
    j = min(max(int(np.searchsorted(columns, y)) - 1, 0), len(columns) - 2)
    u = (x - rows[i]) / (rows[i + 1] - rows[i])
    v = (y - columns[j]) / (columns[j + 1] - columns[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def clock_to_output(path, cell=OUTPUT_FLOP, transition_ns=CLOCK_TRANSITION_NS, load_pf=OUTPUT_LOAD_PF):
    """CLK to Q delay in seconds of a flop in a Liberty file, the slower of its rise and fall."""
    text = Path(path).read_text()
    start = text.find(f'cell ("{cell}")')
    if start < 0:
        raise SystemExit(f"{cell} not in {path}")
    end = text.find('cell ("', start + 1)
    body = text[start:end if end > 0 else len(text)]
    pin = body.find('pin ("Q")')
    delays = []
    for timing in re.findall(r"timing \(\) \{(.*?)timing_type : \"(\w+)\";", body[pin:], re.S):
        if 'related_pin : "CLK"' not in timing[0] or timing[1] != "rising_edge":
            continue
        for kind in ("cell_rise", "cell_fall"):
            match = re.search(kind + r' \("\w+"\) \{\s*index_1\("([^"]*)"\);\s*index_2\("([^"]*)"\);\s*values\((.*?)\);',
                              timing[0], re.S)
            if not match:
                raise SystemExit(f"no {kind} table from CLK to Q of {cell} in {path}")
            rows = [float(value) for value in match.group(1).split(",")]
            columns = [float(value) for value in match.group(2).split(",")]
            values = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', match.group(3))]
            delays.append(interpolate((rows, columns, values), transition_ns, load_pf))
    if len(delays) != 2:
        raise SystemExit(f"{len(delays)} CLK to Q tables of {cell} in {path}, not 2")
    return max(delays) * 1e-9


def read_mismatch(text):
    values = []
    for probe in MISMATCH_PROBES:
        match = re.search(re.escape(probe) + r"\s*=\s*(\S+)", text, re.I)
        if not match:
            raise measure.MeasureError(f"{probe} not printed")
        values.append(float(match.group(1)))
    return values


def run(deck_text, name, directory):
    """Run one deck in batch mode; any error or failed measure stops the bench."""
    deck = directory / f"{name}.cir"
    log = directory / f"{name}.log"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=directory,
                            stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = log.read_text() if log.is_file() else ""
    problems = [line for line in text.splitlines()
                if re.search(r"\berror\b|failed|singular matrix|timestep too small", line, re.I)]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or result.stdout[-2000:]
        raise SystemExit(f"ngspice run {name} failed:\n{detail}")
    return text
