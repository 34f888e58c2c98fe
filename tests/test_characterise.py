"""Characteriser"""

import math
from pathlib import Path

import pytest

from axmel import characterise, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
LIB = ROOT / "lib"
VDD = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
TEMP = {"typ": 25, "slow": 125, "fast": -40}
LATCH = characterise.KINDS["mcml_latch"]
FLOP = characterise.KINDS["mcml_msff"]

# The canned sweeps were recorded on the 200 uA mirror with 0.4 V input levels
CANNED_SWING = 0.4
CANNED_TAIL = 200e-6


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

def test_output_edge_of_a_ramp():
    print("delay and 20-80 slew of a known ramp, levels taken before the input moves")
    times, values = ramp_wave(0, 2e-9, 0.825, 1.2, 0.5e-9, 0.1e-9)
    delay, slew = characterise.output_edge(times, values, 0.2e-9, 0.45e-9, 1.9e-9)
    assert delay == pytest.approx(0.1e-9, rel=1e-3, abs=0)
    assert slew == pytest.approx(0.06e-9, rel=1e-3, abs=0)
    falling = [2.025 - value for value in values]
    delay, slew = characterise.output_edge(times, falling, 0.2e-9, 0.45e-9, 1.9e-9)
    assert delay == pytest.approx(0.1e-9, rel=1e-3, abs=0)
    with pytest.raises(characterise.MeasureError, match="does not move"):
        characterise.output_edge(times, [1.2] * len(times), 0.2e-9, 0.45e-9, 1.9e-9)


def test_delivered_charge_beyond_standing():
    print("a source's charge beyond its standing current, in ngspice's sign")
    times = [0.0, 1e-9, 2e-9, 3e-9]
    amperes = [-1e-4, -2e-4, -1e-4, -1e-4]
    assert characterise.delivered(times, amperes, 0, 3e-9) == pytest.approx(1e-13, rel=1e-6, abs=0)


def test_read_run_fails_on_a_short_run_or_other_vectors(tmp_path):
    print("a run that stops short of its sequence, or holds other vectors, fails")
    sequence = characterise.Sequence(LATCH, [], 2.0, 0.001)
    names = " ".join(characterise.vectors(LATCH))
    good = f" time {names}\n" + "".join(f" {t * 1e-9:e}" + " 1.0" * 7 + "\n" for t in (0.0, 1.0, 2.0))
    (tmp_path / "good.txt").write_text(good)
    assert characterise.read_run(tmp_path / "good.txt", LATCH, sequence)["time"][-1] == pytest.approx(2e-9)
    (tmp_path / "short.txt").write_text(good.replace(f" {2e-9:e}", f" {1.5e-9:e}"))
    with pytest.raises(characterise.CharacteriseError, match="ends at 1.500 ns, not 2.000 ns"):
        characterise.read_run(tmp_path / "short.txt", LATCH, sequence)
    (tmp_path / "header.txt").write_text(good.replace("v(qb)", "v(q2)"))
    with pytest.raises(spice.SpiceError, match=r"header\.txt:1: vectors time v\(q\) v\(q2\)"):
        characterise.read_run(tmp_path / "header.txt", LATCH, sequence)


def test_read_run_reads_the_case():
    print("a run written by ngspice in a trial of the characteriser reads whole")
    sequence = characterise.Sequence(LATCH, [], 2.9167, 0.001)
    waves = characterise.read_run(CASES / "characterise_run.txt", LATCH, sequence)
    assert len(waves["time"]) > 100 and set(waves) == {"time", *characterise.vectors(LATCH)}


def test_netlists_fail_without_signoff(monkeypatch):
    print("with no signoff on the PATH there is no netlist, and characterisation stops")
    monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match="signoff is not on the PATH"):
        characterise.netlists(["mcml_latch"])


def test_netlists_extract_cml_bias_beside_the_cells(monkeypatch):
    print("cml_bias is extracted in the same call as the cells, and its netlist is kept under its own name")
    asked = []

    def extract(cells):
        asked.append(list(cells))
        return tuple(Path(f"/extracted/{cell}.spice") for cell in cells)

    monkeypatch.setattr(characterise.spice, "signoff_extract", extract)
    found = characterise.netlists(["mcml_latch", "mcml_msff"])
    assert asked == [["mcml_latch", "mcml_msff", "cml_bias"]]
    assert found == {cell: Path(f"/extracted/{cell}.spice") for cell in ("mcml_latch", "mcml_msff", "cml_bias")}


def test_unknown_cell_and_corner_fail():
    print("a cell or corner the characteriser does not know stops it before any run")
    with pytest.raises(characterise.CharacteriseError, match="no characterisation for nokit_latch"):
        characterise.main(["nokit_latch"])
    with pytest.raises(spice.SpiceError, match="unknown corner nocorner"):
        characterise.main(["mcml_latch"], ["nocorner"])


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
    assert spice.at_time(times, [v for _, v in plus], 1e-9) == pytest.approx(1.0)
    assert spice.at_time(times, [v for _, v in minus], 1e-9) == pytest.approx(1.0)


# Decks

