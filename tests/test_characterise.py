"""Characteriser"""

import math
from pathlib import Path

import pytest

from axmel import characterise, liberty

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIB = ROOT / "lib"
VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
TEMP = {"typ": 25, "slow": 125, "fast": -40}
LATCH = characterise.KINDS["mcml_latch"]
FLOP = characterise.KINDS["mcml_msff"]


def ramp_wave(start, end, low, high, begin, length, points=200):
    """A straight edge from low to high that starts at begin and lasts length, sampled from start to end."""
    times, values = [], []
    for index in range(points + 1):
        moment = start + (end - start) * index / points
        share = min(max((moment - begin) / length, 0.0), 1.0)
        times.append(moment)
        values.append(low + share * (high - low))
    return times, values


# Waveform reading

def test_at_time_inside_and_outside():
    print("interpolation inside the waveform, and a moment just past either end")
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0]
    assert characterise.at_time(times, values, 0.5e-9) == pytest.approx(0.5)
    assert characterise.at_time(times, values, 2e-9 + 0.5e-15) == pytest.approx(0.0)
    for moment in (-1e-12, 2e-9 + 1e-12):
        with pytest.raises(characterise.MeasureError, match="outside"):
            characterise.at_time(times, values, moment)


def test_crossing_just_inside_and_outside_the_range():
    print("a level just under the waveform's top is crossed; one just over it is not")
    times, values = ramp_wave(0, 1e-9, 0.8, 1.2, 0.2e-9, 0.2e-9)
    found = characterise.last_crossing(times, values, 1.2 - 1e-4, True, 0, 1e-9)
    assert 0.39e-9 < found <= 0.4e-9
    with pytest.raises(characterise.MeasureError, match="no rising crossing"):
        characterise.last_crossing(times, values, 1.2 + 1e-4, True, 0, 1e-9)
    with pytest.raises(characterise.MeasureError, match="no falling crossing"):
        characterise.last_crossing(times, values, 1.0, False, 0, 1e-9)


def test_crossing_takes_the_last():
    print("a waveform that crosses twice gives its last crossing")
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 0.0, 1.0, 1.0]
    assert characterise.last_crossing(times, values, 0.5, True, 0, 4) == pytest.approx(2.5)
    assert characterise.last_crossing(times, values, 0.5, True, 0, 2) == pytest.approx(0.5)


def test_output_edge_of_a_ramp():
    print("delay and 20-80 slew of a known ramp, levels taken before the input moves")
    times, values = ramp_wave(0, 2e-9, 0.825, 1.2, 0.5e-9, 0.1e-9)
    delay, slew = characterise.output_edge(times, values, 0.2e-9, 0.45e-9, 1.9e-9)
    assert delay == pytest.approx(0.1e-9, rel=1e-3)
    assert slew == pytest.approx(0.06e-9, rel=1e-3)
    falling = [2.025 - value for value in values]
    delay, slew = characterise.output_edge(times, falling, 0.2e-9, 0.45e-9, 1.9e-9)
    assert delay == pytest.approx(0.1e-9, rel=1e-3)
    with pytest.raises(characterise.MeasureError, match="does not move"):
        characterise.output_edge(times, [1.2] * len(times), 0.2e-9, 0.45e-9, 1.9e-9)


def test_greatest_in_both_orders():
    print("the greatest of unequal values, in both orders; none, or a nan, fails")
    assert characterise.greatest([3e-15, 7e-15]) == 7e-15
    assert characterise.greatest([7e-15, 3e-15]) == 7e-15
    assert characterise.greatest([-2.0, -1.0]) == -1.0
    with pytest.raises(characterise.MeasureError, match="nothing"):
        characterise.greatest([])
    with pytest.raises(characterise.MeasureError, match="not a number"):
        characterise.greatest([1.0, math.nan])


def test_delivered_charge_beyond_standing():
    print("a source's charge beyond its standing current, in ngspice's sign")
    times = [0.0, 1e-9, 2e-9, 3e-9]
    amperes = [-1e-4, -2e-4, -1e-4, -1e-4]
    assert characterise.delivered(times, amperes, 0, 3e-9) == pytest.approx(1e-13, rel=1e-6, abs=0)


