"""Operating-point margins"""

import concurrent.futures
import dataclasses
import os
import time
from pathlib import Path

from axmel import InputError, cdl, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = cdl.CELLS
BUILD = ROOT / "build" / "margins"
PENDING = ROOT / "signoff" / "pending"
BIAS = CELLS / f"{spice.BIAS_CELL}.cdl"

SATURATION = 0.050
OFF = 0.100
# Each copy starts in its state and settles in a transient, because an operating point of a holding latch
# can land in its other stable state or at the balanced point. The readings are those of the last time point,
# and an output that still moves by more than SETTLED over the last fifth fails.
SETTLE_STEPS = 500
SETTLE_TIME = 5e-9
SETTLED = 0.001
# Crash guard only: one run takes about a second, and a run that reaches it fails
TIMEOUT = 600

LATCH_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "VBN", "VDD", "VSS"]
FLOP_PORTS = ["D", "DB", "CK", "CKB", "Q", "QB", "M", "MB", "VBN", "VDD", "VSS"]
# gm is read for the hand check of vth and vdss
PARAMETERS = ("ids", "gm", "vth", "vdss")
DECK, LOAD_DECK, OUTPUT = "margins.sp", "load.sp", "readings.txt"
RESISTORS = ("rppd", "rsil")
CURRENT = "i(vswing)"
BIAS_NETS = ("vbn", "vrb")


class MarginError(InputError):
    """A margin run that could not be set up, made or read."""


@dataclasses.dataclass(frozen=True)
class State:
    clock: bool
    data: bool

    @property
    def name(self):
        return f"ck{int(self.clock)}d{int(self.data)}"


STATES = [State(clock, data) for clock in (True, False) for data in (True, False)]


@dataclasses.dataclass(frozen=True)
class Bias:
    """A study's CML levels VDD and VDD - swing, and the reference current of the mirror that sets VBN."""
    swing: float
    current: float
    resistance: float = None


@dataclasses.dataclass
class Latch:
    """One latch in one copy of a cell: its instance path in the deck and the deck nets on its ports."""
    path: str
    label: str
    schematic: cdl.Subcircuit
    nets: dict

    def net(self, node):
        return self.nets.get(node, f"{self.path}.{node}").lower()

    def parameter(self, device, name):
        return f"@n.{self.path}.{device.name}.nsg13_lv_nmos[{name}]".lower()

    def where(self, device):
        return f"{self.label}.{device.name}" if self.label else device.name


@dataclasses.dataclass
class Check:
    kind: str
    state: str
    latch: Latch
    device: cdl.Device


@dataclasses.dataclass
class Output:
    state: str
    latch: Latch
    high: str
    low: str
    tails: list


@dataclasses.dataclass
class Bench:
    cell: str
    corner: spice.Corner
    includes: list
    copies: list
    start: dict
    reference: Path = spice.BIAS_SCHEMATIC
    bias: Bias = None
    bias_ports: list = None
    checks: list = dataclasses.field(default_factory=list)
    outputs: list = dataclasses.field(default_factory=list)

    @property
    def swing(self):
        """The input swing: VDD - VRB under cml_bias, or the study's own."""
        return spice.swing(self.corner.vdd) if self.bias is None else self.bias.swing

    def names(self):
        """Every reading the judge needs, in print order."""
        found = []
        if self.bias is None:
            found += [reading(net) for net in BIAS_NETS for reading in (voltage, earlier)]
        for check in self.checks:
            latch, device = check.latch, check.device
            found += [latch.parameter(device, name) for name in PARAMETERS]
            found += [voltage(latch.net(node)) for node in device.nodes[:3]]
        for output in self.outputs:
            found += [voltage(output.high), voltage(output.low), earlier(output.high), earlier(output.low)]
            found += [output.latch.parameter(tail, "ids") for tail in output.tails]
        return list(dict.fromkeys(found))


@dataclasses.dataclass
class Point:
    vgs: float
    vds: float
    ids: float
    gm: float
    vth: float
    vdss: float