def deck_setting(cases, **netlists):
    """typ with mcml_latch's port header and the cml_bias schematic, unless netlists says otherwise."""
    found = {"mcml_latch": cases / "spice_cells.spice", "cml_bias": ROOT / "cells" / "cml_bias.cdl"} | netlists
    found = {cell: path for cell, path in found.items() if path is not None}
    header = spice.corner_lines(spice.read_corners()["typ"], "/models")
    return characterise.Setting("typ", VDD["typ"], TEMP["typ"], header, found, "ngspice", [])


def sweep_decks(cases, **netlists):
    plan = characterise.sweep_plans(LATCH)["data"]
    sequences = [characterise.sweep_sequence(LATCH, plan, slew, 0.001) for slew in (0.01, 0.16)]
    return characterise.deck(LATCH, deck_setting(cases, **netlists), sequences, "delay sweep")


def test_deck_places_cml_bias_and_drives_from_vrb(cases):
    print("each session includes cml_bias's netlist beside the cell's, places it once, and drives from VRB to VDD")
    text = sweep_decks(cases)
    lines = text.splitlines()
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{cases / "spice_cells.spice"}"', f'.include "{ROOT / "cells" / "cml_bias.cdl"}"']
    assert {"VBIAS vbias 0 {vdd}", "IIREF vbias iref 2u", "XBIAS iref vbn vrb vbias vss cml_bias",
            "x1 vdd vss d db ck ckb q qb vbn mcml_latch"} <= set(lines)
    names = [line.split()[0].upper() for line in lines if line.strip()]
    assert names.count("XBIAS") == 1 and not {"XMREF", "VREF", "IREF"} & set(names)

    # Inputs and the low output start at VRB, 0.68 x 1.2 V
    assert "vck ck 0 pwl(0.000000e+00 1.200000)" in lines and "vckb ckb 0 pwl(0.000000e+00 0.816000)" in lines
    assert ".ic v(q)=0.8160" in lines
    for line in lines:
        if line.startswith(("vd ", "vdb ", "alter @vd")):
            points = line.split("pwl(" if line.startswith("v") else "[ ")[1].strip(" )]").split()
            assert {float(word) for word in points[1::2]} == {0.816, 1.2}, line


@pytest.mark.parametrize("netlists, says", [
    ({"cml_bias": None}, "mcml_latch takes VBN from cml_bias, and cml_bias has no extracted netlist"),
    ({"cml_bias": CASES / "spice_cells.spice"}, "no .subckt cml_bias in"),
], ids=["missing", "without-cell"])
def test_deck_without_a_bias_netlist_fails(cases, netlists, says):
    with pytest.raises((characterise.CharacteriseError, spice.SpiceError), match=says) as caught:
        sweep_decks(cases, **netlists)
    print(caught.value)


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


def tail_current(corner):
    """A tail's current under cml_bias by hand: VDD - VRB over the load. The kit's rppd gives 260, 286 and
    234 ohm/sq at typ, slow and fast, over l / (w + 6 nm) of the 0.5 by 3.6 um load, and 35 ohm um over w at each
    end."""
    sheet = {"typ": 260.0, "slow": 286.0, "fast": 234.0}
    load = sheet[corner] * 3.6 / 0.506 + 2 * 35 / 0.5
    return 0.32 * VDD[corner] / load


@pytest.mark.parametrize("corner", ["typ", "slow", "fast"])
def test_leakage_is_the_tail_current(corner):
    print(f"{corner}: each cell's leakage against VDD x (VDD - VRB) / R_load for each latch")
    for cell in committed(corner).all("cell"):
        latches = characterise.KINDS[cell.name].latches
        hand = VDD[corner] * tail_current(corner) * latches * 1e9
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


# Sweep measurements on canned runs

SWEEP_RUNS = {characterise.LOADS[0]: "characterise_sweep_light.txt", characterise.LOADS[-1]: "characterise_sweep_heavy.txt"}


def first_edge_sequence(load):
    """The data sweep of mcml_latch at the capacitance slew, cut after its first D edge as the canned runs are."""
    plan = characterise.sweep_plans(LATCH)["data"]
    full = characterise.sweep_sequence(LATCH, plan, characterise.CAPACITANCE_SLEW, load)
    return characterise.Sequence(LATCH, full.edges[:1], 2.44, load)


def canned_run(name, sequence, folder):
    """A canned run read as ngspice's own output, its comment line dropped."""
    lines = (CASES / name).read_text().splitlines(keepends=True)
    assert lines[0].startswith("* Written for tests/test_characterise.py")
    path = folder / name
    path.write_text("".join(lines[1:]))
    return characterise.read_run(path, LATCH, sequence)


