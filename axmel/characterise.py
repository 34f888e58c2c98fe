"""Characteriser"""

import collections
import concurrent.futures
import dataclasses
import math
import os
import shutil
import sys
import time
from pathlib import Path

from axmel import InputError, files, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "lib"
COMMAND = "make lib"

# Grid, in ns and pF. A slew is the 20 to 80% time of the pin's own swing.
SLEWS = (0.010, 0.020, 0.040, 0.080, 0.160)
LOADS = (0.001, 0.003, 0.006, 0.012, 0.024)
CONSTRAINT_SLEWS = (0.020, 0.080)

# A constraint table has no load index, so its value must hold at every load up to max_capacitance. A CML latch's
# output is its own storage node, and a load slows the regeneration that decides a race, so setup and pulse width
# are searched at max_capacitance and hold, which a loaded output makes shorter, at the lightest load.
CONSTRAINT_LOADS = {"setup": LOADS[-1], "pulse": LOADS[-1], "hold": LOADS[0]}
PULSE_SLEW = 0.050
QUICK = 0.050
SLEW_SHARE = 0.6

# Input capacitance is read at this grid slew and the lightest load
CAPACITANCE_SLEW = 0.040

# Sequence timing, in ns: the first edge's lead, the spacing of a race's preparing edges and the settling time
# after a race
LEAD = 0.3
PREPARE = 0.8
TAIL = 1.0

# A measured edge comes WINDOW and its own ramp after the edge before, and the next edge WINDOW and both ramps
# after it. Its energy is what the supplies deliver from WINDOW after the edge before until WINDOW after its own
# ramp, beyond the current they carry then. The supply current of mcml_msff settles slowly after a clock edge, so
# the energy hangs on this window (doc/characterisation.rst).
WINDOW = 2.0

# A constraint value passes when every output ends within SETTLED of the swing from its level, no switching
# output is pushed out by more than PUSH of its delay at the relaxed value, and no steady output crosses its logic
# bound: the highest 0 and the lowest 1 below VDD that the cells' levels in signoff/mcml.toml state.
SETTLED = 0.10
PUSH = 0.10
LOWEST_ONE = spice.LOWEST_ONE
HIGHEST_ZERO = spice.HIGHEST_ZERO
RELAXED = 1.0
FIRST_BRACKET = {"setup": (-0.15, 0.30), "hold": (-0.15, 0.30), "pulse": (0.005, 0.45)}
FIRST_STEPS = 8
NEIGHBOUR_MARGIN = 0.03
NEIGHBOUR_STEPS = 5
WIDENINGS = 4

# Transient step limit and tolerances. Each operating point starts with gmin stepping (noopiter), because with
# cml_bias in the deck a plain first iteration from all nodes at 0 V can report a singular matrix, which fails the
# log check, before gmin stepping solves it anyway.
MAX_STEP = 20e-12
OPTIONS = "klu noopiter method=gear reltol=1e-4 chgtol=1e-16 abstol=1e-12 vntol=1e-6"
# Room after a sweep's last window, so the stop time's rounding never cuts it
ROOM = 0.01
# Crash guard only: a session takes seconds
TIMEOUT = 900

RESULTS = "characterisation.txt"
SEARCHES = "constraints"


class CharacteriseError(InputError):
    """A characterisation run that could not be set up, made or read, or a search with no answer."""


MeasureError = spice.MeasureError


# Cells

@dataclasses.dataclass(frozen=True)
class Kind:
    """A cell's logic. A latch's Q follows D while CK is high. mcml_msff's Q takes D at the rise of CK, and its
    master output M follows D while CK is low."""
    name: str
    cell: str
    latches: int
    outputs: tuple

    @property
    def flop(self):
        return self.name == "msff"

    def start(self):
        """The first vector and the stored values, which .ic holds at the operating point."""
        if self.flop:
            return {"D": 0, "CK": 0}, {"Q": 0, "M": 0}
        return {"D": 0, "CK": 1}, {"Q": 0}

    def step(self, inputs, state, group):
        """The inputs and the stored values after a pair toggles."""
        inputs, state = dict(inputs), dict(state)
        inputs[group] = 1 - inputs[group]
        if self.flop:
            if group == "CK" and inputs["CK"] == 1:
                state["Q"] = state["M"]
            if inputs["CK"] == 0:
                state["M"] = inputs["D"]
        elif inputs["CK"] == 1:
            state["Q"] = inputs["D"]
        return inputs, state

    def levels(self, state):
        return {pin: state[pin] if pin in state else 1 - state[pin[:-1]] for pin in self.outputs}

    def stored(self):
        return [pin for pin in self.outputs if not pin.endswith("B")]


LATCH_OUTPUTS = ("Q", "QB")
KINDS = {
    "mcml_latch": Kind("latch", "mcml_latch", 1, LATCH_OUTPUTS),
    "mcml_latch_split": Kind("latch", "mcml_latch_split", 1, LATCH_OUTPUTS),
    "mcml_latch_fbclk": Kind("latch", "mcml_latch_fbclk", 1, LATCH_OUTPUTS),
    "mcml_msff": Kind("msff", "mcml_msff", 2, ("Q", "QB", "M", "MB")),
}
INPUTS = {"D": ("D", "DB"), "CK": ("CK", "CKB")}


