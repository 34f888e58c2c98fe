"""Rate bench"""

import bisect
import concurrent.futures
import dataclasses
import functools
import math
import os
import time
from pathlib import Path

from axmel import InputError, cdl, spice

ROOT = Path(__file__).resolve().parent.parent
CELLS = cdl.CELLS
BUILD = ROOT / "build" / "rate"

# Search, in GHz
LOW = 0.5
HIGH = 16.0
STEPS = 8
GRID = 0.5

# Run length in clock periods, and time steps per period at least
CYCLES = 16
JUDGED = 8
POINTS = 100

# CMOS output levels, as shares of VDD
CMOS_HIGH = 0.9
CMOS_LOW = 0.1

# A clock driver settles its net within an eighth of the period, so the ramps last that long too
SETTLING = 8
RAMP = 1 / SETTLING

# Clock driver current, in units of C x swing x f. A CMOS driver only delivers the charge of each period, without
# the static current of a CML driver.
CML_DRIVER = SETTLING
CMOS_DRIVER = 1

# About 20 um of routing on each net between two cells
WIRE = 3e-15

# The kit's own divider, from the netlists that `signoff extract` writes for its cells
KIT_FLOP = "sg13g2_dfrbpq_1"
KIT_INVERTER = "sg13g2_inv_1"

WORKERS = 4
# Crash guard only: a run takes seconds
TIMEOUT = 600
DECK, OUTPUT = "rate.sp", "waves.txt"
SUPPLY, CLOCK = "i(vvdd)", "i(vck)"


class RateError(InputError):
    """A rate run that could not be set up, made or read, or a unit that never divides."""


@dataclasses.dataclass(frozen=True)
class Pair:
    """A differential output, or a single one where minus is None."""
    plus: str
    minus: str | None

    @property
    def name(self):
        return self.plus if self.minus is None else f"{self.plus}/{self.minus}"


@dataclasses.dataclass(frozen=True)
class Levels:
    """The least high and the greatest low of an output, each as a share of VDD less a drop in volts."""
    high_share: float
    high_drop: float
    low_share: float
    low_drop: float

    def at(self, vdd):
        return self.high_share * vdd - self.high_drop, self.low_share * vdd - self.low_drop


CML_LEVELS = Levels(1.0, spice.LOWEST_ONE, 1.0, spice.HIGHEST_ZERO)
CMOS_LEVELS = Levels(CMOS_HIGH, 0.0, CMOS_LOW, 0.0)


@dataclasses.dataclass(frozen=True)
class Unit:
    """A divide-by-two: its instances as (name, cell, {port: net}), with its supplies added to each."""
    name: str
    cell: str
    latches: int
    instances: tuple
    pairs: tuple
    wires: tuple
    start: dict
    cmos: bool = False
    levels: Levels = CML_LEVELS
    driver: int = CML_DRIVER

    @property
    def supplies(self):
        return CMOS_SUPPLIES if self.cmos else SUPPLIES

    def swing(self, vdd):
        """The swing of the clock and of the outputs."""
        return vdd if self.cmos else spice.swing(vdd)

    def driver_ma(self, clock_ff, vdd, ghz):
        return self.driver * clock_ff * 1e-15 * self.swing(vdd) * ghz * 1e9 * 1e3


def divider(name, cell):
    """Two latches of one kind in a loop, the first with its clock ports swapped."""
    first = {"D": "qb2", "DB": "q2", "CK": "ckb", "CKB": "ck", "Q": "q1", "QB": "qb1"}
    second = {"D": "q1", "DB": "qb1", "CK": "ck", "CKB": "ckb", "Q": "q2", "QB": "qb2"}
    return Unit(name, cell, 2, (("X1", cell, first), ("X2", cell, second)), (Pair("q2", "qb2"),),
                ("q1", "qb1", "q2", "qb2"), {"q2": True, "qb2": False, "q1": False, "qb1": True})