@dataclasses.dataclass
class Result:
    cell: str
    corner: str
    saturation: tuple = None
    off: tuple = None
    notes: list = dataclasses.field(default_factory=list)
    vrb: float = None
    error: str = ""
    seconds: float = 0.0


def earlier(net):
    """The reading of a net a fifth of the run before its end."""
    return f"v({net})[early]"


def voltage(net):
    """The reading of a net at the end of the run."""
    return f"v({net})[last]"


def is_latch(schematic):
    # Ask for the CK port too, because cml_bias's replica half-circuit has a clock switch XMCLK of its own
    return "CK" in schematic.ports and any(name.startswith("XMCLK") for name in schematic.devices)


def roles(schematic):
    """The devices of a latch by their names: data pair, hold pair, clock switches and tails."""
    tails = [device for name, device in sorted(schematic.devices.items()) if name.startswith("XMTAIL")]
    if not tails:
        raise MarginError(f"{schematic.path}: {schematic.name} has no tail device XMTAIL*")
    found = {"data": [schematic.device("XMDATA0"), schematic.device("XMDATA1")],
             "hold": [schematic.device("XMHOLD0"), schematic.device("XMHOLD1")],
             "clock": [schematic.device("XMCLK0"), schematic.device("XMCLK1")],
             "tail": tails}
    for device in sum(found.values(), []):
        if device.model != "sg13_lv_nmos":
            raise MarginError(f"{schematic.path}: {device.name} is {device.model}, not sg13_lv_nmos")
    return found


def load(cell, folder=CELLS):
    """A cell's schematic and its latches as [(instance or None, schematic)], or None for a cell that is
    neither a latch nor a flip-flop of latches."""
    folder = Path(folder)
    schematic = cdl.read(folder / f"{cell}.cdl", cell)
    if is_latch(schematic):
        if schematic.ports != LATCH_PORTS:
            raise MarginError(f"{schematic.path}: latch ports {' '.join(schematic.ports)}, "
                              f"expected {' '.join(LATCH_PORTS)}")
        return schematic, [(None, schematic)]
    inner = [(device, cdl.read(folder / f"{device.model}.cdl", device.model))
             for device in schematic.devices.values() if (folder / f"{device.model}.cdl").is_file()]
    if schematic.ports == FLOP_PORTS and inner and all(is_latch(latch) for _, latch in inner):
        return schematic, inner
    return None


def unbenchable(schematic):
    """Why a cell can't be benched, in one line."""
    if "CK" not in schematic.ports:
        return f"{schematic.path}: {schematic.name} has no CK port, so it is neither a latch nor a flip-flop"
    return (f"{schematic.path}: {schematic.name} has a CK port but is neither a latch with clock switches XMCLK* "
            f"nor a flip-flop of latches with ports {' '.join(FLOP_PORTS)}")


def left_out(schematic):
    """Why a cell without a CK port is not benched, for the printed line."""
    clocks = [port for port in schematic.ports if port.startswith("CK")]
    if not clocks:
        return "has no CK port"
    placed = sorted({device.model for device in schematic.devices.values() if device.model not in cdl.TERMINALS})
    return (f"has no CK port but clock ports {' '.join(clocks)}; it places {', '.join(placed) or 'no cell'} "
            "and is not benched as a whole")


def benched_cells(folder=CELLS):
    """The cells of the folder with a CK port, and the others with the reason each is left out. A cell with a
    CK port that is neither a latch nor a flip-flop of latches fails, to avoid a run that passes without it."""
    found, skipped = [], {}
    for path in sorted(Path(folder).glob("*.cdl")):
        schematic = cdl.read(path, path.stem)
        loaded = load(path.stem, folder)
        if "CK" in schematic.ports:
            if loaded is None:
                raise MarginError(unbenchable(schematic))
            found.append(path.stem)
        else:
            skipped[path.stem] = left_out(schematic)
    return found, skipped