# Stimulus

@dataclasses.dataclass(frozen=True)
class Edge:
    """A toggle of a differential input pair, whose 50% crossing lies at time (ns)."""
    group: str
    time: float
    slew: float
    measured: bool = False


@dataclasses.dataclass
class Sequence:
    kind: Kind
    edges: list
    end: float
    load: float

    def __post_init__(self):
        # The deck gives the stop time to 0.1 ps
        self.end = round(self.end, 4)

    def vectors(self):
        """[(edge, inputs before, stored before, inputs after, stored after)] in time order."""
        inputs, state = self.kind.start()
        found = []
        for edge in sorted(self.edges, key=lambda edge: edge.time):
            after, stored = self.kind.step(inputs, state, edge.group)
            found.append((edge, inputs, state, after, stored))
            inputs, state = after, stored
        return found


def ramp(slew):
    """The whole length of a straight edge whose 20 to 80% time is slew."""
    return slew / SLEW_SHARE


def pwl(edges, start, low, high):
    """PWL points (s, V) of one pin that starts at level start and toggles at each edge. Edges that overlap add
    up and are clipped at the levels, so a pulse shorter than its edges never reaches the far level."""
    ordered = sorted(edges, key=lambda edge: edge.time)
    moments = sorted({0.0, *(edge.time + side * ramp(edge.slew) / 2 for edge in ordered for side in (-1, 1))})
    if moments[0] < 0:
        raise CharacteriseError(f"an edge of {ordered[0].group} starts before time 0")
    points, sign = [], []
    level = start
    for edge in ordered:
        sign.append(1 if level == 0 else -1)
        level = 1 - level
    for moment in moments:
        share = start
        for edge, direction in zip(ordered, sign):
            half = ramp(edge.slew) / 2
            share += direction * min(max((moment - edge.time + half) / (2 * half), 0.0), 1.0)
        share = min(max(share, 0.0), 1.0)
        points.append((moment * 1e-9, low + share * (high - low)))
    return points


def source_text(points):
    return " ".join(f"{moment:.6e} {volts:.6f}" for moment, volts in points)


# Decks

@dataclasses.dataclass
class Setting:
    """One corner: its deck lines, the extracted netlist of each cell and of cml_bias, and the tools."""
    corner: str
    vdd: float
    temp: float
    header: list
    netlists: dict
    ngspice: str
    osdi: list


def vectors(kind):
    names = [f"v({pin.lower()})" for pin in kind.outputs]
    return names + ["i(vvdd)"] + [f"i(v{pin.lower()})" for pair in INPUTS.values() for pin in pair]


def sources(kind, sequence, vdd):
    """{source name: PWL points} of every input pin."""
    start, _ = kind.start()
    low = vdd - spice.swing(vdd)
    found = {}
    for group, (plus, minus) in INPUTS.items():
        edges = [edge for edge in sequence.edges if edge.group == group]
        found[f"v{plus.lower()}"] = pwl(edges, start[group], low, vdd)
        found[f"v{minus.lower()}"] = pwl(edges, 1 - start[group], low, vdd)
    return found


def deck(kind, setting, sequences, title):
    """One session: each sequence a transient of its own, written to run<k>.txt."""
    vdd, low = setting.vdd, setting.vdd - spice.swing(setting.vdd)
    netlist = setting.netlists[kind.cell]
    if spice.BIAS_CELL not in setting.netlists:
        raise CharacteriseError(f"{kind.cell} takes VBN from {spice.BIAS_CELL}, and {spice.BIAS_CELL} has no "
                                "extracted netlist")
    bias = setting.netlists[spice.BIAS_CELL]
    nets = {pin: pin.lower() for pin in [*INPUTS["D"], *INPUTS["CK"], *kind.outputs]}
    nets |= {"VBN": "vbn", "VDD": "vdd", "VSS": "vss"}
    instance = spice.instance("x1", kind.cell, spice.subcircuit_ports([netlist], kind.cell), nets)
    _, stored = kind.start()
    levels = kind.levels(stored)
    first = sequences[0]

    # One transient for each sequence, the first on the sources as the netlist gives them
    runs = []
    for at, sequence in enumerate(sequences):
        if at:
            runs += [f"alter @{name}[pwl] = [ {source_text(points)} ]"
                     for name, points in sources(kind, sequence, vdd).items()]
            runs += [f"alter cl{pin.lower()} {sequence.load:g}p" for pin in kind.outputs]
        runs += [f"tran 1p {sequence.end:.4f}n 0 {MAX_STEP:.0e}", f"wrdata run{at}.txt {' '.join(vectors(kind))}",
                 "destroy all"]
    return spice.fill(
        "characterise", cell=kind.cell, title=title, corner=setting.corner, header=setting.header,
        includes=[f'.include "{path}"' for path in (netlist, bias)], vdd=f"{vdd:g}",
        bias=spice.bias_lines(spice.subcircuit_ports([bias], spice.BIAS_CELL)), instance=instance,
        inputs=[f"{name} {name[1:]} 0 pwl({source_text(points)})" for name, points in sources(kind, first, vdd).items()],
        loads=[f"cl{pin.lower()} {pin.lower()} 0 {first.load:g}p" for pin in kind.outputs],
        initial=[f".ic v({pin.lower()})={vdd if levels[pin] else low:.4f}" for pin in kind.outputs],
        options=OPTIONS, runs=runs)


