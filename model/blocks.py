"""Block simulations that feed the lamcaldac model"""

import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

ARRAYS = 12
BINARY_COPIES = 16
FRONTEND_COPIES = 8
COMPARATOR_COPIES = 8
CELLS = 16
FINE_BITS = 6

# Cell outputs sit at vcm less the steer switch drop, as in conversion
OUTPUT_DROP = 0.13

# Offset search of the comparator, volts
OFFSET_BRACKET = 32e-3
BISECTION_STEPS = 12
DRIFT_STEP_C = 10.0

# Differential current into the output stage, amperes; every DC point of the
# stage needs gmin stepping, so the sweep is coarse and the model interpolates
STAGE_COMMON = 127.5e-6
STAGE_SPAN = 127.5e-6
STAGE_STEP = 127.5e-6 / 16



class SimulationError(RuntimeError):
    pass


@dataclass
class Blocks:
    """Currents and offsets taken from the block simulations at one corner."""
    units: np.ndarray          # (192, 4) unit currents at trims 0 to 3
    binary: np.ndarray         # (copies, 4) binary cells, weights 1, 2, 4, 8
    fine: np.ndarray           # (copies, 6) fine DAC bit currents, LSB first
    mirror: np.ndarray         # (copies,) current into cal with every fine bit off
    offset: np.ndarray         # (copies,) comparator input offset, volts
    drift: np.ndarray          # (copies,) offset change per kelvin, volts
    noise: float               # comparator input noise, volts rms
    stage_current: np.ndarray  # differential current into the summing nodes
    stage_output: np.ndarray   # differential output voltage


def header_lines():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set; run the model through signoff")
    return [f".include {header}", f".include {netlist}"]


def reference_source():
    # Feed iref through a PMOS mirror, as a host would
    return [
        "vrefsupply refsupply 0 {vdd}",
        "iref0 refdiode 0 16u",
        "xrefdiode refdiode refdiode refsupply refsupply sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xrefmirror iref refdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "vpd pd_a 0 0",
        "xbias iref pd_a vbn vbnc vbt vdda 0 bias",
    ]


def sweep_sources():
    """Trims and fine bits set by one swept source, so each DC point starts from the last."""
    lines = ["vstep step 0 0",
             "bt1 t1 0 v = {vdd} * (u(v(step) - 0.5) * u(1.5 - v(step)) + u(v(step) - 2.5) * u(3.5 - v(step)))",
             "bt2 t2 0 v = {vdd} * u(v(step) - 1.5) * u(3.5 - v(step))"]
    for bit in range(FINE_BITS):
        lines.append(f"bf{bit} f{bit} 0 v = {{vdd}} * u(v(step) - {bit + 0.5}) * u({bit + 1.5} - v(step))")
    return lines