# The flip-flop in toggle, with its master output as the quadrature phase
TOGGLE = {"D": "qb", "DB": "q", "CK": "ck", "CKB": "ckb", "Q": "q", "QB": "qb", "M": "m", "MB": "mb"}
# The kit's flip-flop with an inverter from Q back to D, out of reset
KIT_TOGGLE = (("X1", KIT_FLOP, {"Q": "q", "CLK": "ck", "D": "d", "RESET_B": "vdd"}),
              ("X2", KIT_INVERTER, {"Y": "d", "A": "q"}))
UNITS = {
    "msff": Unit("msff", "mcml_msff", 2, (("X1", "mcml_msff", TOGGLE),),
                 (Pair("q", "qb"), Pair("m", "mb")),
                 ("q", "qb"), {"q": True, "qb": False, "m": False, "mb": True}),
    "latch": divider("latch", "mcml_latch"),
    "split": divider("split", "mcml_latch_split"),
    "fbclk": divider("fbclk", "mcml_latch_fbclk"),
    "kit": Unit("kit", KIT_FLOP, 0, KIT_TOGGLE, (Pair("q", None),), ("q", "d"), {"q": False},
                cmos=True, levels=CMOS_LEVELS, driver=CMOS_DRIVER),
}
SUPPLIES = {"VBN": "vbn", "VDD": "vdd", "VSS": "vss"}
CMOS_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


@dataclasses.dataclass
class Setting:
    """Where and how one corner runs: the deck's header lines, the netlists it includes and the tools."""
    corner: str
    vdd: float
    header: list
    netlists: dict
    folder: Path
    ngspice: str
    osdi: list


@dataclasses.dataclass
class Run:
    ghz: float
    failure: str = ""
    supply_ma: float = math.nan
    clock_ff: float = math.nan
    driver_ma: float = math.nan

    @property
    def passed(self):
        return not self.failure


@dataclasses.dataclass
class Top:
    ghz: float
    run: Run
    notes: list
    runs: int


@dataclasses.dataclass
class Result:
    unit: str
    corner: str
    top: Top = None
    error: str = ""
    seconds: float = 0.0


def period(ghz):
    return 1e-9 / ghz


def judged_span(ghz):
    """The (start, end) of the judged periods, in seconds."""
    return (CYCLES - JUDGED) * period(ghz), CYCLES * period(ghz)


def judge(times, plus, minus, ghz, vdd, levels=CML_LEVELS):
    """Why an output fails to divide the clock by two over the judged periods, or "" when it does.

    The output changes sense exactly once a clock period: plus less minus for a pair, plus less the middle of its
    levels for a single output. Each half period between two changes is judged on its own, so plus must reach the
    level of its sense and minus, of a pair, the other level."""
    high, low = levels.at(vdd)
    length = period(ghz)
    start, end = judged_span(ghz)
    if minus is None:
        difference = [value - (high + low) / 2 for value in plus]
    else:
        if len(minus) != len(plus):
            return f"plus has {len(plus)} samples and minus {len(minus)}"
        difference = [one - other for one, other in zip(plus, minus)]
    if len(times) != len(plus):
        return f"{len(times)} times for {len(plus)} samples"

    # One change a clock period
    changes = spice.crossings(times, difference, start, end)
    if len(changes) != JUDGED:
        return f"changes sense {len(changes)} times in the last {JUDGED} clock periods, not once in each"
    for (before, _), (after, _) in zip(changes, changes[1:]):
        if not 0.5 * length < after - before < 1.5 * length:
            return (f"changes sense at {before * 1e9:.3f} ns and again {(after - before) / length:.2f} periods "
                    f"later, not one period")

    # Full levels in each half period between changes
    for (begin, rising), (finish, _) in zip(changes, changes[1:]):
        first, last = bisect.bisect_left(times, begin), bisect.bisect_left(times, finish)
        if first == last:
            return f"no sample from {begin * 1e9:.3f} ns"
        top, bottom = max(plus[first:last]), min(plus[first:last])
        good = top >= high if rising else bottom <= low
        where = f"from {begin * 1e9:.3f} to {finish * 1e9:.3f} ns: plus {bottom:.3f} to {top:.3f} V"
        if minus is not None:
            other_top, other_bottom = max(minus[first:last]), min(minus[first:last])
            good = good and (other_bottom <= low if rising else other_top >= high)
            where += f", minus {other_bottom:.3f} to {other_top:.3f} V"
        if not good:
            return f"no valid {'high' if rising else 'low'} level {where}"
    return ""