def session(kind, setting, sequences, folder, title):
    """Run the sequences in one ngspice process in folder, and read every run's waves."""
    text = deck(kind, setting, sequences, title)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("run*.txt"):
        old.unlink()
    spice.run(folder, text, setting.ngspice, setting.osdi, "session.sp", "run0.txt", TIMEOUT)
    return [read_run(folder / f"run{at}.txt", kind, sequence) for at, sequence in enumerate(sequences)]


def read_run(path, kind, sequence):
    waves = spice.read_waves(path, vectors(kind))
    if waves["time"][-1] < sequence.end * 1e-9 * 0.9999:
        raise CharacteriseError(f"{path}: ends at {waves['time'][-1] * 1e9:.3f} ns, not {sequence.end:.3f} ns")
    return waves


# Measurements

def output_edge(times, values, start, moment, end):
    """(delay, slew) in seconds of an output edge after an input crossing at moment. The output's own levels are its
    values at start, before the input's ramp begins, and at end, and its thresholds lie at 50%, 20% and 80% of the
    way."""
    first, last = spice.at_time(times, values, start), spice.at_time(times, values, end)
    if first == last:
        raise MeasureError(f"the output does not move from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    rising = last > first

    def crossing(share):
        return spice.last_crossing(times, values, first + share * (last - first), rising, start, end)

    return crossing(0.5) - moment, crossing(0.8) - crossing(0.2)


def delivered(times, amperes, start, end):
    """The charge a source delivers from start to end beyond the current it carries at end. ngspice gives a
    source's current into its plus node, so a source that delivers shows negative."""
    standing = spice.at_time(times, amperes, end)
    return -(spice.integral(times, amperes, start, end) - standing * (end - start))


# Delay sweeps

def sweep_plans(kind):
    """{sweep: its toggles as (pair, measured)}. A flip-flop's measured clock edge follows the clock's other edge,
    as it does while a clock runs."""
    if kind.flop:
        return {
            "clock": [("CK", False), ("D", False), ("CK", False), ("CK", True), ("D", False), ("CK", False),
                      ("CK", True)],
            "data": [("D", True), ("CK", False), ("CK", False), ("D", True)],
            "open": [("CK", False), ("D", False), ("CK", True), ("CK", False), ("D", False), ("CK", True)],
        }
    return {
        "data": [("D", True), ("D", True)],
        "clock": [("CK", False), ("D", False), ("CK", True), ("CK", False), ("D", False), ("CK", True)],
    }


def sweep_sequence(kind, plan, slew, load):
    edges, moment = [], LEAD
    for group, measured in plan:
        edge_slew = slew if measured else QUICK
        moment += ramp(edge_slew)
        edges.append(Edge(group, moment, edge_slew, measured))
        moment += WINDOW + (ramp(edge_slew) if measured else 0.0)
    return Sequence(kind, edges, edges[-1].time + ramp(edges[-1].slew) + WINDOW + ROOM, load)


@dataclasses.dataclass
class Point:
    """One arc's edge at one grid point, in seconds and joules."""
    delay: float
    slew: float
    energy: float


def window(edge, following=None):
    """(start, end) in seconds of the span that belongs to an edge of a sweep. It ends before the following
    edge's ramp."""
    end = edge.time + ramp(edge.slew) + WINDOW
    if following:
        end = min(end, following.time - ramp(following.slew) / 2 - 0.01)
    return (edge.time - ramp(edge.slew)) * 1e-9, end * 1e-9


def read_sweep(kind, sequence, waves, vdd):
    """The measured edges {(pair, output, output rises): Point}, the input charges {(pin, pin rises, outputs
    switch): [coulombs]}, and the supply power at the end of each vector {state: watts}.

    Internal energy is what the supplies deliver beyond their standing current, less half C V^2 of the load on
    each switching output, shared among the switching outputs. Tools add that half C V^2 for each output edge, so
    the sum is what the cell draws."""
    times, supply = waves["time"], [-value for value in waves["i(vvdd)"]]
    points, charges, power = {}, collections.defaultdict(list), {}
    vectors = sequence.vectors()
    for at, (edge, inputs, state, after, stored) in enumerate(vectors):
        start, end = window(edge, vectors[at + 1][0] if at + 1 < len(vectors) else None)
        before, later = kind.levels(state), kind.levels(stored)
        switching = [pin for pin in kind.outputs if before[pin] != later[pin]]
        if edge.measured:
            if not switching:
                raise MeasureError(f"the edge of {edge.group} at {edge.time:.3f} ns moves no output")
            drawn = vdd * delivered(times, waves["i(vvdd)"], start, end)
            loads = 0.5 * sequence.load * 1e-12 * vdd ** 2 * len(switching)
            for pin in switching:
                delay, slew = output_edge(times, waves[f"v({pin.lower()})"], start, edge.time * 1e-9, end)
                points[(edge.group, pin, later[pin] == 1)] = Point(delay, slew, (drawn - loads) / len(switching))
        for pin in INPUTS[edge.group]:
            rises = after[edge.group] == 1 if pin == edge.group else after[edge.group] == 0
            charges[(pin, rises, bool(switching))].append(abs(delivered(times, waves[f"i(v{pin.lower()})"], start, end)))
        if at == 0:
            power[state_of(kind, inputs, state)] = vdd * spice.at_time(times, supply, start)
        power[state_of(kind, after, stored)] = vdd * spice.at_time(times, supply, end)
    return points, dict(charges), power


def state_of(kind, inputs, stored):
    return (("CK", inputs["CK"]), ("D", inputs["D"]), *((pin, stored[pin]) for pin in kind.stored()))


def states(kind):
    """Every state the cell can hold, from the start by any toggles."""
    found, waiting = set(), [kind.start()]
    while waiting:
        inputs, stored = waiting.pop()
        key = state_of(kind, inputs, stored)
        if key in found:
            continue
        found.add(key)
        waiting += [kind.step(inputs, stored, group) for group in INPUTS]
    return found


# Constraint searches

@dataclasses.dataclass(frozen=True)
class Constraint:
    """A race of two toggles, the second value (ns) after the first. edge is the level D goes to (setup, hold) or
    the level CK goes to first (pulse); stake is the value the race must store."""
    kind: str
    timing: str
    edge: int
    stake: int

    @property
    def order(self):
        return {"setup": ("D", "CK"), "hold": ("CK", "D"), "pulse": ("CK", "CK")}[self.kind]


def constraints(kind):
    closing = "rising" if kind.flop else "falling"
    found = [Constraint(name, f"{name}_{closing}", edge, edge if name == "setup" else 1 - edge)
             for name in ("setup", "hold") for edge in (1, 0)]
    found += [Constraint("pulse", "min_pulse_width", 1, stake) for stake in (1, 0)]
    if kind.flop:
        found += [Constraint("pulse", "min_pulse_width", 0, stake) for stake in (1, 0)]
    return found


def wanted(kind, constraint):
    """Whether a state is where the constraint's race starts. A flip-flop's hold race starts from the other Q,
    so that its Q switches."""
    edge, stake = constraint.edge, constraint.stake

    def fits(inputs, stored):
        if constraint.kind in ("setup", "hold"):
            if inputs["CK"] != (0 if kind.flop else 1) or inputs["D"] != 1 - edge:
                return False
            if kind.flop:
                return stored["M"] == 1 - edge and stored["Q"] == (1 - edge if constraint.kind == "setup" else edge)
            return True
        if inputs["CK"] != 1 - edge or inputs["D"] != stake or stored["Q"] != 1 - stake:
            return False
        return not kind.flop or edge == 1 or stored["M"] == 1 - stake

    return fits


def preparation(kind, constraint):
    """The fewest toggles from the start to where the race starts."""
    fits = wanted(kind, constraint)
    start = kind.start()
    paths = collections.deque([((), start)])
    seen = {state_of(kind, *start)}
    while paths:
        path, (inputs, stored) = paths.popleft()
        if fits(inputs, stored):
            return list(path)
        for group in INPUTS:
            following = kind.step(inputs, stored, group)
            key = state_of(kind, *following)
            if key not in seen:
                seen.add(key)
                paths.append((path + (group,), following))
    raise CharacteriseError(f"{kind.cell}: no way to the start of {constraint.timing} {constraint.edge}")


def race_sequence(kind, constraint, value, slews, load):
    """The preparation, then the race: the first toggle, and the second value ns after it."""
    edges, moment = [], LEAD + ramp(QUICK)
    for group in preparation(kind, constraint):
        edges.append(Edge(group, moment, QUICK))
        moment += PREPARE
    first_group, second_group = constraint.order
    first = moment - PREPARE + TAIL + max(0.0, -value) + ramp(max(slews.values())) if edges else \
        moment + max(0.0, -value) + ramp(max(slews.values()))
    edges.append(Edge(first_group, first, slews[first_group], True))
    edges.append(Edge(second_group, first + value, slews[second_group], True))
    return Sequence(kind, edges, max(first, first + value) + TAIL, load)


@dataclasses.dataclass
class Outcome:
    """Per output: the expected levels before, between and after the two toggles, its value at the end, and for a
    switching output the time its delay counts from, for a steady one its furthest value towards the other level
    (V)."""
    levels: dict
    ends: dict
    references: dict
    extremes: dict
    start: float


def race_outcome(kind, sequence, waves):
    """What each output did in a race. The expected levels come from the two toggles in their order, whatever
    their times."""
    times = waves["time"]
    *preparing, first, second = sequence.edges
    inputs, stored = kind.start()
    for edge in preparing:
        inputs, stored = kind.step(inputs, stored, edge.group)
    before = kind.levels(stored)
    inputs, stored = kind.step(inputs, stored, first.group)
    between = kind.levels(stored)
    inputs, stored = kind.step(inputs, stored, second.group)
    after = kind.levels(stored)
    start = (min(first.time, second.time) - ramp(max(first.slew, second.slew)) / 2 - 0.02) * 1e-9
    end = sequence.end * 1e-9
    outcome = Outcome({}, {}, {}, {}, start)
    for pin in kind.outputs:
        values = waves[f"v({pin.lower()})"]
        outcome.levels[pin] = (before[pin], between[pin], after[pin])
        outcome.ends[pin] = spice.at_time(times, values, end)
        if before[pin] == between[pin] == after[pin]:
            span = [value for moment, value in zip(times, values) if start <= moment <= end]
            sign = -1 if after[pin] else 1
            outcome.extremes[pin] = sign * spice.greatest(sign * value for value in span)
        else:
            outcome.references[pin] = (first if between[pin] == after[pin] else second).time * 1e-9
    return outcome


def complement(pin):
    return pin[:-1] if pin.endswith("B") else pin + "B"


def judge(kind, outcome, waves, relaxed, relaxed_waves, vdd):
    """Why a race fails against its relaxed run, or "" when it passes."""
    for pin in kind.outputs:
        ends = (relaxed.ends[pin], relaxed.ends[complement(pin)])
        high, low = max(ends), min(ends)
        swing = high - low
        if swing < 0.5 * spice.swing(vdd):
            raise MeasureError(f"{pin} swings {swing * 1e3:.0f} mV in the relaxed run")
        level = high if outcome.levels[pin][2] else low
        if abs(outcome.ends[pin] - level) > SETTLED * swing:
            return f"{pin} ends at {outcome.ends[pin]:.3f} V, not {level:.3f} V"
        if pin in outcome.extremes:
            extreme = outcome.extremes[pin]
            if outcome.levels[pin][2] and extreme < vdd - LOWEST_ONE:
                return f"{pin} dips to {extreme:.3f} V, under the lowest 1 of {vdd - LOWEST_ONE:.3f} V"
            if not outcome.levels[pin][2] and extreme > vdd - HIGHEST_ZERO:
                return f"{pin} rises to {extreme:.3f} V, over the highest 0 of {vdd - HIGHEST_ZERO:.3f} V"
            continue
        rising, middle = outcome.levels[pin][2] == 1, (high + low) / 2
        delay = pin_delay(waves, pin, middle, rising, outcome)
        allowed = pin_delay(relaxed_waves, pin, middle, rising, relaxed)
        if delay > (1 + PUSH) * allowed:
            return f"{pin} is pushed out to {delay * 1e12:.1f} ps from {allowed * 1e12:.1f} ps"
    return ""


def pin_delay(waves, pin, middle, rising, outcome):
    """The output's last crossing of its middle level in the race, less the time of the toggle it counts from."""
    times = waves["time"]
    crossing = spice.last_crossing(times, waves[f"v({pin.lower()})"], middle, rising, outcome.start, times[-1])
    return crossing - outcome.references[pin]


def searching(bracket, steps, ends=True):
    """The least value that passes, by bisection inside a bracket whose low end fails and high end passes. The
    search yields the values it wants tried and takes their verdicts, True for a pass, so that several searches
    can share a session.

    With ends, both ends are tried first, and an end that does not hold is moved out by the bracket's width, at
    most WIDENINGS times. Without, the bisection runs first and an end is tried only if it never moved; if it then
    does not hold, the search starts again beyond it with ends."""
    low, high = bracket
    width = high - low
    if ends:
        verdicts = yield [low, high]
        for _ in range(WIDENINGS):
            if verdicts in ([False, True], [True, False]):
                break
            low, high = (low - width, low) if verdicts[0] else (high, high + width)
            verdicts = yield [low, high]
        if verdicts != [False, True]:
            raise MeasureError(f"no bracket: {'passes' if verdicts[0] else 'fails'} at {low * 1e3:.1f} ps and "
                               f"{'passes' if verdicts[1] else 'fails'} at {high * 1e3:.1f} ps")
    for _ in range(steps):
        middle = (low + high) / 2
        if (yield [middle])[0]:
            high = middle
        else:
            low = middle
    if not ends and high == bracket[1] and not (yield [high])[0]:
        return (yield from searching((high, high + width), steps))
    if not ends and low == bracket[0] and (yield [low])[0]:
        return (yield from searching((low - width, low), steps))
    return high


def drive(steps, answer):
    """What a generator returns when each of its requests is answered by answer(request)."""
    try:
        request = next(steps)
        while True:
            request = steps.send(answer(request))
    except StopIteration as stop:
        return stop.value


def search(test, bracket, steps, ends=True):
    """The search of searching(), with test(values) giving the verdicts."""
    return drive(searching(bracket, steps, ends), test)


@dataclasses.dataclass
class Tally:
    """Runs (transients), their simulated time (ns) and sessions (ngspice processes) of one task, and its wall
    time."""
    runs: int = 0
    nanoseconds: float = 0.0
    sessions: int = 0
    seconds: float = 0.0

    def count(self, sequences):
        self.runs += len(sequences)
        self.nanoseconds += sum(sequence.end for sequence in sequences)
        self.sessions += 1


def constraint_runs(kind, constraint, vdd, load):
    """The constraint's table {(i, j): ns} at a load: its grid points in a snake, each search bracketed from the
    point before. It yields the sequences it wants run and takes their waves."""
    if constraint.kind == "pulse":
        grid = [((0, 0), {"CK": PULSE_SLEW, "D": PULSE_SLEW})]
    else:
        grid = [((i, j), {"CK": CONSTRAINT_SLEWS[i], "D": CONSTRAINT_SLEWS[j]})
                for i, j in ((0, 0), (0, 1), (1, 1), (1, 0))]
    found, before = {}, None
    for (i, j), slews in grid:
        found[(i, j)] = before = yield from point_runs(kind, constraint, slews, vdd, before, load)
    return found


def point_runs(kind, constraint, slews, vdd, before, load):
    """One grid point's value at a load. The relaxed run goes in the first session, beside the bracket's two
    ends."""
    relaxed = race_sequence(kind, constraint, RELAXED, slews, load)
    reference = []
    if before is None:
        steps = searching(FIRST_BRACKET[constraint.kind], FIRST_STEPS)
    else:
        steps = searching((before - NEIGHBOUR_MARGIN, before + NEIGHBOUR_MARGIN), NEIGHBOUR_STEPS, ends=False)
    try:
        values = next(steps)
        while True:
            sequences = [race_sequence(kind, constraint, value, slews, load) for value in values]
            ahead = [] if reference else [relaxed]
            waves = yield ahead + sequences
            if ahead:
                reference.extend([race_outcome(kind, relaxed, waves[0]), waves[0]])
                waves = waves[1:]
            values = steps.send([not judge(kind, race_outcome(kind, sequence, run), run, *reference, vdd)
                                 for sequence, run in zip(sequences, waves)])
    except StopIteration as stop:
        return stop.value


def lockstep(kind, setting, searches, folder, tally):
    """{name: result} of several searches run side by side. Each session holds the runs that every unfinished
    search asks for next, so the searches share the session's start."""
    waiting, found = {}, {}
    for name, steps in searches.items():
        try:
            waiting[name] = (steps, next(steps))
        except StopIteration as stop:
            found[name] = stop.value
    while waiting:
        batch = [sequence for _, sequences in waiting.values() for sequence in sequences]
        tally.count(batch)
        waves = session(kind, setting, batch, folder / f"session{tally.sessions}", "constraint searches")
        start = 0
        for name, (steps, sequences) in list(waiting.items()):
            part, start = waves[start:start + len(sequences)], start + len(sequences)
            try:
                waiting[name] = (steps, steps.send(part))
            except StopIteration as stop:
                found[name] = stop.value
                del waiting[name]
    return found


def constraint_task(kind, setting, chosen, folder, tally):
    """{Constraint: table} of some constraints of a cell, each at its load of CONSTRAINT_LOADS, searched side by
    side."""
    return lockstep(kind, setting, {constraint: constraint_runs(kind, constraint, setting.vdd,
                                                                CONSTRAINT_LOADS[constraint.kind])
                                    for constraint in chosen}, folder, tally)


# Tasks

@dataclasses.dataclass
class Task:
    cell: str
    corner: str
    name: str
    work: object
    tally: Tally = dataclasses.field(default_factory=Tally)
    result: object = None
    error: str = ""


def sweep_task(kind, setting, plan, folder, tally):
    """One session with a run for each grid slew and load."""
    points, charges, power = {}, collections.defaultdict(list), {}
    grid = [(i, j) for i in range(len(SLEWS)) for j in range(len(LOADS))]
    sequences = [sweep_sequence(kind, plan, SLEWS[i], LOADS[j]) for i, j in grid]
    tally.count(sequences)
    waves = session(kind, setting, sequences, folder / "session", "delay sweep")
    for (i, j), sequence, run in zip(grid, sequences, waves):
        found, charge, watts = read_sweep(kind, sequence, run, setting.vdd)
        points |= {(*key, i, j): point for key, point in found.items()}
        if SLEWS[i] == CAPACITANCE_SLEW and j == 0:
            for key, values in charge.items():
                charges[key] += values
        for state, value in watts.items():
            power.setdefault(state, value)
    return points, dict(charges), power


def tasks(settings, cells, folder):
    """Every cell's constraint searches as one task and each of its sweeps as another, the searches first, since
    they take longest."""
    found, cells = [], sorted(cells, key=lambda cell: -KINDS[cell].latches)
    for setting in settings:
        for cell in cells:
            found.append(Task(cell, setting.corner, SEARCHES, (constraint_task, KINDS[cell], setting,
                                                               constraints(KINDS[cell]),
                                                               folder / setting.corner / cell / SEARCHES)))
    for setting in settings:
        for cell in cells:
            for sweep, plan in sweep_plans(KINDS[cell]).items():
                found.append(Task(cell, setting.corner, sweep, (sweep_task, KINDS[cell], setting, plan,
                                                                 folder / setting.corner / cell / sweep)))
    return found


def perform(task):
    start = time.monotonic()
    function, *arguments = task.work
    try:
        task.result = function(*arguments, task.tally)
    except (CharacteriseError, spice.SpiceError, OSError) as error:
        task.error = str(error)
    task.tally.seconds = time.monotonic() - start
    spice.say(f"  {task.corner:5} {task.cell:17} {task.name:22} {task.tally.runs:4} runs "
                f"{task.tally.seconds:6.1f} s{'  ERROR: ' + task.error if task.error else ''}")
    return task


# Liberty

def table(template, rows):
    """A 5 x 5 table in ns or pJ from {(i, j): value in s or J}."""
    scale = 1e9 if template == liberty.DELAY_TEMPLATE else 1e12
    return liberty.Table(template, list(SLEWS), list(LOADS),
                         [[rows[(i, j)] * scale for j in range(len(LOADS))] for i in range(len(SLEWS))])


def arc_tables(points, related, pin):
    """The delay, slew and energy tables of one arc, from {(pair, pin, rises, i, j): Point}."""
    tables, energy = {}, {}
    for rises, word in ((True, "rise"), (False, "fall")):
        grid = {(i, j): points[(related, pin, rises, i, j)] for i in range(len(SLEWS)) for j in range(len(LOADS))}
        tables[f"cell_{word}"] = table(liberty.DELAY_TEMPLATE, {key: point.delay for key, point in grid.items()})
        tables[f"{word}_transition"] = table(liberty.DELAY_TEMPLATE, {key: point.slew for key, point in grid.items()})
        energy[word] = table(liberty.ENERGY_TEMPLATE, {key: point.energy for key, point in grid.items()})
    return tables, liberty.Power(related, energy["rise"], energy["fall"])


def when(state):
    return "&".join(name if level else f"!{name}" for name, level in state)


def build_cell(kind, area, sweeps, searches, vdd):
    """The Liberty cell at a corner's supply from the sweeps {sweep: (points, charges, power)} and searches
    {Constraint: {(i, j): ns}}."""
    points, charges, power = {}, collections.defaultdict(list), {}
    for found, charge, watts in sweeps.values():
        points |= found
        for key, values in charge.items():
            charges[key] += values
        for state, value in watts.items():
            power.setdefault(state, value)
    if missing := states(kind) - set(power):
        raise CharacteriseError(f"{kind.cell}: the sweeps never hold the states {sorted(missing)}")
    leakage = [(when(state), power[state] * 1e9) for state in sorted(power)]

    # Inputs
    pins = []
    for group, pair in INPUTS.items():
        for pin in pair:
            values = [value for (name, _, _), found in charges.items() if name == pin for value in found]
            capacitance = spice.greatest(values) / spice.swing(vdd) * 1e12
            pins.append(liberty.Pin(pin, "input", capacitance, clock=pin == "CK"))
    data = next(pin for pin in pins if pin.name == "D")
    clock = next(pin for pin in pins if pin.name == "CK")
    for constraint, grid in searches.items():
        if constraint.kind == "pulse":
            continue
        timing = next((item for item in data.timings if item.kind == constraint.timing), None)
        if timing is None:
            timing = liberty.Timing("CK", constraint.timing)
            data.timings.append(timing)
        values = [[grid[(i, j)] for j in range(2)] for i in range(2)]
        timing.tables[f"{'rise' if constraint.edge else 'fall'}_constraint"] = liberty.Table(
            liberty.CONSTRAINT_TEMPLATE, list(CONSTRAINT_SLEWS), list(CONSTRAINT_SLEWS), values)
    for timing in data.timings:
        timing.tables = dict(sorted(timing.tables.items(), reverse=True))
    data.timings.sort(key=lambda timing: timing.kind)
    pulses = {}
    for constraint, grid in searches.items():
        if constraint.kind == "pulse":
            pulses.setdefault(constraint.edge, []).append(grid[(0, 0)])
    if pulses:
        timing = liberty.Timing("CK", "min_pulse_width")
        for edge in (1, 0):
            if edge in pulses:
                timing.tables[f"{'rise' if edge else 'fall'}_constraint"] = liberty.Table(
                    liberty.PULSE_TEMPLATE, [PULSE_SLEW], None, [spice.greatest(pulses[edge])])
        clock.timings.append(timing)

    # Outputs
    if kind.flop:
        arcs = {"Q": [("CK", "rising_edge", False)],
                "M": [("D", "combinational", True), ("CK", "falling_edge", False)]}
    else:
        arcs = {"Q": [("D", "combinational", True), ("CK", "rising_edge", False)]}
    storage = {"Q": ("IQ", "IQN"), "M": ("IM", "IMN")}
    for pin in kind.outputs:
        plain = pin[:-1] if pin.endswith("B") else pin
        inverted = plain != pin
        function = storage[plain][1 if inverted else 0]
        output = liberty.Pin(pin, "output", function=function, max_capacitance=LOADS[-1])
        for related, kind_name, unate in arcs[plain]:
            tables, power = arc_tables(points, related, pin)
            sense = ("negative_unate" if inverted else "positive_unate") if unate else "non_unate"
            output.timings.append(liberty.Timing(related, kind_name, sense, tables))
            output.powers.append(power)
        pins.append(output)
    if kind.flop:
        groups = [liberty.Storage("ff", ("IQ", "IQN"), {"clocked_on": "CK", "next_state": "D"}),
                  liberty.Storage("latch", ("IM", "IMN"), {"enable": "!CK", "data_in": "D"})]
    else:
        groups = [liberty.Storage("latch", ("IQ", "IQN"), {"enable": "CK", "data_in": "D"})]
    total = sum(value for _, value in leakage) / len(leakage)
    return liberty.Cell(kind.cell, area, total, leakage, groups, pins)


# Settings and the command

def netlists(cells):
    """The netlists `signoff extract` writes for the cells and cml_bias, fresh from the built GDS."""
    every = [*cells, spice.BIAS_CELL]
    return dict(zip(every, spice.signoff_extract(every)))


def areas(cells, folder=ROOT / "lef"):
    """{cell: um2} from the committed LEF's SIZE."""
    found = {}
    for cell in cells:
        path = folder / f"{cell}.lef"
        try:
            words = path.read_text().split()
        except OSError as error:
            raise CharacteriseError(f"{path}: {error.strerror or error}") from None
        try:
            at = words.index("SIZE")
            if words[at + 2] != "BY":
                raise ValueError
            found[cell] = float(words[at + 1]) * float(words[at + 3])
        except (ValueError, IndexError):
            raise CharacteriseError(f"{path}: no SIZE W BY H") from None
    return found


def main(cells=None, corners=None, jobs=None, out=BUILD):
    start = time.monotonic()
    cells = list(dict.fromkeys(cells or KINDS))
    if unknown := [cell for cell in cells if cell not in KINDS]:
        raise CharacteriseError(f"no characterisation for {unknown[0]}; the cells are {', '.join(KINDS)}")
    if jobs is None:
        jobs = len(os.sched_getaffinity(0)) or 1
    if jobs < 1:
        raise CharacteriseError(f"at least one worker is needed, not {jobs}")
    corners = spice.chosen_corners(corners)
    ngspice, models, osdi = spice.tools()
    extracted = netlists(cells)
    area = areas(cells)
    settings = [Setting(corner.name, corner.vdd, corner.temp, spice.corner_lines(corner, models), extracted, ngspice,
                        osdi) for corner in corners]
    out = Path(out)
    work = out / "work"
    shutil.rmtree(work, ignore_errors=True)

    # Clear what an earlier run wrote, so that a failed run leaves no Liberty behind
    for old in [*out.glob("mcml_*.lib"), *out.glob(files.temporary("mcml_*.lib").name), out / RESULTS]:
        old.unlink(missing_ok=True)
    every = tasks(settings, cells, work)
    print(f"axmel: {len(every)} characterisation tasks on {jobs} workers", flush=True)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        done = list(pool.map(perform, every))
    if failed := [task for task in done if task.error]:
        for task in failed:
            print(f"axmel: {task.corner} {task.cell} {task.name} failed: {task.error}", file=sys.stderr)
        raise CharacteriseError(f"{len(failed)} of {len(done)} characterisation tasks failed")

    # Liberty per corner, all made before any is written
    texts = {}
    for setting in settings:
        built = []
        for cell in cells:
            kind = KINDS[cell]
            mine = [task for task in done if task.cell == cell and task.corner == setting.corner]
            sweeps = {task.name: task.result for task in mine if task.name in sweep_plans(kind)}
            searches = {constraint: table for task in mine if task.name == SEARCHES
                        for constraint, table in task.result.items()}
            built.append(build_cell(kind, area[cell], sweeps, searches, setting.vdd))
        name = liberty.library_name(setting.corner, setting.vdd, setting.temp)
        library = liberty.Library(name, COMMAND, setting.vdd, setting.temp, setting.corner,
                                  list(SLEWS), list(LOADS), list(CONSTRAINT_SLEWS), PULSE_SLEW, built)
        texts[out / f"{name}.lib"] = liberty.text(library)
    files.write_texts(texts)
    for path in texts:
        print(f"axmel: wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)

    # Budget
    # Task seconds are each task's wall time, summed: core seconds while no task waits for a core
    lines = [f"{'corner':6} {'cell':17} {'runs':>5} {'ns':>7} {'sessions':>8} {'task s':>7}"]
    for setting in settings:
        for cell in cells:
            mine = [task.tally for task in done if task.cell == cell and task.corner == setting.corner]
            lines.append(f"{setting.corner:6} {cell:17} {sum(t.runs for t in mine):5} "
                         f"{sum(t.nanoseconds for t in mine):7.0f} {sum(t.sessions for t in mine):8} "
                         f"{sum(t.seconds for t in mine):7.1f}")
    tallies = [task.tally for task in done]
    lines.append(f"total: {sum(t.runs for t in tallies)} runs of {sum(t.nanoseconds for t in tallies):.0f} ns in "
                 f"{sum(t.sessions for t in tallies)} sessions, {sum(t.seconds for t in tallies):.1f} task s, "
                 f"{time.monotonic() - start:.1f} s wall time on {jobs} workers")
    (out / RESULTS).write_text("\n".join(lines) + "\n")
    print("\n".join(lines), flush=True)
    return 0