def deck_net(state, port):
    """The net of the deck on a port of the copy for a state: a level, a supply or the copy's own output."""
    levels = {"D": state.data, "DB": not state.data, "CK": state.clock, "CKB": not state.clock}
    if port in levels:
        return "hi" if levels[port] else "lo"
    if port in ("VBN", "VDD", "VSS"):
        return port.lower()
    return f"{state.name}_{port}".lower()


def bias_ports(schematic=BIAS):
    """cml_bias's ports as its schematic gives them."""
    try:
        return spice.subcircuit_ports([schematic], spice.BIAS_CELL)
    except spice.SpiceError as error:
        raise MarginError(f"the bench takes VBN and VRB from {spice.BIAS_CELL}: {error}") from None


def plan(cell, corner, folder=CELLS, reference=spice.BIAS_SCHEMATIC, bias=None, bias_schematic=BIAS):
    """The bench of one cell at one corner: one copy of the cell for each state, with what to read and judge.
    Without a study's bias, cml_bias sets VBN and VRB."""
    loaded = load(cell, folder)
    if loaded is None:
        raise MarginError(unbenchable(cdl.read(Path(folder) / f"{cell}.cdl", cell)))
    schematic, latches = loaded
    includes = list(dict.fromkeys([schematic.path] + [latch.path for _, latch in latches]))
    bench = Bench(cell, corner, [], [], {}, Path(reference), bias)

    # Place cml_bias from its schematic, or start the study's mirror near its level
    if bias is None:
        bench.bias_ports = bias_ports(bias_schematic)
        includes.append(bias_schematic)
    else:
        bench.start["vbn"] = 0.45
    bench.includes = [Path(path).resolve() for path in includes]

    for state in STATES:
        copy = f"x{state.name}"
        nets = {port: deck_net(state, port) for port in schematic.ports}
        bench.copies.append(f"{copy} {' '.join(nets[port] for port in schematic.ports)} {cell}")
        known = {"hi": True, "lo": False}

        # Place each latch once the level on its data inputs is known
        remaining = list(latches)
        while remaining:
            for instance, latch_schematic in remaining:
                if instance is None:
                    latch = Latch(copy, "", latch_schematic, nets)
                else:
                    inner_nets = {port: nets.get(node, f"{copy}.{node}")
                                  for port, node in zip(latch_schematic.ports, instance.nodes)}
                    latch = Latch(f"{copy}.{instance.name}", instance.name, latch_schematic, inner_nets)
                devices = roles(latch_schematic)
                if all(latch.net(device.nodes[1]) in known for device in devices["data"]):
                    remaining.remove((instance, latch_schematic))
                    break
            else:
                raise MarginError(f"{cell}: no latch has known levels on its data inputs in {state.name}")
            place(bench, state, latch, devices, known)
    return bench


def place(bench, state, latch, devices, known):
    """Add the checks, output levels and start values of one latch in one state."""
    vdd = bench.corner.vdd

    def level(device):
        return known.get(latch.net(device.nodes[1]))

    # Find the phase from the switch under the data pair
    common = devices["data"][0].nodes[2]
    feeding = [device for device in devices["clock"] if device.nodes[0] == common]
    if len(feeding) != 1 or level(feeding[0]) is None:
        raise MarginError(f"{latch.schematic.path}: no clock switch with a known level feeds {common}")
    transparent = level(feeding[0])
    data = {level(device): device for device in devices["data"]}
    if set(data) != {True, False}:
        raise MarginError(f"{bench.cell} {state.name}: the data pair of {latch.path} is not driven apart")

    # Store the opposite of D in a holding copy
    low = data[transparent].nodes[0]
    high = data[not transparent].nodes[0]
    known[latch.net(low)], known[latch.net(high)] = False, True
    bench.outputs.append(Output(state.name, latch, latch.net(high), latch.net(low), devices["tail"]))

    # Start each copy in its stored state, with the inner nodes near their levels
    bench.start[latch.net(high)] = vdd
    bench.start[latch.net(low)] = vdd - bench.swing
    for device in devices["data"][:1] + devices["hold"][:1]:
        bench.start.setdefault(latch.net(device.nodes[2]), vdd - 0.6)
    for device in devices["clock"]:
        bench.start.setdefault(latch.net(device.nodes[2]), vdd - 0.65)

    # Judge the conducting data device, the tails and the off clock switch
    if transparent:
        bench.checks.append(Check("saturation", state.name, latch, data[True]))
    bench.checks += [Check("saturation", state.name, latch, device) for device in devices["tail"]]
    off = [device for device in devices["clock"] if level(device) is False]
    if len(off) != 1:
        raise MarginError(f"{bench.cell} {state.name}: {len(off)} clock switches of {latch.path} are off")
    bench.checks.append(Check("off", state.name, latch, off[0]))