def figures(run, waves, unit, vdd):
    """The cells' mean supply current, the clock load and its driver's current over the judged periods."""
    times, length = waves["time"], period(run.ghz)
    start, end = (CYCLES - JUDGED) * length, CYCLES * length
    run.supply_ma = -spice.integral(times, waves[SUPPLY], start, end) / (end - start) * 1e3
    charges = [abs(spice.integral(times, waves[CLOCK], start + edge * length / 2, start + (edge + 1) * length / 2))
               for edge in range(2 * JUDGED)]
    run.clock_ff = sum(charges) / len(charges) / unit.swing(vdd) * 1e15
    run.driver_ma = unit.driver_ma(run.clock_ff, vdd, run.ghz)
    return run


@functools.cache
def kit_netlists():
    """The netlists of the kit's flip-flop and inverter, as `signoff extract` writes them."""
    return spice.signoff_extract((KIT_FLOP, KIT_INVERTER))


def bias_ports(netlists):
    """cml_bias's ports as the unit's netlists give them."""
    try:
        return spice.subcircuit_ports(netlists, spice.BIAS_CELL)
    except spice.SpiceError as error:
        raise RateError(f"the MCML units take VBN from {spice.BIAS_CELL}, whose netlist is missing (under signoff, the "
                        f"rate bench of signoff/mcml.toml must list {spice.BIAS_CELL}): {error}") from None


def deck(unit, setting, ghz):
    length, vdd = period(ghz), setting.vdd
    ramp, width = RAMP * length, length / 2 - RAMP * length
    netlists = setting.netlists[unit.name]
    fields = {"unit": unit.name, "ghz": f"{ghz:g}", "corner": setting.corner, "header": setting.header,
              "includes": [f'.include "{path}"' for path in netlists],
              "timing": f"0 {ramp:.6e} {ramp:.6e} {width:.6e} {length:.6e}"}

    # Bias and clock swing of a CML unit
    if not unit.cmos:
        fields |= {"bias": spice.bias_lines(bias_ports(netlists)), "swing": f"{unit.swing(vdd):.6g}"}

    # Cells, with their ports matched by name
    fields["cells"] = [spice.instance(name, cell, spice.subcircuit_ports(netlists, cell), nets | unit.supplies)
                       for name, cell, nets in unit.instances]
    fields["wires"] = [f"CW{net} {net} vss {WIRE * 1e15:g}f" for net in unit.wires]

    # Hold the start state through the operating point, because a nodeset alone lets the fast corner settle at
    # the balanced point, where a symmetric divider stays in simulation
    low = vdd - unit.swing(vdd)
    fields["initial"] = [f".ic v({net})={vdd if high else low:.4f}" for net, high in unit.start.items()]
    fields |= {"step": f"{length / POINTS:.6e}", "stop": f"{CYCLES * length:.6e}", "output": OUTPUT,
               "vectors": " ".join(vectors(unit))}
    return spice.fill("rate_cmos" if unit.cmos else "rate", **fields)


def vectors(unit):
    nets = [net for pair in unit.pairs for net in (pair.plus, pair.minus) if net is not None]
    return [f"v({net})" for net in nets] + [SUPPLY, CLOCK]


def simulate(unit, setting, ghz, folder):
    """One run at one clock in its own folder, judged and with its figures."""
    text = deck(unit, setting, ghz)
    output = spice.run(folder, text, setting.ngspice, setting.osdi, DECK, OUTPUT, TIMEOUT)
    waves = spice.read_waves(output, vectors(unit))
    run = Run(ghz)
    for pair in unit.pairs:
        minus = None if pair.minus is None else waves[f"v({pair.minus})"]
        failure = judge(waves["time"], waves[f"v({pair.plus})"], minus, ghz, setting.vdd, unit.levels)
        if failure:
            run.failure = f"{pair.name} {failure}"
            return run
    return figures(run, waves, unit, setting.vdd)