def test_read_sweep_of_the_canned_runs(tmp_path):
    print("delays, input charge and supply power of a real data edge at 1 and 24 fF")
    found = {}
    for load, name in SWEEP_RUNS.items():
        sequence = first_edge_sequence(load)
        waves = canned_run(name, sequence, tmp_path)
        points, charges, power = characterise.read_sweep(LATCH, sequence, waves, VDD["typ"])
        assert set(points) == {("D", "Q", True), ("D", "QB", False)}
        for point in points.values():
            assert 20e-12 < point.delay < 120e-12 and 30e-12 < point.slew < 250e-12
        assert set(charges) == {("D", True, True), ("DB", False, True)}
        for values in charges.values():
            assert len(values) == 1 and 3 < values[0] / CANNED_SWING * 1e15 < 30
        hand = VDD["typ"] * CANNED_TAIL
        assert len(power) == 2 and all(0.8 * hand < value < 1.05 * hand for value in power.values())
        found[load] = points
        print(f"  {load * 1e3:.0f} fF: Q rises in {points[('D', 'Q', True)].delay * 1e12:.1f} ps")

    print("a heavier load adds its delay, and takes -C V^2 / 2 off each output's internal energy")
    light, heavy = (found[load] for load in SWEEP_RUNS)
    hand = -0.5 * (characterise.LOADS[-1] - characterise.LOADS[0]) * 1e-12 * VDD["typ"] ** 2
    for key in light:
        assert heavy[key].delay > light[key].delay
        assert heavy[key].energy - light[key].energy == pytest.approx(hand, rel=0.05, abs=0)


