"""Bias benches"""

import cmath
import dataclasses
import math
import os
import re
import time
from pathlib import Path

from axmel import InputError, cdl, rails, spice, template

ROOT = spice.ROOT
BUILD = ROOT / "build" / "bias"
LEF = ROOT / "lef"
BIAS = spice.BIAS_CELL
ARRAY = "mcml_array"
LATCH = "mcml_latch"
BENCHES = ("dc", "startup", "loop")

# Loads on VBN: one latch, and 2 pF for the VBN net of prbs7_core
LOADS = ("latch", "core2p")
CORE_VBN = 2e-12

# Loop: opened at the replica tail's gate, whose drain the schematic names nt
TAIL_NODE = "nt"
OPEN_PORT = "VBNR"
AC_POINTS = 40
AC_RANGE = (1e3, 1e10)
STEP_MV = 1.0
STEP_AT_NS = 20.0
LOOP_TRAN_NS = (0.1, 300.0)

# Start-up: VDD ramps, the band VBN must settle in, and how still it must be over the end of the run
RAMPS_NS = (10.0, 10000.0)
SETTLED_AFTER_NS = 3000.0
SETTLE_SHARE = 0.01
STILL_SHARE = 0.002
STILL_NS = 500.0

# DC: phases of data and clock, each read at its end but the first SETTLING, which set every latch and both of
# mcml_msff's. In the phases read, every latch and both latches of mcml_msff hold each value, with D equal and with D
# opposite, and every output is read high and low. Both columns take the same phases.
PHASE_NS = 5.0
EDGE_NS = 0.05
READ_BEFORE_NS = 0.2
SETTLING = 2
DATA = (1, 1, 1, 1, 0, 0, 1, 1, 0, 0, 0, 1, 1, 0)
CLOCK = (1, 0, 1, 0, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1)
TEST_DROP = 0.4
# The readings are settled levels: a 10 ps step limit gave the same figures within 0.01 mV, at four times the cost
DC_STEP_NS = 0.05

# Each input pair of the array is driven by a transparent mcml_latch on VBN, whose low level is a real cell's
INPUT_PAIRS = {"D": ("DB", "data"), "CK": ("CKB", "clock")}


class BiasError(InputError):
    """A bias bench that could not be set up, run or read."""


@dataclasses.dataclass
class Setting:
    corner: str
    vdd: float
    header: list
    netlists: list
    folder: Path
    ngspice: str
    osdi: list


def includes(setting):
    return [f'.include "{path}"' for path in setting.netlists]


def signoff_setting(environment, tools):
    """The corner and netlists of one run under `signoff run` or `signoff sim`."""
    ngspice, _, osdi = tools
    corner, vdd, header, netlists, folder = spice.signoff_run(environment)
    return Setting(corner, vdd, header, netlists, folder, ngspice, osdi)


def schematic_setting(corner, tools, cells, folder):
    """A corner on the CDL schematics of some cells and of the cells they place."""
    ngspice, models, osdi = tools
    found = []
    for name in cells:
        cell = cdl.schematic(name)
        found.append(cell.path)
        for device in cell.devices.values():
            inner = cdl.CELLS / f"{device.model}.cdl"
            if inner.is_file():
                found.append(inner)
    paths = list(dict.fromkeys(Path(path).resolve() for path in found))
    return Setting(corner.name, corner.vdd, spice.corner_lines(corner, models), paths, Path(folder) / corner.name,
                   ngspice, osdi)


def ports(setting, cell):
    return spice.subcircuit_ports(setting.netlists, cell)


# Loop

def width_of(words):
    for word in words:
        key, equals, value = word.partition("=")
        if equals and key.lower() == "w":
            try:
                return cdl.number(value) * 1e6
            except ValueError:
                raise BiasError(f"unparsed width {word}") from None
    raise BiasError(f"no width on {' '.join(words)}")