def test_read_run_fails_on_bad_output(tmp_path):
    print("a garbled, cut or short ngspice output, or none, fails")
    sequence = characterise.Sequence(LATCH, [], 2.0, 0.001)
    names = " ".join(characterise.vectors(LATCH))
    good = f" time {names}\n" + "".join(f" {t * 1e-9:e}" + " 1.0" * 7 + "\n" for t in (0.0, 1.0, 2.0))
    (tmp_path / "good.txt").write_text(good)
    assert characterise.read_run(tmp_path / "good.txt", LATCH, sequence)["time"][-1] == pytest.approx(2e-9)
    cases = {
        "garbled.txt": good.replace(" 1.0", " x.0", 1),
        "cut.txt": good[:-5],
        "short.txt": good.replace(f" {2e-9:e}", f" {1.5e-9:e}"),
        "header.txt": good.replace("v(qb)", "v(q2)"),
    }
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(characterise.CharacteriseError):
            characterise.read_run(tmp_path / name, LATCH, sequence)
    with pytest.raises(characterise.CharacteriseError):
        characterise.read_run(tmp_path / "missing.txt", LATCH, sequence)


def test_read_run_reads_the_case():
    print("a run written by ngspice in a trial of the characteriser reads whole")
    sequence = characterise.Sequence(LATCH, [], 2.9167, 0.001)
    waves = characterise.read_run(CASES / "characterise_run.txt", LATCH, sequence)
    assert len(waves["time"]) > 100 and set(waves) == {"time", *characterise.vectors(LATCH)}


def test_netlists_fail_without_signoff(monkeypatch):
    print("with no signoff on the PATH there is no netlist, and characterisation stops")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(characterise.CharacteriseError, match="signoff is not on the PATH"):
        characterise.netlists(["mcml_latch"])


def test_unknown_cell_and_corner_fail():
    print("a cell or corner the characteriser does not know stops it before any run")
    with pytest.raises(characterise.CharacteriseError, match="no characterisation for nokit_latch"):
        characterise.main(["nokit_latch"])
    with pytest.raises(characterise.CharacteriseError, match="unknown corner nokit"):
        characterise.main(["mcml_latch"], ["nokit"])


# Stimulus

def test_short_pulse_is_clipped():
    print("a pulse shorter than its edges never reaches the far level")
    edges = [characterise.Edge("CK", 1.0, 0.05), characterise.Edge("CK", 1.02, 0.05)]
    points = characterise.pwl(edges, 0, 0.8, 1.2)
    top = max(volts for _, volts in points)
    assert 0.8 < top < 1.2
    assert points[-1][1] == pytest.approx(0.8)
    wide = characterise.pwl([edges[0], characterise.Edge("CK", 1.5, 0.05)], 0, 0.8, 1.2)
    assert max(volts for _, volts in wide) == pytest.approx(1.2)
    print("a slow rise overtaken by a fast fall stays within the levels")
    overtaken = characterise.pwl([characterise.Edge("CK", 1.0, 0.16), characterise.Edge("CK", 1.05, 0.01)], 0, 0.8, 1.2)
    assert min(volts for _, volts in overtaken) == pytest.approx(0.8)


def test_pair_crosses_its_middle_at_the_edge_time():
    print("both pins of a pair cross the middle of the swing at the edge's time")
    edge = characterise.Edge("D", 1.0, 0.04)
    plus = characterise.pwl([edge], 0, 0.8, 1.2)
    minus = characterise.pwl([edge], 1, 0.8, 1.2)
    times = [moment for moment, _ in plus]
    assert characterise.at_time(times, [v for _, v in plus], 1e-9) == pytest.approx(1.0)
    assert characterise.at_time(times, [v for _, v in minus], 1e-9) == pytest.approx(1.0)


# Logic and searches

def test_every_state_is_reached():
    print("a latch holds 6 states and the flip-flop 8")
    assert len(characterise.states(LATCH)) == 6
    assert len(characterise.states(FLOP)) == 8


@pytest.mark.parametrize("kind", [LATCH, FLOP], ids=["latch", "msff"])
def test_preparation_reaches_each_race(kind):
    print(f"each constraint race of {kind.cell} starts where it must")
    for constraint in characterise.constraints(kind):
        inputs, stored = kind.start()
        for group in characterise.preparation(kind, constraint):
            inputs, stored = kind.step(inputs, stored, group)
        assert characterise.wanted(kind, constraint)(inputs, stored), constraint