def test_read_sweep_cut_run_fails(tmp_path):
    print("a canned run that stops inside the edge's window fails to measure")
    sequence = first_edge_sequence(characterise.LOADS[0])
    waves = canned_run(SWEEP_RUNS[characterise.LOADS[0]], sequence, tmp_path)
    cut = {name: values[:len(values) // 2] for name, values in waves.items()}
    with pytest.raises(characterise.MeasureError, match="outside the waveform"):
        characterise.read_sweep(LATCH, sequence, cut, VDD["typ"])


def steady_supply_waves(sequence, amperes, vdd):
    """Ideal outputs that follow the latch's logic 50 ps after each edge, on a supply of constant current."""
    end = sequence.end * 1e-9
    times = [end * index / 4000 for index in range(4001)]
    waves = {"time": times, "i(vvdd)": [-amperes] * len(times)}
    for pin in ("d", "db", "ck", "ckb"):
        waves[f"i(v{pin})"] = [0.0] * len(times)
    levels = {pin: [LATCH.levels(LATCH.start()[1])[pin]] * len(times) for pin in LATCH.outputs}
    for edge, _, _, _, stored in sequence.vectors():
        for index, moment in enumerate(times):
            if moment >= (edge.time + 0.05) * 1e-9:
                for pin, level in LATCH.levels(stored).items():
                    levels[pin][index] = level
    for pin, values in levels.items():
        ramped = [values[0]]
        for value in values[1:]:
            ramped.append(ramped[-1] + max(min(value - ramped[-1], 0.05), -0.05))
        waves[f"v({pin.lower()})"] = [vdd - spice.swing(vdd) * (1 - share) for share in ramped]
    return waves


def test_sweep_energy_takes_the_load_in_pf():
    print("with no charge beyond the standing current, each edge's energy is -C V^2 / 2 of its load in pF")
    vdd, amperes = VDD["typ"], 240e-6
    plan = characterise.sweep_plans(LATCH)["data"]
    for load in (characterise.LOADS[0], characterise.LOADS[3]):
        sequence = characterise.sweep_sequence(LATCH, plan, 0.04, load)
        points, _, power = characterise.read_sweep(LATCH, sequence, steady_supply_waves(sequence, amperes, vdd), vdd)
        assert len(points) == 4
        for point in points.values():
            assert point.energy == pytest.approx(-0.5 * load * 1e-12 * vdd ** 2, rel=1e-6, abs=0)
        assert all(value == pytest.approx(vdd * amperes) for value in power.values())


# The sweep task

def fake_setting(corner="typ"):
    return characterise.Setting(corner, VDD[corner], TEMP[corner], [], {}, "ngspice", [])


def test_sweep_task_reads_capacitance_at_the_lightest_load(monkeypatch, tmp_path):
    print("the sweep task runs the 5 x 5 grid in one session and keeps input charge of the capacitance slew at the lightest load")
    sessions = []

    def fake_session(kind, setting, sequences, folder, title):
        sessions.append((folder, len(sequences)))
        return [None] * len(sequences)

    def fake_read(kind, sequence, waves, vdd):
        slew = next(edge.slew for edge in sequence.edges if edge.measured)
        point = characterise.Point(slew, sequence.load, 0.0)
        return {("D", "Q", True): point}, {("D", True, True): [(slew, sequence.load)]}, {"held": (slew, sequence.load)}

    monkeypatch.setattr(characterise, "session", fake_session)
    monkeypatch.setattr(characterise, "read_sweep", fake_read)
    tally = characterise.Tally()
    plan = characterise.sweep_plans(LATCH)["data"]
    points, charges, power = characterise.sweep_task(LATCH, fake_setting(), plan, tmp_path, tally)
    assert sessions == [(tmp_path / "session", 25)]
    assert (tally.runs, tally.sessions) == (25, 1)
    for i, slew in enumerate(characterise.SLEWS):
        for j, load in enumerate(characterise.LOADS):
            assert points[("D", "Q", True, i, j)] == characterise.Point(slew, load, 0.0)
    assert charges == {("D", True, True): [(characterise.CAPACITANCE_SLEW, characterise.LOADS[0])]}
    assert power == {"held": (characterise.SLEWS[0], characterise.LOADS[0])}


# The constraint task

def scripted(name, rounds):
    """A fake search that asks for rounds[k] runs in round k, checks that it gets its own waves back, and
    returns "NAME done"."""
    for at, count in enumerate(rounds):
        runs = [characterise.Sequence(LATCH, [], 1.0 + at, 0.001) for _ in range(count)]
        for k, run in enumerate(runs):
            run.tag = f"{name}{at}.{k}"
        waves = yield runs
        assert waves == [f"waves of {run.tag}" for run in runs], name
    return f"{name} done"


@pytest.fixture
def sessions(monkeypatch):
    """The sessions run, as (folder name, run tags), with session() replaced by one that gives each run's tag
    back as its waves."""
    found = []

    def fake_session(kind, setting, sequences, folder, title):
        found.append((folder.name, [run.tag for run in sequences]))
        return [f"waves of {run.tag}" for run in sequences]

    monkeypatch.setattr(characterise, "session", fake_session)
    return found


def test_constraint_task_covers_the_grid(monkeypatch, tmp_path, sessions):
    print("setup and hold are searched at all four slew pairs, each from the one before; a pulse at one")
    calls = []

    def fake_point(kind, constraint, slews, vdd, before, load):
        calls.append((constraint.kind, dict(slews), before, load))
        yield from scripted(f"{constraint.kind}{len(calls)}", [1])
        return 10 * slews["CK"] + slews["D"]

    monkeypatch.setattr(characterise, "point_runs", fake_point)
    setup = characterise.Constraint("setup", "setup_falling", 1, 1)
    pulse = characterise.Constraint("pulse", "min_pulse_width", 1, 1)
    tally = characterise.Tally()
    found = characterise.constraint_task(LATCH, fake_setting(), [setup, pulse], tmp_path, tally)
    slews = characterise.CONSTRAINT_SLEWS
    assert found[setup] == {(i, j): pytest.approx(10 * slews[i] + slews[j]) for i in range(2) for j in range(2)}
    assert found[pulse] == {(0, 0): pytest.approx(11 * characterise.PULSE_SLEW)}
    setups = [(slews, before) for kind, slews, before, _ in calls if kind == "setup"]
    assert len(setups) == 4 and setups[0][1] is None
    for (slews, _), (following, before) in zip(setups, setups[1:]):
        assert sum(slews[pin] != following[pin] for pin in ("CK", "D")) == 1
        assert before == pytest.approx(10 * slews["CK"] + slews["D"])
    assert [slews for kind, slews, _, _ in calls if kind == "pulse"] == [{"CK": characterise.PULSE_SLEW,
                                                                          "D": characterise.PULSE_SLEW}]
    print("the pulse's one run shares the first session with the setup search's")
    assert [len(tags) for _, tags in sessions] == [2, 1, 1, 1] and tally.sessions == 4


def test_constraint_task_searches_each_kind_at_its_load(monkeypatch, tmp_path, sessions):
    print("setup and pulse width are searched at max_capacitance, hold at the lightest load")
    loads = {}

    def fake_point(kind, constraint, slews, vdd, before, load):
        loads.setdefault(constraint.kind, set()).add(load)
        yield from scripted(f"{constraint.kind}{slews}", [1])
        return 0.01

    monkeypatch.setattr(characterise, "point_runs", fake_point)
    characterise.constraint_task(FLOP, fake_setting(), characterise.constraints(FLOP), tmp_path, characterise.Tally())
    print(f"  {loads}")
    assert loads == {"setup": {characterise.LOADS[-1]}, "pulse": {characterise.LOADS[-1]},
                     "hold": {characterise.LOADS[0]}}


# Searches side by side

# The answers and session sizes that the search gave before it became a generator
BEFORE = [
    (0.0371, (-0.15, 0.30), 8, True, 0.0380859375, [2] + [1] * 8),
    (-0.0829, (-0.15, 0.30), 8, True, -0.08144531249999999, [2] + [1] * 8),
    (0.2961, (-0.15, 0.30), 8, True, 0.296484375, [2] + [1] * 8),
    (0.15, (-0.02, 0.02), 6, True, 0.15000000000000002, [2] * 5 + [1] * 6),
    (-0.13, (-0.02, 0.02), 6, True, -0.13, [2] * 4 + [1] * 6),
    (0.0523, (0.03, 0.07), 5, False, 0.052500000000000005, [1] * 5),
    (0.0811, (0.03, 0.07), 5, False, 0.08125000000000002, [1] * 6 + [2] + [1] * 5),
    (0.0187, (0.03, 0.07), 5, False, 0.018749999999999996, [1] * 6 + [2] + [1] * 5),
    (0.07, (0.03, 0.07), 5, False, 0.07, [1] * 6),
]


@pytest.mark.parametrize("threshold, bracket, steps, ends, answer, sizes", BEFORE)
def test_search_gives_the_answers_it_gave_before(threshold, bracket, steps, ends, answer, sizes):
    print(f"edge {threshold} ns from {bracket} in {steps} steps: {answer} ns after {len(sizes)} sessions")
    calls = []
    assert characterise.search(fake(threshold, calls), bracket, steps, ends) == answer
    assert [len(values) for values in calls] == sizes

    # Drive the generator by hand
    asked, steps_left = [], characterise.searching(bracket, steps, ends)
    with pytest.raises(StopIteration) as stop:
        values = next(steps_left)
        while True:
            asked.append(values)
            values = steps_left.send([value >= threshold for value in values])
    assert stop.value.value == answer and asked == calls


@pytest.mark.parametrize("order", ["abc", "cba"])
def test_lockstep_shares_sessions_and_hands_each_search_its_own_waves(tmp_path, sessions, order):
    rounds = {"a": [2, 1], "b": [1, 3, 1, 2], "c": []}
    print(f"searches {', '.join(order)} asking for {rounds} runs; c asks for none, a ends after two rounds")
    tally = characterise.Tally()
    searches = {name: scripted(name, rounds[name]) for name in order}
    found = characterise.lockstep(LATCH, fake_setting(), searches, tmp_path, tally)
    assert found == {name: f"{name} done" for name in order}
    expected = [[f"{name}{at}.{k}" for name in order if at < len(rounds[name]) for k in range(rounds[name][at])]
                for at in range(4)]
    for folder, tags in sessions:
        print(f"  {folder}: {' '.join(tags)}")
    assert sessions == [(f"session{at}", tags) for at, tags in enumerate(expected, 1)]
    assert (tally.sessions, tally.runs) == (4, 10)
    assert tally.nanoseconds == pytest.approx(2 * 1 + 1 * 2 + 1 * 1 + 3 * 2 + 1 * 3 + 2 * 4)


def test_search_that_raises_stops_its_task(monkeypatch, tmp_path, sessions):
    print("a search that fails in its second round fails the task with its own error, and no session follows")

    def failing():
        yield from scripted("hold", [1, 1])
        raise characterise.MeasureError("no bracket in this test")

    def fake_runs(kind, constraint, vdd, load):
        return failing() if constraint.kind == "hold" else scripted("setup", [1] * 5)

    monkeypatch.setattr(characterise, "constraint_runs", fake_runs)
    chosen = [characterise.Constraint("setup", "setup_falling", 1, 1), characterise.Constraint("hold", "hold_falling", 1, 0)]
    task = characterise.Task("mcml_latch", "typ", characterise.SEARCHES,
                             (characterise.constraint_task, LATCH, fake_setting(), chosen, tmp_path))
    characterise.perform(task)
    print(f"  {task.error}")
    assert task.error == "no bracket in this test" and task.result is None
    assert len(sessions) == 2 and task.tally.sessions == 2


def test_tasks_put_the_flip_flop_searches_first(tmp_path):
    settings = [fake_setting("typ"), fake_setting("slow")]
    cells = ["mcml_latch", "mcml_latch_split", "mcml_msff"]
    found = characterise.tasks(settings, cells, tmp_path)
    for task in found:
        print(f"  {task.corner:5} {task.cell:17} {task.name}")
    assert (found[0].cell, found[0].corner, found[0].name) == ("mcml_msff", "typ", characterise.SEARCHES)
    searches = [task for task in found if task.name == characterise.SEARCHES]
    assert sorted((task.cell, task.corner) for task in searches) == sorted(
        (cell, setting.corner) for cell in cells for setting in settings)
    assert found[:len(searches)] == searches
    for task in searches:
        function, kind, setting, chosen, folder = task.work
        assert function is characterise.constraint_task and kind.cell == task.cell and setting.corner == task.corner
        assert chosen == characterise.constraints(kind)
        assert folder == tmp_path / task.corner / task.cell / characterise.SEARCHES
    sweeps = sum(len(characterise.sweep_plans(characterise.KINDS[cell])) for cell in cells) * len(settings)
    assert len(found) == len(searches) + sweeps


# Races

@pytest.mark.parametrize("kind", [LATCH, FLOP], ids=["latch", "msff"])
def test_race_stores_its_stake_and_switches_q(kind):
    print(f"each race of {kind.cell} ends with its stake in Q; Q switches in a setup race and in the flop's hold race")
    for constraint in characterise.constraints(kind):
        sequence = characterise.race_sequence(kind, constraint, characterise.RELAXED, {"CK": 0.02, "D": 0.02}, 0.001)
        end = sequence.end * 1e-9
        waves = {"time": [0.0, end / 2, end]}
        waves |= {f"v({pin.lower()})": [1.0] * 3 for pin in kind.outputs}
        outcome = characterise.race_outcome(kind, sequence, waves)
        before, _, after = outcome.levels["Q"]
        assert after == constraint.stake, constraint
        if constraint.kind == "setup" or constraint.kind == "hold" and kind.flop:
            assert before != after and "Q" in outcome.references, constraint
        elif constraint.kind == "hold":
            assert before == after and "Q" in outcome.extremes, constraint


def test_judge_settles_on_the_output_swing():
    print("the settle limit is a tenth of the relaxed run's own output swing, not of the input swing")
    low = 0.825
    swing = 1.2 - low
    relaxed = outcome({"Q": (1, 1, 1), "QB": (0, 0, 0)}, {"Q": 1.2, "QB": low}, {"Q": 1.19, "QB": 0.83})
    for pin, sign in (("Q", -1), ("QB", 1)):
        for share, passes in ((0.98, True), (1.02, False)):
            ends = dict(relaxed.ends)
            ends[pin] += sign * share * characterise.SETTLED * swing
            race = outcome(relaxed.levels, ends, relaxed.extremes)
            reason = characterise.judge(LATCH, race, None, relaxed, None, 1.2)
            assert (reason == "") == passes, (pin, share, reason)


def test_judge_push_out_exactly_at_the_limit(monkeypatch):
    print("a delay of exactly the allowed push-out passes, one a hair over fails")
    relaxed = outcome({"Q": (0, 1, 1), "QB": (1, 0, 0)}, {"Q": 1.2, "QB": 0.8}, references={"Q": 0.0, "QB": 0.0})

    # Read each delay from a table, so the boundary is hit exactly rather than through interpolation
    monkeypatch.setattr(characterise, "pin_delay", lambda waves, pin, middle, rising, outcome: waves[pin])
    allowed = {"Q": 80e-12, "QB": 95e-12}
    for stretch, passes in ((1.0, True), (1.0 + 1e-9, False)):
        delays = {pin: (1 + characterise.PUSH) * value * stretch for pin, value in allowed.items()}
        reason = characterise.judge(LATCH, relaxed, delays, relaxed, allowed, 1.2)
        assert (reason == "") == passes, reason


# Liberty cells

def arc_points(kind):
    """Every output arc at every grid point, with rise, fall and both indices told apart."""
    points = {}
    for related in ("D", "CK"):
        for pin in kind.outputs:
            for rises in (True, False):
                for i in range(len(characterise.SLEWS)):
                    for j in range(len(characterise.LOADS)):
                        points[(related, pin, rises, i, j)] = characterise.Point(
                            (20 + 30 * rises + 2 * i + j) * 1e-12, (40 + 30 * rises + i + 3 * j) * 1e-12,
                            (5 + rises - 0.1 * j) * 1e-15)
    return points


def state_power(kind, vdd):
    """Unequal supply power in each state, near VDD x 200 uA for each latch."""
    return {state: vdd * spice.TAIL_CURRENT * kind.latches * (1 + 0.01 * at)
            for at, state in enumerate(sorted(characterise.states(kind)))}


def input_charges(base=4e-15):
    return {(pin, rises, True): [base * (1 + 0.1 * at + 0.05 * rises)]
            for at, pin in enumerate(("D", "DB", "CK", "CKB")) for rises in (True, False)}


def sweeps_of(kind, vdd=1.2, charges=None):
    return {"data": (arc_points(kind), input_charges() if charges is None else charges, state_power(kind, vdd))}


def searches_of(kind, pulses=(0.05, 0.05)):
    found = {}
    for constraint in characterise.constraints(kind):
        if constraint.kind == "pulse":
            found[constraint] = {(0, 0): pulses[constraint.stake]}
        else:
            offset = 0.1 * (constraint.kind == "hold") + 0.2 * constraint.edge
            found[constraint] = {(i, j): offset + 0.01 * (2 * i + j + 1) for i in range(2) for j in range(2)}
    return found


def pin_of(cell, name):
    return next(pin for pin in cell.pins if pin.name == name)


def timing_of(pin, kind, related=None):
    return next(timing for timing in pin.timings if timing.kind == kind and related in (None, timing.related))


def test_arc_tables_keep_rise_and_fall_apart():
    print("cell_rise, cell_fall, the transitions and the energies come from their own edges, slew by load")
    points = arc_points(LATCH)
    tables, power = characterise.arc_tables(points, "D", "QB")
    for i in range(len(characterise.SLEWS)):
        for j in range(len(characterise.LOADS)):
            for word, rises in (("rise", True), ("fall", False)):
                point = points[("D", "QB", rises, i, j)]
                assert tables[f"cell_{word}"].values[i][j] == pytest.approx(point.delay * 1e9)
                assert tables[f"{word}_transition"].values[i][j] == pytest.approx(point.slew * 1e9)
                assert getattr(power, word).values[i][j] == pytest.approx(point.energy * 1e12)
    assert tables["cell_rise"].index_1 == list(characterise.SLEWS)
    assert tables["cell_rise"].index_2 == list(characterise.LOADS)


def test_build_cell_leakage_in_nw():
    print("leakage of each state in nW, and the cell's leakage their mean")
    power = state_power(LATCH, 1.2)
    cell = characterise.build_cell(LATCH, 145.152, sweeps_of(LATCH), searches_of(LATCH), 1.2)
    stated = dict(cell.states)
    assert stated == {characterise.when(state): pytest.approx(watts * 1e9) for state, watts in power.items()}
    assert cell.leakage == pytest.approx(sum(power.values()) / len(power) * 1e9)
    assert 0.2e6 < cell.leakage < 0.3e6


def test_build_cell_capacitance_takes_the_greatest():
    print("each input's capacitance is its greatest charge over the corner's swing, VDD - VRB, in pF, in either order")
    small, large = 3e-15, 7e-15
    for vdd in VDD.values():
        swing = 0.32 * vdd
        for first, second in ((small, large), (large, small)):
            split = {"data": (arc_points(LATCH), {("D", True, True): [first], ("CK", True, True): [1e-15]},
                              state_power(LATCH, vdd)),
                     "clock": ({}, {("D", False, False): [second], ("DB", True, True): [2e-15, 5e-15],
                                    ("DB", False, True): [first, second], ("CKB", False, True): [1e-15]}, {})}
            cell = characterise.build_cell(LATCH, 1.0, split, searches_of(LATCH), vdd)
            assert pin_of(cell, "D").capacitance == pytest.approx(large / swing * 1e12)
            assert pin_of(cell, "DB").capacitance == pytest.approx(large / swing * 1e12)
            assert pin_of(cell, "CK").capacitance == pytest.approx(1e-15 / swing * 1e12)


def test_build_cell_pulse_width_takes_the_greatest():
    print("the minimum pulse width is the greater of the two stakes' widths, in either order")
    for kind in (LATCH, FLOP):
        for pulses in ((0.03, 0.05), (0.05, 0.03)):
            searches = searches_of(kind, pulses)
            for order in (searches, dict(reversed(searches.items()))):
                cell = characterise.build_cell(kind, 1.0, sweeps_of(kind), order, 1.2)
                timing = timing_of(pin_of(cell, "CK"), "min_pulse_width")
                words = ["rise_constraint", "fall_constraint"] if kind.flop else ["rise_constraint"]
                assert sorted(timing.tables) == sorted(words)
                for word in words:
                    assert timing.tables[word].values == [pytest.approx(0.05)]


def test_build_cell_constraint_tables_are_ck_by_d():
    print("setup and hold tables run over the CK slew, then the D slew")
    searches = searches_of(LATCH)
    cell = characterise.build_cell(LATCH, 1.0, sweeps_of(LATCH), searches, 1.2)
    data = pin_of(cell, "D")
    for constraint, grid in searches.items():
        if constraint.kind == "pulse":
            continue
        table = timing_of(data, constraint.timing).tables[f"{'rise' if constraint.edge else 'fall'}_constraint"]
        assert table.index_1 == list(characterise.CONSTRAINT_SLEWS)
        assert table.values == [[pytest.approx(grid[(i, j)]) for j in range(2)] for i in range(2)]
        assert table.values[0][1] != pytest.approx(table.values[1][0])


def test_build_cell_fails_on_missing_or_garbled_input():
    print("a state the sweeps never held, or a charge that is no number, fails")
    sweeps = sweeps_of(LATCH)
    points, charges, power = sweeps["data"]
    short = dict(power)
    short.pop(next(iter(short)))
    with pytest.raises(characterise.CharacteriseError, match="never hold"):
        characterise.build_cell(LATCH, 1.0, {"data": (points, charges, short)}, searches_of(LATCH), 1.2)
    garbled = dict(charges)
    garbled[("D", True, True)] = [math.nan]
    with pytest.raises(characterise.MeasureError, match="not a number"):
        characterise.build_cell(LATCH, 1.0, {"data": (points, garbled, power)}, searches_of(LATCH), 1.2)


# Areas

def test_areas_from_the_committed_lef():
    print("each cell's area is the W x H of its committed LEF's SIZE")
    found = characterise.areas(list(characterise.KINDS))
    assert found["mcml_latch"] == pytest.approx(9.6 * 15.12)
    assert all(value > 0 for value in found.values())


def test_areas_fail_on_missing_or_garbled_lef(tmp_path):
    print("a missing LEF, or one whose SIZE is cut or garbled, fails")
    with pytest.raises(characterise.CharacteriseError, match="mcml_latch.lef"):
        characterise.areas(["mcml_latch"], tmp_path)
    for text in ("MACRO mcml_latch\n  SIZE 9.600 BY\n", "MACRO mcml_latch\n  SIZE 9.6 BY x ;\n", "MACRO mcml_latch\n",
                 "MACRO mcml_latch\n  SIZE 9.6 X 15.12 ;\n"):
        (tmp_path / "mcml_latch.lef").write_text(text)
        with pytest.raises(characterise.CharacteriseError, match="no SIZE"):
            characterise.areas(["mcml_latch"], tmp_path)


# The command

@pytest.fixture
def no_ngspice(monkeypatch):
    """main with its netlists, tools and task functions replaced, so no ngspice runs. Gives the tasks done."""
    done = []

    def fake_sweep(kind, setting, plan, folder, tally):
        done.append((setting.corner, kind.cell, "sweep"))
        tally.count([characterise.Sequence(kind, [], 1.0, 0.001)])
        return arc_points(kind), input_charges(), state_power(kind, setting.vdd)

    def fake_constraints(kind, setting, chosen, folder, tally):
        done.append((setting.corner, kind.cell, characterise.SEARCHES))
        assert chosen == characterise.constraints(kind)
        return {constraint: searches_of(kind)[constraint] for constraint in chosen}

    def never(*arguments, **options):
        raise AssertionError("ngspice must not run in this test")

    monkeypatch.setattr(characterise, "netlists", lambda cells: {cell: Path(f"/nowhere/{cell}.spice") for cell in cells})
    monkeypatch.setattr(characterise.spice, "tools", lambda: ("ngspice", Path("/nowhere/models"), []))
    monkeypatch.setattr(characterise, "session", never)
    monkeypatch.setattr(characterise, "sweep_task", fake_sweep)
    monkeypatch.setattr(characterise, "constraint_task", fake_constraints)
    return done


def test_main_covers_every_corner_by_default(no_ngspice, tmp_path):
    print("by default main writes one Liberty for each corner, named as the kit names its own")
    cells = ["mcml_latch", "mcml_msff"]
    assert characterise.main(cells, None, 2, tmp_path) == 0
    names = {corner: liberty.library_name(corner, VDD[corner], TEMP[corner]) for corner in VDD}
    assert sorted(path.name for path in tmp_path.glob("*.lib*")) == sorted(f"{name}.lib" for name in names.values())
    for corner, name in names.items():
        library = liberty.read(tmp_path / f"{name}.lib")
        assert library.name == name
        assert library.numbers("nom_voltage") == [pytest.approx(VDD[corner])]
        assert library.numbers("nom_temperature") == [pytest.approx(TEMP[corner])]
        assert [cell.name for cell in library.all("cell")] == cells
        latch = library.one("cell", "mcml_latch")
        assert latch.numbers("area") == [pytest.approx(9.6 * 15.12)]
        power = state_power(LATCH, VDD[corner])
        assert latch.numbers("cell_leakage_power") == [pytest.approx(sum(power.values()) / len(power) * 1e9, rel=1e-5)]

        # Divide D's greatest charge, 4.2 fC, by the corner's own swing
        capacitance = latch.one("pin", "D").numbers("capacitance")
        assert capacitance == [pytest.approx(4.2e-15 / (0.32 * VDD[corner]) * 1e12, rel=1e-4)]
        print(f"  {name}.lib: {len(library.all('cell'))} cells")
    for cell in cells:
        kind = characterise.KINDS[cell]
        tasks = 1 + len(characterise.sweep_plans(kind))
        for corner in VDD:
            assert sum(1 for done in no_ngspice if done[:2] == (corner, cell)) == tasks
    budget = (tmp_path / characterise.RESULTS).read_text()
    assert all(corner in budget for corner in VDD)


def test_main_keeps_to_the_corners_named(no_ngspice, tmp_path):
    print("with corners named, main writes those alone, each once")
    characterise.main(["mcml_latch"], ["fast", "fast"], 1, tmp_path)
    assert [path.name for path in tmp_path.glob("*.lib*")] == [f"{liberty.library_name('fast', 1.32, -40)}.lib"]
    assert {done[0] for done in no_ngspice} == {"fast"}
    assert len(no_ngspice) == 1 + len(characterise.sweep_plans(LATCH))


def test_main_stops_on_a_failed_task(no_ngspice, monkeypatch, tmp_path, capsys):
    print("one failed task stops main after the others, with the failure reported and no Liberty left behind")

    def failing(kind, setting, chosen, folder, tally):
        if setting.corner == "slow":
            raise characterise.MeasureError("no bracket in this test")
        return {constraint: searches_of(kind)[constraint] for constraint in chosen}

    monkeypatch.setattr(characterise, "constraint_task", failing)
    stale = tmp_path / f"{liberty.library_name('typ', 1.2, 25)}.lib"
    stale.write_text("library (stale) { }\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.main(["mcml_latch"], None, 2, tmp_path)
    captured = capsys.readouterr()
    assert "no bracket in this test" in captured.out + captured.err
    assert not list(tmp_path.rglob("*.lib*"))
    assert not (tmp_path / characterise.RESULTS).exists()


def test_main_failed_write_leaves_no_liberty(no_ngspice, monkeypatch, tmp_path):
    print("a write that fails on the second corner leaves no Liberty of either corner, and no temporary file")
    real = Path.write_text

    def failing(path, text, *args, **kwargs):
        if liberty.library_name("slow", 1.08, 125) in path.name:
            raise OSError(28, "No space left on device")
        return real(path, text, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", failing)
    with pytest.raises(OSError):
        characterise.main(["mcml_latch"], ["typ", "slow"], 2, tmp_path)
    assert not list(tmp_path.rglob("*.lib*"))


def test_main_refuses_no_workers(no_ngspice, tmp_path):
    print("no worker, or a negative count of them, is refused before any task")
    for jobs in (0, -1):
        with pytest.raises(characterise.CharacteriseError):
            characterise.main(["mcml_latch"], ["typ"], jobs, tmp_path)
    assert no_ngspice == [] and not list(tmp_path.iterdir())