def open_loop(paths, tail_width, cell=BIAS, node=TAIL_NODE, gate="VBN", port=OPEN_PORT):
    """cml_bias as CELL_open, with the gate of every device of its replica tail (drain or source on node, gate on
    gate) moved to a new last port. The devices moved must add up to the schematic's tail width within 1%."""
    lines = spice.subcircuit_lines(paths, cell)
    head = lines[0].split()
    names = [word for word in head[2:] if "=" not in word]
    if port.lower() in (name.lower() for name in names):
        raise BiasError(f"{cell} already has a port {port}")
    opened = [" ".join([head[0], f"{cell}_open", *names, port, *(word for word in head[2:] if "=" in word)])]
    moved, width = 0, 0.0
    for line in lines[1:-1]:
        words = line.split()
        if (len(words) >= 6 and words[0][0].lower() in "xm" and words[5].lower() == "sg13_lv_nmos"
                and words[2].lower() == gate.lower() and node.lower() in (words[1].lower(), words[3].lower())):
            words[2] = port
            moved += 1
            width += width_of(words[6:])
            line = " ".join(words)
        opened.append(line)
    opened.append(f".ends {cell}_open")
    if not moved:
        raise BiasError(f"{cell}: no device with its gate on {gate} and its drain or source on {node}")
    if abs(width - tail_width) > 0.01 * tail_width:
        raise BiasError(f"{cell}: the devices on {node} with their gate on {gate} are {width:g} um wide, "
                        f"the replica tail {tail_width:g} um")
    return opened


def loop_gain(voltage, current):
    """[(frequency, T)] by double injection at one node. voltage holds v(b) and the current from the driving side
    into b with the series source at 1, current holds v(b) with a unit current into b. For a driver of open-circuit
    gain -K and impedance Zo into a node of admittance Yi, T = K / (1 + Zo Yi)."""
    frequencies = voltage["frequency"]
    if current["frequency"] != frequencies:
        raise BiasError("the two ac runs have different frequencies")
    points = []
    for index, frequency in enumerate(frequencies):
        b1 = complex(voltage["real(vb)"][index], voltage["imag(vb)"][index])
        i1 = complex(voltage["real(iv)"][index], voltage["imag(iv)"][index])
        b2 = complex(current["real(vb)"][index], current["imag(vb)"][index])
        below = b1 * b1 + b2 * i1
        if below == 0:
            raise BiasError(f"no loop gain at {frequency:g} Hz: the injections read zero")
        points.append((frequency, (b1 - b1 * b1 - b2 * i1) / below))
    return points


def phase_margin(points):
    """(phase margin in degrees, unity-gain frequency) of a loop gain: the least margin where |T| crosses one.
    The loop must have a gain above one and a phase near zero at its first frequency, so that it is negative
    feedback, and must cross one in the sweep."""
    if len(points) < 2:
        raise BiasError("no loop gain to read")
    first = points[0][1]
    if abs(first) <= 1:
        raise BiasError(f"loop gain {abs(first):.3g} at {points[0][0]:g} Hz, not above one")
    start = math.degrees(cmath.phase(first))
    if abs(start) > 45:
        raise BiasError(f"loop gain phase {start:.1f} degrees at {points[0][0]:g} Hz: not negative feedback")
    phases, last = [], None
    for _, gain in points:
        phase = math.degrees(cmath.phase(gain))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    margins = []
    for index in range(1, len(points)):
        (f0, t0), (f1, t1) = points[index - 1], points[index]
        m0, m1 = math.log(abs(t0)), math.log(abs(t1))
        if (m0 >= 0) == (m1 >= 0):
            continue
        share = m0 / (m0 - m1)
        frequency = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
        phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
        margins.append((180 + phase, frequency))
    if not margins:
        raise BiasError(f"the loop gain does not cross one from {points[0][0]:g} to {points[-1][0]:g} Hz")
    return min(margins)