def load_resistor(schematic=CELLS / "mcml_latch.cdl"):
    """The conventional latch's load resistor, from VDD to an output over VSS."""
    resistor = cdl.read(schematic, "mcml_latch").device("XRLOAD0")
    if resistor.model not in RESISTORS or resistor.nodes[0] != "VDD" or resistor.nodes[2] != "VSS":
        raise MarginError(f"{schematic}: XRLOAD0 of mcml_latch is {' '.join(resistor.nodes)} {resistor.model}, "
                          f"not a kit resistor ({', '.join(RESISTORS)}) from VDD to an output over VSS")
    return resistor


def load_deck(corner, models, resistor, swing):
    """One operating point of the load resistor with the swing across it, its ends at VDD and VDD - swing."""
    values = " ".join(f"{key}={value:g}" for key, value in resistor.values.items())
    return spice.fill("margins_load", corner=corner.name, header=spice.corner_lines(corner, models),
                      vdd=f"{corner.vdd:g}", swing=f"{swing:g}",
                      resistor=f"{resistor.name} vdd out vss {resistor.model} {values}", current=CURRENT,
                      output=OUTPUT)


def read_resistance(text, swing, where=OUTPUT):
    """The load resistance in ohms from the current that VSWING drives through it."""
    current = -spice.parse(text, [CURRENT], where)[CURRENT]
    if current <= 0:
        raise MarginError(f"{where}: {CURRENT} is {-current:.4g} A, so no current runs from VDD through the load")
    return swing / current


def study_bias(corner, share, resistance):
    """The levels and mirror current for a swing that is a share of the corner's VDD."""
    swing = share * corner.vdd
    return Bias(swing, swing / resistance, resistance)


def measure_load(corner, share, folder, ngspice, models, osdi):
    """The bias of a study run at one corner, with the load resistance the kit gives there."""
    swing = share * corner.vdd
    output = spice.run(folder, load_deck(corner, models, load_resistor(), swing), ngspice, osdi, LOAD_DECK, OUTPUT,
                       TIMEOUT)
    return study_bias(corner, share, read_resistance(output.read_text(), swing, output))


def deck(bench, models):
    corner, bias = bench.corner, bench.bias
    step = SETTLE_TIME / SETTLE_STEPS

    # Take the low level from cml_bias's VRB, or from the study's own swing with its mirror
    if bias is None:
        fixture = "cml_bias"
        low = "ELO lo 0 vrb 0 1"
        lines = spice.bias_lines(bench.bias_ports)
    else:
        fixture = f"a {bias.current * 1e6:g} uA mirror of the conventional tail"
        low = f"VLO lo 0 {corner.vdd - bias.swing:g}"
        lines = [f"IREF vdd vbn {bias.current * 1e6:g}u", spice.bias_mirror(1, bench.reference)]
    return spice.fill(
        "margins", cell=bench.cell, corner=corner.name, header=spice.corner_lines(corner, models),
        includes=[f'.include "{path}"' for path in bench.includes], vdd=f"{corner.vdd:g}", low=low,
        fixture=fixture, bias=lines, copies=bench.copies,
        initial=[f".ic v({net})={value:.4f}" for net, value in bench.start.items()],
        step=f"{step:.4e}", stop=f"{SETTLE_TIME:.4e}",
        prints=[f"print {name} {'>' if index == 0 else '>>'} {OUTPUT}" for index, name in enumerate(bench.names())])