def search(attempt, grid=True):
    """The top clock at which attempt(ghz) passes: a bisection, then every grid clock up to its top."""
    runs = {}

    def run(ghz):
        if ghz not in runs:
            runs[ghz] = attempt(ghz)
        return runs[ghz]

    if not (first := run(LOW)).passed:
        raise RateError(f"never divides at {LOW:g} GHz: {first.failure}")
    low, high = LOW, HIGH
    for _ in range(STEPS):
        middle = (low + high) / 2
        if run(middle).passed:
            low = middle
        else:
            high = middle

    # Check the slow clocks, where some dividers fail though they pass near their top
    top, notes = low, []
    if grid:
        for step in range(1, int(top / GRID + 1e-9) + 1):
            ghz = step * GRID
            if not (found := run(ghz)).passed:
                notes.append(f"fails at {ghz:g} GHz ({found.failure}), under the bisection's {top:.3f} GHz")
                top = ghz - GRID
                break
    if top >= HIGH - (HIGH - LOW) / 2 ** STEPS:
        notes.append(f"passes up to the search's top of {HIGH:g} GHz")
    return Top(top, runs[top], notes, len(runs))


def clock_name(ghz):
    return f"{ghz:.4f}GHz"


def measure(unit, setting):
    """Search one unit's top clock at one corner, each run in a folder of its own."""
    start = time.monotonic()
    result = Result(unit.name, setting.corner)
    spice.say(f"start {unit.name} {setting.corner}")

    def attempt(ghz):
        run = simulate(unit, setting, ghz, setting.folder / unit.name / setting.corner / clock_name(ghz))
        spice.say(f"  {unit.name} {setting.corner} {ghz:7.3f} GHz "
                    f"{'pass' if run.passed else 'fail: ' + run.failure}")
        return run

    try:
        result.top = search(attempt)
    except (RateError, spice.SpiceError, OSError) as error:
        result.error = str(error)
    result.seconds = time.monotonic() - start
    spice.say(f"done  {unit.name} {setting.corner} in {result.seconds:.1f} s"
                f"{': ERROR ' + result.error if result.error else ''}")
    return result


def run_all(jobs, settings):
    """Every unit at every setting, in a pool of threads, in the order given."""
    # Write one deck of each before any run, so a bad netlist or schematic stops everything at once
    for setting in settings:
        for unit in UNITS.values():
            deck(unit, setting, LOW)

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        futures = [pool.submit(measure, unit, setting) for setting in settings for unit in UNITS.values()]
        return [future.result() for future in futures]


def least(tops):
    """The least top clock over the corners, as (GHz, corner), from {corner: GHz}."""
    if not tops:
        raise RateError("no corner to compare")
    corner = min(tops, key=lambda name: tops[name])
    return tops[corner], corner


def schematic_setting(corner, tools, folder=CELLS):
    """A corner on the schematics, each CML unit with cml_bias's schematic beside its own."""
    ngspice, models, osdi = tools
    header = spice.corner_lines(corner, models)
    bias = Path(folder) / f"{spice.BIAS_CELL}.cdl"
    netlists = {}
    for unit in UNITS.values():
        if unit.cmos:
            netlists[unit.name] = list(kit_netlists())
            continue
        cell = cdl.read(Path(folder) / f"{unit.cell}.cdl", unit.cell)
        inner = [Path(folder) / f"{device.model}.cdl" for device in cell.devices.values()]
        found = [cell.path] + [path for path in inner if path.is_file()] + [bias]
        netlists[unit.name] = list(dict.fromkeys(Path(path).resolve() for path in found))
    return Setting(corner.name, corner.vdd, header, netlists, BUILD, ngspice, osdi)


def signoff_setting(environment, tools):
    ngspice, _, osdi = tools
    corner, vdd, header, extracted, folder = spice.signoff_run(environment)
    netlists = {name: extracted for name in UNITS}
    return Setting(corner, vdd, header, netlists, folder, ngspice, osdi)