def step_figures(times, values, start):
    """(overshoot in %, 10 to 90% rise in s, change in V) of a step response that begins at start."""
    before = spice.at_time(times, values, start)
    final = values[-1]
    change = final - before
    if change == 0:
        raise BiasError("VBN did not move after the step")
    sign = 1 if change > 0 else -1
    after = [(moment, value) for moment, value in zip(times, values) if moment >= start]
    beyond = max(sign * (value - final) for _, value in after)
    low = next(moment for moment, value in after if sign * (value - before) >= 0.1 * abs(change))
    high = next(moment for moment, value in after if sign * (value - before) >= 0.9 * abs(change))
    return max(beyond, 0.0) / abs(change) * 100 + 0.0, high - low, change


def predicted_overshoot(margin):
    """The step overshoot in % of a two-pole loop with this phase margin."""
    if margin >= 90:
        return 0.0

    # Damping from tan(PM) = 2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2), by bisection
    low, high = 0.0, 10.0
    for _ in range(80):
        zeta = (low + high) / 2
        angle = math.degrees(math.atan2(2 * zeta, math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)))
        low, high = (zeta, high) if angle < margin else (low, zeta)
    zeta = (low + high) / 2
    return 0.0 if zeta >= 1 else 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def load_lines(setting, load, suffix=""):
    """The VBN load of one case: a latch, transparent with D high, or 2 pF."""
    vbn, vdd, vrb = f"vbn{suffix}", f"vdd{suffix}", f"vrb{suffix}"
    if load == "core2p":
        return [f"CLOAD{suffix} {vbn} vss {CORE_VBN:g}"]
    if load == "latch":
        nets = {"D": vdd, "DB": vrb, "CK": vdd, "CKB": vrb, "Q": f"q{suffix}", "QB": f"qb{suffix}", "VBN": vbn,
                "VDD": vdd, "VSS": "vss"}
        return [spice.instance(f"XLOAD{suffix}", LATCH, ports(setting, LATCH), nets)]
    raise BiasError(f"unknown VBN load {load}")


def loop_run(setting, load):
    """Loop gain and step of one VBN load; the figures of that load."""
    tail = cdl.schematic(BIAS).device("XMTAIL").size("w")
    opened = open_loop(setting.netlists, tail)
    names = ports(setting, BIAS) + [OPEN_PORT]
    nets = {"IREF": "iref", "VBN": "vbn", "VRB": "vrb", "VDD": "vdd", "VSS": "vss", OPEN_PORT: "vbnr"}
    folder = setting.folder / "loop" / load
    text = spice.fill("loop", load=load, corner=setting.corner, header=setting.header, includes=includes(setting),
                      opened=opened, iref=f"{spice.IREF_CURRENT * 1e6:g}",
                      bias=spice.instance("XBIAS", f"{BIAS}_open", names, nets), step_mv=f"{STEP_MV:g}",
                      step_at=f"{STEP_AT_NS:g}", load_lines=load_lines(setting, load), points=AC_POINTS,
                      fstart=f"{AC_RANGE[0]:g}", fstop=f"{AC_RANGE[1]:g}", voltage_output="voltage.txt",
                      current_output="current.txt", step_output="step.txt", tran_step=f"{LOOP_TRAN_NS[0]:g}",
                      tran_stop=f"{LOOP_TRAN_NS[1]:g}")
    spice.run(folder, text, setting.ngspice, setting.osdi, "loop.sp", "step.txt")
    voltage = spice.read_waves(folder / "voltage.txt", ["real(vb)", "imag(vb)", "real(iv)", "imag(iv)"],
                               scale="frequency")
    current = spice.read_waves(folder / "current.txt", ["real(vb)", "imag(vb)"], scale="frequency")
    points = loop_gain(voltage, current)
    margin, unity = phase_margin(points)
    step = spice.read_waves(folder / "step.txt", ["v(vbn)"])
    overshoot, rise, change = step_figures(step["time"], step["v(vbn)"], STEP_AT_NS * 1e-9)
    return {"phase_margin_deg": margin, "unity_mhz": unity / 1e6, "dc_gain_db": 20 * math.log10(abs(points[0][1])),
            "step_overshoot_pct": overshoot, "step_predicted_overshoot_pct": predicted_overshoot(margin),
            "step_rise_ns": rise * 1e9, "step_rise_from_unity_ns": 0.35 / unity * 1e9, "step_mv": change * 1e3}