def test_flop_race_levels():
    print("mcml_msff's setup race: Q switches at CK, M at D")
    constraint = characterise.Constraint("setup", "setup_rising", 1, 1)
    sequence = characterise.race_sequence(FLOP, constraint, 0.05, {"CK": 0.02, "D": 0.02}, 0.001)
    *_, first, second = sequence.edges
    assert (first.group, second.group) == ("D", "CK")
    assert second.time - first.time == pytest.approx(0.05)


def fake(threshold, calls):
    def test(values):
        calls.append(list(values))
        return [value >= threshold for value in values]
    return test


@pytest.mark.parametrize("threshold", [0.0371, -0.0829, 0.2961])
def test_search_finds_the_edge(threshold):
    print(f"bisection finds {threshold} ns to within its resolution, from the first bracket")
    calls = []
    found = characterise.search(fake(threshold, calls), (-0.15, 0.30), characterise.FIRST_STEPS)
    assert threshold <= found < threshold + 0.45 / 2 ** characterise.FIRST_STEPS + 1e-12
    assert len(calls) == 1 + characterise.FIRST_STEPS


def test_search_widens_each_way():
    print("a bracket that misses the edge on either side is moved out by its width, at most WIDENINGS times")
    for threshold in (0.15, -0.13):
        calls = []
        found = characterise.search(fake(threshold, calls), (-0.02, 0.02), 6)
        assert threshold <= found < threshold + 0.04 / 2 ** 6 + 1e-12
        assert all(len(values) == 1 or values[1] - values[0] == pytest.approx(0.04) for values in calls)
    with pytest.raises(characterise.MeasureError, match="no bracket"):
        characterise.search(fake(0.19, []), (-0.02, 0.02), 6)
    with pytest.raises(characterise.MeasureError, match="no bracket"):
        characterise.search(lambda values: [True, False][:len(values)], (-0.02, 0.02), 6)


def test_neighbour_search_tries_an_end_only_if_needed():
    print("from a neighbour's bracket, an edge inside costs no end run; one outside costs a new search")
    calls = []
    found = characterise.search(fake(0.0523, calls), (0.03, 0.07), 5, ends=False)
    assert 0.0523 <= found < 0.0523 + 0.04 / 2 ** 5 + 1e-12
    assert len(calls) == 5
    for threshold in (0.0811, 0.0187):
        calls = []
        found = characterise.search(fake(threshold, calls), (0.03, 0.07), 5, ends=False)
        assert threshold <= found < threshold + 0.04 / 2 ** 5 + 1e-12
        assert len(calls) == 5 + 1 + 1 + 5
    assert characterise.search(fake(0.07, []), (0.03, 0.07), 5, ends=False) == pytest.approx(0.07)


def outcome(levels, ends, extremes=None, references=None):
    return characterise.Outcome(levels, ends, references or {}, extremes or {}, 0.0)


def test_judge_steady_output_at_its_bound():
    print("a steady output just inside its logic bound passes, just past it fails")
    relaxed = outcome({"Q": (1, 1, 1), "QB": (0, 0, 0)}, {"Q": 1.2, "QB": 0.825},
                      {"Q": 1.19, "QB": 0.83})
    bound_one = 1.2 - characterise.LOWEST_ONE
    bound_zero = 1.2 - characterise.HIGHEST_ZERO
    for dip, rise, failing in ((bound_one + 1e-3, bound_zero - 1e-3, ""), (bound_one - 1e-3, bound_zero - 1e-3, "Q dips"),
                               (bound_one + 1e-3, bound_zero + 1e-3, "QB rises")):
        race = outcome(relaxed.levels, relaxed.ends, {"Q": dip, "QB": rise})
        reason = characterise.judge(LATCH, race, None, relaxed, None, 1.2)
        assert reason.startswith(failing) if failing else reason == ""


def test_judge_end_level():
    print("an output that ends a tenth of the swing from its level fails")
    relaxed = outcome({"Q": (1, 1, 1), "QB": (0, 0, 0)}, {"Q": 1.2, "QB": 0.8}, {"Q": 1.2, "QB": 0.8})
    late = outcome(relaxed.levels, {"Q": 1.2 - 0.041, "QB": 0.8}, {"Q": 1.19, "QB": 0.8})
    assert "ends at" in characterise.judge(LATCH, late, None, relaxed, None, 1.2)
    near = outcome(relaxed.levels, {"Q": 1.2 - 0.039, "QB": 0.8}, {"Q": 1.19, "QB": 0.8})
    assert characterise.judge(LATCH, near, None, relaxed, None, 1.2) == ""