def point(readings, latch, device):
    drain, gate, source = (readings[voltage(latch.net(node))] for node in device.nodes[:3])
    values = {name: readings[latch.parameter(device, name)] for name in PARAMETERS}
    return Point(vgs=gate - source, vds=drain - source, **values)


def judge(bench, readings):
    """The least saturation and off margins of a run, as (volts, where), with one sanity line per latch
    and state."""
    result = Result(bench.cell, bench.corner.name)
    figures = {"saturation": [], "off": []}
    for check in bench.checks:
        found = point(readings, check.latch, check.device)
        margin = found.vds - found.vdss if check.kind == "saturation" else found.vth - found.vgs
        figures[check.kind].append((margin, f"{check.state} {check.latch.where(check.device)}"))
    result.saturation = worst(figures["saturation"])
    result.off = worst(figures["off"])

    # Check that cml_bias settled too, and note its levels
    if bench.bias is None:
        for net in BIAS_NETS:
            if abs(readings[voltage(net)] - readings[earlier(net)]) > SETTLED:
                raise MarginError(f"{bench.cell} {bench.corner.name}: {net} of {spice.BIAS_CELL} still moves from "
                                  f"{readings[earlier(net)]:.4f} to {readings[voltage(net)]:.4f} V")
        vbn, vrb = readings[voltage("vbn")], readings[voltage("vrb")]
        result.vrb = vrb / bench.corner.vdd
        result.notes.append(f"{spice.BIAS_CELL:16} VBN {vbn:.4f} V  VRB {vrb:.4f} V = {result.vrb:.4f} VDD")

    # Check that every copy settled in the state it was set up for
    for output in bench.outputs:
        for net in (output.high, output.low):
            if abs(readings[voltage(net)] - readings[earlier(net)]) > SETTLED:
                raise MarginError(f"{bench.cell} {bench.corner.name} {output.state}: {net} still moves from "
                                  f"{readings[earlier(net)]:.4f} to {readings[voltage(net)]:.4f} V")
        swing = readings[voltage(output.high)] - readings[voltage(output.low)]
        current = sum(readings[output.latch.parameter(tail, "ids")] for tail in output.tails)
        name = f"{output.state} {output.latch.label}".strip()
        if swing < bench.swing / 2:
            raise MarginError(f"{bench.cell} {bench.corner.name} {name}: {output.high} is {swing * 1e3:.0f} mV "
                              f"above {output.low}, not the state the copy was set to")
        result.notes.append(f"{name:16} tail {current * 1e6:6.1f} uA  swing {swing * 1e3:4.0f} mV")
    return result


def worst(figures):
    if not figures:
        raise MarginError("no figure to judge")
    return min(figures, key=lambda figure: figure[0])


def simulate(bench, folder, ngspice, models, osdi):
    """Run one bench in its own folder and judge it; a run that fails gives a result with its error."""
    start = time.monotonic()
    spice.say(f"start {bench.cell} {bench.corner.name}")
    try:
        output = spice.run(folder, deck(bench, models), ngspice, osdi, DECK, OUTPUT, TIMEOUT)
        result = judge(bench, spice.parse(output.read_text(), bench.names(), output))
    except (MarginError, spice.SpiceError, OSError) as error:
        result = Result(bench.cell, bench.corner.name, error=str(error))
    result.seconds = time.monotonic() - start
    spice.say(f"done  {bench.cell} {bench.corner.name} in {result.seconds:.1f} s"
        f"{': ERROR ' + result.error if result.error else ''}")
    return result


def pending_keys(path=PENDING):
    path = Path(path)
    if not path.exists():
        return set()
    keys = set()
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def verdict(result, pending):
    if result.error:
        return "ERROR"
    if result.saturation[0] >= SATURATION and result.off[0] >= OFF:
        return "pass"
    return "OPEN" if f"axmel:margins:{result.cell}" in pending else "FAIL"