def units_deck():
    """The 192 units at trims 0 to 3 on one bias, DC."""
    lines = ["lamcaldac model: unit currents", *header_lines(), "vdda vdda 0 {vdd}", *reference_source(), *sweep_sources()]
    for array in range(ARRAYS):
        outputs = " ".join(f"u{array}_{cell}" for cell in reversed(range(CELLS)))
        lines.append(f"xunits{array} vbn vbnc vbt {' '.join(['t1'] * CELLS)} {' '.join(['t2'] * CELLS)} {outputs} 0 unit_array")
        for cell in range(CELLS):
            lines.append(f"vu{array}_{cell} u{array}_{cell} 0 {{vdd/2 - {OUTPUT_DROP}}}")

    # A 1 TOhm shunt on every node lets the bias converge without gmin stepping
    lines.append(".option rshunt=1e12")
    control = [".control", "set noaskquit", "dc vstep 0 3 1"]
    for step in range(4):
        for array in range(ARRAYS):
            for cell in range(CELLS):
                control.append(f"let x = -vu{array}_{cell}#branch[{step}]")
                control.append(f"echo \"@unit {array * CELLS + cell} {step} $&x\"")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def binary_deck():
    """Binary copies on the same bias, one operating point."""
    lines = ["lamcaldac model: binary currents", *header_lines(), "vdda vdda 0 {vdd}", *reference_source()]
    for copy in range(BINARY_COPIES):
        outputs = " ".join(f"b{copy}_{bit}" for bit in reversed(range(4)))
        lines.append(f"xbinary{copy} vbn vbnc vbt {outputs} vdda 0 binary_array")
        for bit in range(4):
            lines.append(f"vb{copy}_{bit} b{copy}_{bit} 0 {{vdd/2 - {OUTPUT_DROP}}}")
    lines.append(".option rshunt=1e12")
    control = [".control", "set noaskquit", "op"]
    for copy in range(BINARY_COPIES):
        for bit in range(4):
            control.append(f"let x = -vb{copy}_{bit}#branch")
            control.append(f"echo \"@binary {copy} {bit} $&x\"")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def frontends_deck():
    """Fine DAC copies on the same bias, DC; step k + 1 turns fine bit k on alone."""
    lines = ["lamcaldac model: fine DAC currents", *header_lines(), "vdda vdda 0 {vdd}", *reference_source(),
             *sweep_sources()]

    # Hold cal at the vref_sar level
    fine = " ".join(f"f{bit}" for bit in reversed(range(FINE_BITS)))
    for copy in range(FRONTEND_COPIES):
        lines.append(f"xfront{copy} cal{copy} vref{copy} {fine} 0 vbn vbnc vbt pd_a vdda 0 sar_frontend")
        lines.append(f"vcal{copy} cal{copy} 0 {{vdd/2}}")
    lines.append(".option rshunt=1e12")
    control = [".control", "set noaskquit", f"dc vstep 0 {FINE_BITS} 1"]
    for step in range(FINE_BITS + 1):
        for copy in range(FRONTEND_COPIES):
            control.append(f"let x = vcal{copy}#branch[{step}]")
            control.append(f"echo \"@cal {copy} {step} $&x\"")
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def comparator_deck(temperature):
    """Comparator copies, each driven to its balance, then the input noise of one."""
    lines = ["lamcaldac model: comparator offset and noise", *header_lines(),
             "vdda vdda 0 {vdd}", *reference_source(), "vcm cm 0 {vdd/2}"]
    for copy in range(COMPARATOR_COPIES):
        lines.append(f"vd{copy} in{copy} cm dc 0 ac 1")
        lines.append(f"xcomp{copy} in{copy} cm 0 cmp{copy} pd_a vbn vbnc vdda 0 comparator")
        lines.append(f"ccmp{copy} cmp{copy} 0 5f")

    # A DC sweep through the latch converges slowly, so each preamplifier is
    # balanced by bisection on operating points, then read between the last
    # bracket's ends; set variables carry the numbers from one op plot to the next
    control = [".control", "set noaskquit"]
    for label, temp in (("cold", temperature), ("warm", temperature + DRIFT_STEP_C)):
        control.append(f"option temp = {temp}")
        for end, value in (("lo", -OFFSET_BRACKET), ("hi", OFFSET_BRACKET)):
            control += [f"alter vd{copy} dc = {value}" for copy in range(COMPARATOR_COPIES)]
            control.append("op")
            for copy in range(COMPARATOR_COPIES):
                control += [f"let tmp = v(xcomp{copy}.d2) - v(xcomp{copy}.d1)", f"set y{end}_{copy} = \"$&tmp\"",
                            f"set {end}_{copy} = {value}"]
        for step in range(BISECTION_STEPS):
            for copy in range(COMPARATOR_COPIES):
                control += [f"let tmp = (($lo_{copy}) + ($hi_{copy})) / 2", f"set x_{copy} = \"$&tmp\"",
                            f"alter vd{copy} dc = $x_{copy}"]
            control.append("op")
            for copy in range(COMPARATOR_COPIES):
                control += [f"let y = v(xcomp{copy}.d2) - v(xcomp{copy}.d1)",
                            "if y > 0",
                            f"set hi_{copy} = $x_{copy}", f"set yhi_{copy} = \"$&y\"",
                            "else",
                            f"set lo_{copy} = $x_{copy}", f"set ylo_{copy} = \"$&y\"",
                            "end"]
        for copy in range(COMPARATOR_COPIES):
            control.append(f"echo \"@{label} {copy} $lo_{copy} $hi_{copy} $ylo_{copy} $yhi_{copy}\"")
    control += [f"option temp = {temperature}",
                *(f"alter vd{copy} dc = 0" for copy in range(COMPARATOR_COPIES)),
                "noise v(xcomp0.d2, xcomp0.d1) vd0 dec 20 1k 1g",
                "let x = inoise_total",
                "echo \"@noise 0 $&x\"",
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def stage_deck():
    """Output stage swept over the full differential current, DC."""
    lines = ["lamcaldac model: output stage transfer", *header_lines(), ".include {}".format(os.path.abspath("spice/output_stage.sp")),
             "vdda vdda 0 {vdd}", *reference_source(),
             f"isump sump 0 {STAGE_COMMON}", f"isumn sumn 0 {STAGE_COMMON}", "idiff sumn sump dc 0",
             "xoutput sump sumn voutp voutn voutp voutn voutp voutn vbn vbnc pd_a vdda 0 output_stage"]
    control = [".control", "set noaskquit", f"dc idiff {-STAGE_SPAN} {STAGE_SPAN} {STAGE_STEP}",
               "wrdata stage.txt v(voutp)-v(voutn)", ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def run_deck(folder, name, text):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation\(s\) aborted|doAnalyses: ", result.stdout + result.stderr, re.M):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    return result.stdout


def parse_tagged(text, tag, shape, per_line=1):
    """Fill an array from '@tag index... value...' lines; every entry must be present and finite.

    The last axis holds the values of one line when per_line is above one.
    """
    values = np.full(shape, np.nan)
    indices = len(shape) - (1 if per_line > 1 else 0)
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0] != "@" + tag:
            continue
        try:
            index = tuple(int(token) for token in tokens[1:1 + indices])
            numbers = [float(token) for token in tokens[1 + indices:]]
        except ValueError:
            raise SimulationError(f"@{tag}: unparsed line '{line.strip()}'")
        if len(index) != indices or len(numbers) != per_line or any(i >= n for i, n in zip(index, shape)):
            raise SimulationError(f"@{tag}: malformed line '{line.strip()}'")
        values[index] = numbers if per_line > 1 else numbers[0]
    if not np.all(np.isfinite(values)):
        raise SimulationError(f"@{tag}: {int(np.sum(~np.isfinite(values)))} of {values.size} values missing")
    return values


def read_columns(path, columns):
    """wrdata file: pairs of scale and value columns."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{os.path.basename(path)}: {error}")
    if data.shape[1] != 2 * columns or not np.all(np.isfinite(data)):
        raise SimulationError(f"{os.path.basename(path)}: expected {2 * columns} finite columns, found {data.shape[1]}")
    return data[:, 0], data[:, 1::2]


def read_log(folder, name, text):
    """The output that an earlier run of the deck left in folder."""
    with open(os.path.join(folder, name + ".log")) as handle:
        return handle.read()


def simulate(folder, temperature, progress=print, runner=run_deck):
    # The reference mirror and bias come first in every deck, so all draw the same bias
    progress("block simulations: 192 units at four trims")
    text = runner(folder, "units", units_deck())
    units = parse_tagged(text, "unit", (ARRAYS * CELLS, 4))
    progress("block simulations: binary copies")
    text = runner(folder, "binary", binary_deck())
    binary = parse_tagged(text, "binary", (BINARY_COPIES, 4))
    progress("block simulations: fine DAC copies")
    text = runner(folder, "frontends", frontends_deck())
    cal = parse_tagged(text, "cal", (FRONTEND_COPIES, FINE_BITS + 1))
    mirror = cal[:, 0]
    fine = cal[:, 1:] - mirror[:, None]

    progress("block simulations: comparator offset at two temperatures and input noise")
    text = runner(folder, "comparator", comparator_deck(temperature))
    offsets = []
    for label in ("cold", "warm"):
        low, high, below, above = parse_tagged(text, label, (COMPARATOR_COPIES, 4), per_line=4).T
        if np.any(below >= 0) or np.any(above <= 0):
            raise SimulationError(f"comparator offset outside +-{OFFSET_BRACKET * 1e3:g} mV at the {label} temperature")
        offsets.append(low - below * (high - low) / (above - below))
    offset = offsets[0]
    drift = (offsets[1] - offsets[0]) / DRIFT_STEP_C
    noise = parse_tagged(text, "noise", (1,))[0]

    progress("block simulations: output stage over the full swing")
    runner(folder, "stage", stage_deck())
    # idiff moves current from sumn to sump, so the summing nodes' sink difference is -2 idiff
    swept, output = read_columns(os.path.join(folder, "stage.txt"), 1)
    order = np.argsort(-2 * swept)
    return Blocks(units, binary, fine, mirror, offset, drift, float(noise), (-2 * swept)[order], output[order, 0])