def loop_bench(setting):
    figures = {}
    for load in LOADS:
        spice.say(f"bias: loop with {load} on VBN at {setting.corner}")
        figures |= {f"{load}_{name}": value for name, value in loop_run(setting, load).items()}
    worse = min(LOADS, key=lambda load: (figures[f"{load}_phase_margin_deg"], load))
    return {"phase_margin_deg": figures[f"{worse}_phase_margin_deg"], **figures}


# Start-up

def settle_time(times, supply, vbn, vdd):
    """(seconds from the supply's first rise through 90% of vdd until VBN stays within SETTLE_SHARE of its final
    value, final value); zero when VBN is there already. VBN must be still over the run's last STILL_NS."""
    crossed = next((index for index, value in enumerate(supply) if value >= 0.9 * vdd), None)
    if crossed is None or crossed == 0:
        raise BiasError("VDD does not rise through 90% in the run")
    before, after = supply[crossed - 1], supply[crossed]
    rise = times[crossed - 1] + (times[crossed] - times[crossed - 1]) * (0.9 * vdd - before) / (after - before)
    final = vbn[-1]
    if final <= 0:
        raise BiasError(f"VBN ends at {final:.4f} V")
    end = times[-1]
    if end - rise < STILL_NS * 1e-9:
        raise BiasError("the run ends too soon after VDD reaches 90%")
    if moved := [value for moment, value in zip(times, vbn)
                 if moment >= end - STILL_NS * 1e-9 and abs(value - final) > STILL_SHARE * final]:
        raise BiasError(f"VBN still moves at the end of the run ({moved[0]:.4f} V against {final:.4f} V)")
    outside = [moment for moment, value in zip(times, vbn) if abs(value - final) > SETTLE_SHARE * final]
    return max(0.0, max(outside, default=0.0) - rise), final


def startup_copy(setting, load, ramp_ns):
    """One copy of cml_bias with its own ramped supply and reference, and its VBN load."""
    suffix = f"_{load}"
    vdd, iref = f"vdd{suffix}", f"iref{suffix}"
    nets = {"IREF": iref, "VBN": f"vbn{suffix}", "VRB": f"vrb{suffix}", "VDD": vdd, "VSS": "vss"}
    return [f"* {load} on VBN",
            f"VVDD{suffix} {vdd} 0 pwl(0 0 {ramp_ns:g}n {{vdd}})",
            f"IIREF{suffix} {vdd} {iref} pwl(0 0 {ramp_ns:g}n {spice.IREF_CURRENT * 1e6:g}u)",
            spice.instance(f"XBIAS{suffix}", BIAS, ports(setting, BIAS), nets),
            *load_lines(setting, load, suffix), ""]


def startup_run(setting, ramp_ns):
    folder = setting.folder / "startup" / f"ramp{ramp_ns:g}ns"
    copies = ["VVSS vss 0 0", ""]
    vectors = []
    for load in LOADS:
        copies += startup_copy(setting, load, ramp_ns)
        vectors += [f"v(vdd_{load})", f"v(vbn_{load})"]
    stop = ramp_ns + SETTLED_AFTER_NS
    text = spice.fill("startup", ramp_ns=f"{ramp_ns:g}", corner=setting.corner, header=setting.header,
                      includes=includes(setting), copies=copies, tran_step=f"{max(ramp_ns / 1000, 0.01):g}",
                      tran_stop=f"{stop:g}", max_step=f"{min(max(ramp_ns / 10, 1.0), 5.0):g}", output="startup.txt",
                      vectors=" ".join(vectors))
    waves = spice.read_waves(spice.run(folder, text, setting.ngspice, setting.osdi, "startup.sp", "startup.txt"),
                             vectors)
    return {load: settle_time(waves["time"], waves[f"v(vdd_{load})"], waves[f"v(vbn_{load})"], setting.vdd)
            for load in LOADS}