def test_judge_push_out():
    print("a switching output pushed out just past the limit fails, just inside passes")
    times, rising = ramp_wave(0, 3e-9, 0.8, 1.2, 1.0e-9, 0.1e-9, 3000)
    relaxed = outcome({"Q": (0, 1, 1), "QB": (1, 0, 0)}, {"Q": 1.2, "QB": 0.8}, references={"Q": 0.95e-9, "QB": 0.95e-9})
    waves = {"time": times, "v(q)": rising, "v(qb)": [2.0 - value for value in rising]}
    delay = 0.1e-9
    for push, passes in ((characterise.PUSH * 0.9, True), (characterise.PUSH * 1.1, False)):
        start = 1.0e-9 - push * delay
        race = outcome(relaxed.levels, relaxed.ends, references={"Q": start - 0.05e-9, "QB": start - 0.05e-9})
        assert (characterise.judge(LATCH, race, waves, relaxed, waves, 1.2) == "") == passes


# Liberty writer and reader

def test_number_refuses_nan():
    print("a value that is no finite number is never written")
    for value in (math.nan, math.inf):
        with pytest.raises(liberty.LibertyError):
            liberty.number(value)


def test_table_shape_is_checked():
    print("a table whose values miss its index fails")
    table = liberty.Table(liberty.DELAY_TEMPLATE, [0.01, 0.02], [0.001, 0.002], [[1.0, 2.0]])
    with pytest.raises(liberty.LibertyError):
        liberty.table_lines("cell_rise", table, 8)


def test_garbled_liberty_fails(tmp_path):
    print("a Liberty text cut inside a group, or with a stray token, fails to read")
    cases = {"library (x) { cell (a) { area : 1; }": "ends inside", "library (x) { area : 1 ; } }": "after the library",
             "library (x) { area 1; }": "cannot read"}
    for text, reason in cases.items():
        path = tmp_path / "bad.lib"
        path.write_text(text)
        with pytest.raises(liberty.LibertyError, match=reason):
            liberty.read(path)


# The committed Liberty against hand calculations

def committed(corner):
    path = LIB / f"{liberty.library_name(corner, VDD[corner], TEMP[corner])}.lib"
    assert path.is_file(), f"{path} is missing: run make lib"
    return liberty.read(path)


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_leakage_is_the_tail_current(corner):
    print(f"{corner}: each cell's leakage against VDD x 200 uA for each latch")
    for cell in committed(corner).all("cell"):
        latches = characterise.KINDS[cell.name].latches
        hand = VDD[corner] * characterise.TAIL_CURRENT * latches * 1e9
        stated = cell.numbers("cell_leakage_power")[0]
        print(f"  {cell.name}: {stated / 1e3:.1f} uW, hand {hand / 1e3:.1f} uW")
        assert 0.8 * hand < stated < 1.05 * hand


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_energy_falls_by_the_load_share(corner):
    print(f"{corner}: internal energy across the loads against -C V^2 / 2 of the added load")
    library = committed(corner)
    for cell in library.all("cell"):
        for pin in cell.all("pin"):
            for power in pin.all("internal_power"):
                for kind in ("rise_power", "fall_power"):
                    table = power.one(kind)
                    loads = table.numbers("index_2")
                    values = table.numbers("values")
                    light, heavy = values[0], values[len(loads) - 1]
                    hand = -0.5 * (loads[-1] - loads[0]) * VDD[corner] ** 2
                    assert heavy - light == pytest.approx(hand, rel=0.05), (cell.name, pin.name, kind)


def test_library_names_follow_the_kit():
    print("each corner's Liberty is named as the kit names its own, with voltage and temperature")
    assert liberty.library_name("typ", 1.2, 25) == "mcml_typ_1p20V_25C"
    assert liberty.library_name("slow", 1.08, 125) == "mcml_slow_1p08V_125C"
    assert liberty.library_name("fast", 1.32, -40) == "mcml_fast_1p32V_m40C"
    for corner in VDD:
        assert committed(corner).name == liberty.library_name(corner, VDD[corner], TEMP[corner])