def report(results, pending):
    """Print the table and give the exit status: 0 only when every run was read and met or is pending."""
    print(f"\n{'cell':18} {'corner':6} {'saturation':>10}  {'at':28} {'off':>10}  {'at':28} {'VRB/VDD':>7}  verdict")
    failed = 0
    for result in results:
        status = verdict(result, pending)
        if status in ("FAIL", "ERROR"):
            failed = 1
        if result.error:
            print(f"{result.cell:18} {result.corner:6} {'-':>10}  {'':28} {'-':>10}  {'':28} {'-':>7}  "
                  f"{status}: {result.error}")
            continue
        saturation, off = result.saturation, result.off
        share = "-" if result.vrb is None else f"{result.vrb:.4f}"
        print(f"{result.cell:18} {result.corner:6} {saturation[0] * 1e3:7.1f} mV  {saturation[1]:28} "
              f"{off[0] * 1e3:7.1f} mV  {off[1]:28} {share:>7}  {status}")
    print(f"Limits: saturation at least {SATURATION * 1e3:.0f} mV, off at least {OFF * 1e3:.0f} mV. "
          "State ck1d0 has CK high and D low.")
    return failed


def chosen(cells, folder=CELLS):
    """The cells to bench: those named, or every cell of the folder with a CK port."""
    if cells:
        return list(dict.fromkeys(cells))
    found, skipped = benched_cells(folder)
    for cell, reason in skipped.items():
        print(f"not benched: {cell} {reason}")
    return found


def plan_runs(cells, corners, folder=CELLS, biases=None):
    """Every bench of a run in print order, on cml_bias or at each corner's study bias."""
    benches = [plan(cell, corner, folder, bias=None if biases is None else biases[corner.name])
               for cell in cells for corner in corners]
    if not benches:
        raise MarginError(f"{folder}: no cell to bench, and a run without a bench proves nothing")
    return benches


def main(cells=None, corners=None, jobs=None, swing=None, folder=CELLS):
    if swing is not None and not 0 < swing < 1:
        raise MarginError(f"the swing is a share of VDD between 0 and 1, not {swing:g}")
    ngspice, models, osdi = spice.tools()
    corners = spice.chosen_corners(corners)
    if jobs is None:
        jobs = os.cpu_count() or 1
    if jobs < 1:
        raise MarginError(f"at least one worker is needed, not {jobs}")

    # Collect the cells and plan every run before starting any. A study plans at its nominal tail first, since
    # its mirror current waits for the load runs.
    cells = chosen(cells, folder)
    nominal = None if swing is None else {corner.name: Bias(swing * corner.vdd, spice.TAIL_CURRENT)
                                          for corner in corners}
    benches = plan_runs(cells, corners, folder, nominal)
    pending = pending_keys()

    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        # Measure the load at each corner for a study run, and plan again at its swing
        if swing is not None:
            futures = {corner.name: pool.submit(measure_load, corner, swing, BUILD / "load" / corner.name, ngspice,
                                                models, osdi)
                       for corner in corners}
            biases = {name: future.result() for name, future in futures.items()}
            for name, bias in biases.items():
                print(f"bias {name:5} R_load {bias.resistance:7.1f} ohm  tail {bias.current * 1e6:6.1f} uA  "
                      f"swing {bias.swing * 1e3:5.1f} mV")
            benches = plan_runs(cells, corners, folder, biases)

        # Run in parallel and report in plan order
        print(f"axmel: {len(benches)} ngspice runs on {jobs} workers", flush=True)
        futures = [pool.submit(simulate, bench, BUILD / bench.cell / bench.corner.name, ngspice, models, osdi)
                   for bench in benches]
        results = [future.result() for future in futures]
    for result in results:
        if result.notes:
            print(f"{result.cell} {result.corner}")
            print("".join(f"  {note}\n" for note in result.notes), end="")
    status = report(results, pending)
    if swing is None:
        print(f"Inputs swing from VRB of {spice.BIAS_CELL} to VDD, and {spice.BIAS_CELL} sets VBN.")
    else:
        print(f"Study run at a swing of {swing:g} x VDD, judged on the same limits.")
    print(f"axmel: margins {'failed' if status else 'passed'} in {time.monotonic() - start:.1f} s wall time")
    return status