def startup_bench(setting):
    figures, worst = {}, None
    for ramp in RAMPS_NS:
        spice.say(f"bias: start-up with a {ramp:g} ns ramp at {setting.corner}")
        for load, (settle, final) in startup_run(setting, ramp).items():
            figures[f"ramp{ramp:g}ns_{load}_settle_us"] = settle * 1e6
            figures[f"ramp{ramp:g}ns_{load}_vbn_v"] = final
            worst = settle if worst is None else max(worst, settle)
    return {"settle_us": worst * 1e6, **figures}


# DC

def lef_width(cell, folder=LEF):
    """A cell's width in um from its LEF's SIZE."""
    path = Path(folder) / f"{cell}.lef"
    try:
        text = path.read_text()
    except OSError as error:
        raise BiasError(f"{path}: {error.strerror or error}") from None
    match = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.MULTILINE)
    if not match:
        raise BiasError(f"{path}: no SIZE")
    return float(match[1])


def array_cells(array=None):
    """[(instance, cell, {output port: array net})] of the array's schematic, in its order. cml_bias's outputs are
    bias, not signals, so it has none here."""
    array = cdl.schematic(ARRAY) if array is None else array
    found = []
    for device in array.devices.values():
        if device.model in cdl.TERMINALS:
            raise BiasError(f"{ARRAY}: {device.name} is a {device.model}, not a cell")
        cell = cdl.schematic(device.model)
        if len(cell.ports) != len(device.nodes):
            raise BiasError(f"{ARRAY}: {device.name} has {len(device.nodes)} nodes for {len(cell.ports)} ports")
        outputs = {port: node for port, node in zip(cell.ports, device.nodes) if cell.directions.get(port) == "O"}
        found.append((device.name, device.model, outputs if device.model != BIAS else {}))
    if not any(outputs for _, _, outputs in found):
        raise BiasError(f"{ARRAY}: no cell with an output")
    return found


def pwl(levels):
    points = [f"0 {levels[0]}"]
    for index in range(1, len(levels)):
        moment = index * PHASE_NS
        points.append(f"{moment:g}n {levels[index - 1]} {moment + EDGE_NS:g}n {levels[index]}")
    return " ".join(points)


def reading_times():
    return [((index + 1) * PHASE_NS - READ_BEFORE_NS) * 1e-9 for index in range(SETTLING, len(DATA))]


def input_pairs(ports):
    """[(plus port, minus port, phase)] of the array's input pairs, each driven from the phase source named."""
    names = [port.upper() for port in ports]
    found = []
    for name in names:
        base = name.rstrip("0123456789")
        if base not in INPUT_PAIRS:
            continue
        minus, phase = INPUT_PAIRS[base]
        complement = minus + name[len(base):]
        if complement not in names:
            raise BiasError(f"{ARRAY}: port {name} has no {complement}")
        found.append((name, complement, phase))
    if not found:
        raise BiasError(f"{ARRAY}: no input pair to drive")
    return found


def driver_lines(setting, pairs):
    """A transparent mcml_latch for each input pair, on a supply of its own and VBN, its D from the pair's phase
    source."""
    latch = ports(setting, LATCH)
    return [spice.instance(f"XDRIVE_{plus}", LATCH, latch,
                           {"D": phase, "DB": f"{phase}b", "CK": "vdd", "CKB": "vrb", "Q": plus.lower(),
                            "QB": minus.lower(), "VBN": "vbn", "VDD": "vdrive", "VSS": "vss"})
            for plus, minus, phase in pairs]