def sources(setting):
    """A note on the CML units' bias, and one for each unit that is made of the kit's cells."""
    *others, last = [unit.name for unit in UNITS.values() if not unit.cmos]
    notes = [f"{', '.join(others)} and {last} take VBN from {spice.BIAS_CELL}, and their clock swings from "
             f"{spice.VRB_SHARE:g} x VDD to VDD."]
    for unit in UNITS.values():
        if unit.cmos:
            cells = " and ".join(dict.fromkeys(cell for _, cell, _ in unit.instances))
            notes.append(f"{unit.name} is the kit's {cells}, extracted by signoff "
                         f"({' '.join(str(path) for path in setting.netlists[unit.name])}). "
                         f"Its clock swings from 0 to VDD, and its driver current is C x VDD x f.")
    return notes


def print_figures(results):
    """The figures as signoff reads them, one "name = number" line each; 1 when any unit has none."""
    failed = 0
    for result in results:
        if result.error:
            print(f"rate: {result.unit} {result.corner} failed: {result.error}")
            failed = 1
            continue
        top, name = result.top, "msff_toggle" if result.unit == "msff" else result.unit
        for note in top.notes:
            print(f"rate: {result.unit} {result.corner} {note}")
        print(f"{name}_ghz = {top.ghz:.4f}")
        print(f"{result.unit}_ma = {top.run.supply_ma:.4f}")
        print(f"{result.unit}_ck_ff = {top.run.clock_ff:.3f}")
        print(f"{result.unit}_driver_ma = {top.run.driver_ma:.4f}")
    return failed


def print_table(results):
    """The table of every unit and corner and the least top clock of each unit; 1 when a run failed."""
    print(f"\n{'unit':6} {'corner':6} {'top GHz':>8} {'supply mA':>9} {'CK fF':>7} {'driver mA':>9} "
          f"{'runs':>4} {'seconds':>7}  note")
    failed, tops = 0, {}
    for result in results:
        tops.setdefault(result.unit, {})
        if result.error:
            failed = 1
            tops[result.unit] = None
            print(f"{result.unit:6} {result.corner:6} {'-':>8} {'-':>9} {'-':>7} {'-':>9} {'':>4} "
                  f"{result.seconds:7.1f}  ERROR: {result.error}")
            continue
        top = result.top
        if tops[result.unit] is not None:
            tops[result.unit][result.corner] = top.ghz
        print(f"{result.unit:6} {result.corner:6} {top.ghz:8.3f} {top.run.supply_ma:9.3f} {top.run.clock_ff:7.2f} "
              f"{top.run.driver_ma:9.3f} {top.runs:4} {result.seconds:7.1f}  {'; '.join(top.notes)}")
    print()
    for unit, corners in tops.items():
        if corners is None:
            print(f"{unit}: no least top clock, as a corner failed")
            continue
        ghz, corner = least(corners)
        print(f"{unit}: least top clock {ghz:.3f} GHz, at {corner}")
    return failed


def main(schematic=False, corners=None, jobs=None):
    environment = os.environ
    jobs = WORKERS if jobs is None else jobs
    if jobs < 1:
        raise RateError(f"at least one worker is needed, not {jobs}")
    tools = spice.tools()
    start = time.monotonic()

    # Run one corner for signoff, on the netlists it extracted
    if environment.get("SIGNOFF_DIR"):
        if schematic or corners:
            raise RateError("under signoff the corner and the netlists come from signoff, "
                            "so --schematic and --corner are not taken")
        setting = signoff_setting(environment, tools)
        results = run_all(jobs, [setting])
        for note in sources(setting):
            print(f"rate: {note}")
        status = print_figures(results)
        print(f"rate: {'failed' if status else 'done'} in {time.monotonic() - start:.1f} s wall time")
        return status

    # Run the schematics at the specification's corners
    if not schematic:
        raise RateError("axmel rate runs on the schematics with --schematic, or on extracted netlists "
                        "under `signoff run` or `signoff sim`")
    settings = [schematic_setting(corner, tools) for corner in spice.chosen_corners(corners)]
    print(f"axmel: {len(settings) * len(UNITS)} searches on {jobs} workers", flush=True)
    results = run_all(jobs, settings)
    status = print_table(results)
    for note in sources(settings[0]):
        print(note)
    print(f"axmel: rate {'failed' if status else 'done'} in {time.monotonic() - start:.1f} s wall time")
    return status