def swing_figures(levels, references):
    """(least swing, greatest swing, greatest error in % against VDD - VRB, (output of each)) from each output's
    readings and the VDD - VRB readings at the same moments. A reading above the middle of the swing is high, and
    an output's least swing is its lowest high reading less its highest low reading, its greatest swing its highest
    high reading less its lowest low reading. An output with no reading on one side has no swing."""
    if not levels:
        raise BiasError("no output to read")
    if not references or min(references) <= 0:
        raise BiasError(f"VDD - VRB reads {min(references, default=0):.4f} V")
    reference = sum(references) / len(references)
    least, most = {}, {}
    for output, values in levels.items():
        middle = max(values) - reference / 2
        high = [value for value in values if value > middle]
        low = [value for value in values if value <= middle]
        if not high or not low:
            least[output] = most[output] = 0.0
            continue
        least[output], most[output] = min(high) - max(low), max(high) - min(low)
    errors = {output: max(abs(least[output] - reference), abs(most[output] - reference)) / reference * 100
              for output in levels}
    low_output = min(least, key=lambda output: (least[output], output))
    high_output = max(most, key=lambda output: (most[output], output))
    worst = max(errors, key=lambda output: (errors[output], output))
    return least[low_output], most[high_output], errors[worst], (low_output, high_output, worst)


def rail_current(row, currents, widths):
    """The greatest current in mA on a piece of a row's Metal1 rails, per um of rail width."""
    rail = template.VSS_RAIL[1] - template.VSS_RAIL[0]
    return rails.row_load(row, currents, widths).rail_ma / rail


def dc_bench(setting, rows):
    cells = array_cells()
    placed = [name for row in rows for name in row if name != rails.TAP]
    if placed != [cell for _, cell, _ in cells]:
        raise BiasError(f"{ARRAY}: the rows place {' '.join(placed)}, "
                        f"the schematic {' '.join(cell for _, cell, _ in cells)}")
    nets = {"IREF": "iref", "VBN": "vbn", "VRB": "vrb", "VDD": "vdd", "VSS": "vss"}
    outputs = sorted({net for _, _, found in cells for net in found.values()})
    pairs = input_pairs(ports(setting, ARRAY))
    nets |= {port: port.lower() for pair in pairs for port in pair[:2]}
    for port in ports(setting, ARRAY):
        if port.upper() in nets:
            continue
        if port in outputs:
            nets[port.upper()] = port.lower()
        else:
            raise BiasError(f"{ARRAY}: port {port} is no input, output or supply the bench knows")
    drivers = driver_lines(setting, pairs)
    vectors = ["v(vdd)", "v(vrb)", "supply", "rtest_current"] + [f"v({output.lower()})" for output in outputs]
    resistor = cdl.schematic(LATCH).device("XRLOAD0")
    folder = setting.folder / "dc"
    text = spice.fill("dc", corner=setting.corner, header=setting.header, includes=includes(setting),
                      iref=f"{spice.IREF_CURRENT * 1e6:g}", data=pwl(DATA), clock=pwl(CLOCK),
                      array=spice.instance("XARRAY", ARRAY, ports(setting, ARRAY), nets), drivers=drivers,
                      load_resistor=f"{resistor.model} w={resistor.size('w'):g}u l={resistor.size('l'):g}u b=0",
                      test_drop=f"{TEST_DROP:g}", tran_step=f"{DC_STEP_NS:g}", tran_stop=f"{len(DATA) * PHASE_NS:g}",
                      output="dc.txt", vectors=" ".join(vectors))
    waves = spice.read_waves(spice.run(folder, text, setting.ngspice, setting.osdi, "dc.sp", "dc.txt"), vectors)

    # Read every output and VDD - VRB at the end of each phase
    moments = reading_times()
    read = {vector: [spice.at_time(waves["time"], waves[vector], moment) for moment in moments] for vector in vectors}
    references = [vdd - vrb for vdd, vrb in zip(read["v(vdd)"], read["v(vrb)"])]
    levels = {output: read[f"v({output.lower()})"] for output in outputs}
    least, most, error, (low_output, high_output, error_output) = swing_figures(levels, references)

    # Take each cell's current from its loads, and cml_bias's as the rest of the supply
    resistance = TEST_DROP / (sum(read["rtest_current"]) / len(moments))
    per_instance, signal = [], 0.0
    for name, cell, found in cells:
        current = sum(sum(read["v(vdd)"][k] - read[f"v({net.lower()})"][k] for net in found.values())
                      for k in range(len(moments))) / len(moments) / resistance
        per_instance.append([name, cell, current])
        signal += current
    supply = sum(read["supply"]) / len(moments)
    for entry in per_instance:
        if entry[1] == BIAS:
            entry[2] = supply - signal

    # Spread each row's currents over its rails
    rail, placed = 0.0, iter(per_instance)
    for row in rows:
        currents = {rails.TAP: 0.0}
        for name in row:
            if name != rails.TAP:
                _, cell, current = next(placed)
                # A cell placed twice in a row is taken at the larger of its two currents
                currents[cell] = max(currents.get(cell, 0.0), current * 1e3)
        rail = max(rail, rail_current(row, currents, {name: lef_width(name) for name in row}))
    for name, cell, current in per_instance:
        spice.say(f"bias: {name} ({cell}) draws {current * 1e6:.1f} uA")
    spice.say(f"bias: least swing on {low_output}, greatest on {high_output}, greatest error on {error_output}; "
              f"load resistor {resistance:.1f} ohm")
    return {"swing_min_mv": least * 1e3, "swing_max_mv": most * 1e3, "swing_error_pct": error,
            "vdd_minus_vrb_mv": sum(references) / len(references) * 1e3, "load_ohm": resistance,
            "supply_ma": supply * 1e3, "rail_ma_per_um": rail}


# Runs

def array_rows():
    """The rows of the abutment array."""
    from axmel.cells import rows

    return rows.ARRAY


def bench(name, setting):
    if name == "dc":
        return dc_bench(setting, array_rows())
    if name == "startup":
        return startup_bench(setting)
    if name == "loop":
        return loop_bench(setting)
    raise BiasError(f"unknown bias bench {name}; the benches are {', '.join(BENCHES)}")


def check_rails(figures):
    """Refuse a dc run whose worst Metal1 rail piece carries more than the kit's limit per um of width."""
    limit = template.RAIL_CURRENT_LIMIT_MA_PER_UM
    if "rail_ma_per_um" not in figures:
        raise BiasError("the dc run gave no rail current")
    # Compare at a nanoampere a micron, below which the sum of shares is rounding
    if round(figures["rail_ma_per_um"], 6) > limit:
        raise BiasError(f"a Metal1 rail piece carries {figures['rail_ma_per_um']:.4f} mA/um, more than the kit's "
                        f"{limit:g} mA/um")


def print_figures(figures):
    if not figures:
        raise BiasError("no figure to print")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BiasError(f"{name} is {value}")
        print(f"{name} = {value:.6g}", flush=True)


def report(name, figures):
    """Print a bench's figures, then refuse a dc run over the rail limit."""
    print_figures(figures)
    if name == "dc":
        check_rails(figures)


def main(name, schematic=False, corners=None):
    if name not in BENCHES:
        raise BiasError(f"unknown bias bench {name}; the benches are {', '.join(BENCHES)}")
    environment = os.environ
    tools = spice.tools()
    start = time.monotonic()

    # Run one corner for signoff, on the netlists it extracted
    if environment.get("SIGNOFF_DIR"):
        if schematic or corners:
            raise BiasError("under signoff the corner and the netlists come from signoff, "
                            "so --schematic and --corner are not taken")
        report(name, bench(name, signoff_setting(environment, tools)))
        spice.say(f"bias: {name} done in {time.monotonic() - start:.1f} s wall time")
        return 0

    # Run the schematics at the specification's corners
    if not schematic:
        raise BiasError(f"axmel bias {name} runs on the schematics with --schematic, or on extracted netlists "
                        "under `signoff run` or `signoff sim`")
    cells = [ARRAY] if name == "dc" else [BIAS, LATCH]
    for corner in spice.chosen_corners(corners):
        setting = schematic_setting(corner, tools, cells, BUILD / "schematic")
        spice.say(f"bias: {name} at {corner.name} on the schematics")
        report(name, bench(name, setting))
    spice.say(f"bias: {name} done in {time.monotonic() - start:.1f} s wall time")
    return 0
