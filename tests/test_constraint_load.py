"""Constraints of the committed Liberty at every output load"""

import concurrent.futures
import os
from pathlib import Path

import pytest

from axmel import characterise, liberty, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
# A setup or pulse width this share short of its stated value must fail at max_capacitance, as signoff's arcs
# check asks at its one load
SHORT = 0.3


def library_path(corner):
    return ROOT / "lib" / f"{liberty.library_name(corner.name, corner.vdd, corner.temp)}.lib"


def stated(library, kind):
    """{Constraint: (ns, slews)} at the first entry of each table of a cell, and the outputs' max_capacitance (pF),
    which must be one value."""
    cell = library.one("cell", kind.cell)
    found = {}
    for constraint in characterise.constraints(kind):
        word = f"{'rise' if constraint.edge else 'fall'}_constraint"
        pin = cell.one("pin", "CK" if constraint.kind == "pulse" else "D")
        timings = [timing for timing in pin.all("timing") if timing.attributes.get("timing_type") == constraint.timing]
        if len(timings) != 1:
            raise liberty.LibertyError(f"{kind.cell}: {len(timings)} {constraint.timing} groups on {pin.name}")
        table = timings[0].one(word)
        slew = table.numbers("index_1")[0]
        slews = {"CK": slew, "D": slew if constraint.kind == "pulse" else table.numbers("index_2")[0]}
        found[constraint] = (table.numbers("values")[0], slews)
    limits = {cell.one("pin", name).numbers("max_capacitance")[0] for name in kind.outputs}
    if len(limits) != 1:
        raise liberty.LibertyError(f"{kind.cell}: the outputs' max_capacitance differ: {sorted(limits)}")
    return found, limits.pop()


def loads(library, limit):
    """The lightest and the middle load of the delay tables' index, each under limit, and limit itself."""
    index = library.one("lu_table_template", "delay_5x5").numbers("index_2")
    return [load for load in (index[0], index[len(index) // 2]) if load < limit] + [limit]


def bench(setting, kind, library, folder):
    """[(constraint, load, ns raced, whether it must pass, why it fails or "")] of one cell at one corner, all in
    one session. Each constraint is raced at its stated value at every load, and a setup or pulse width also SHORT
    of it at max_capacitance, where it is found, each beside its relaxed run at the same load."""
    constraints, limit = stated(library, kind)
    relaxed, cases, sequences = {}, [], []
    for load in loads(library, limit):
        for constraint, (value, slews) in constraints.items():
            relaxed[(constraint, load)] = len(sequences)
            sequences.append(characterise.race_sequence(kind, constraint, characterise.RELAXED, slews, load))
            raced = [(value, True)]
            if load == limit and constraint.kind != "hold":
                raced.append((value - SHORT * abs(value), False))
            for moment, passes in raced:
                cases.append((constraint, load, moment, passes, len(sequences)))
                sequences.append(characterise.race_sequence(kind, constraint, moment, slews, load))
    waves = characterise.session(kind, setting, sequences, folder, "constraints at every load")
    found = []
    for constraint, load, moment, passes, at in cases:
        first = relaxed[(constraint, load)]
        reference = characterise.race_outcome(kind, sequences[first], waves[first])
        why = characterise.judge(kind, characterise.race_outcome(kind, sequences[at], waves[at]), waves[at],
                                 reference, waves[first], setting.vdd)
        found.append((constraint, load, moment, passes, why))
    return found


def wrong(passes, why):
    """Whether a race went the other way from the one it must: a stated value that fails, or a short one that
    passes."""
    return passes == bool(why)


def test_every_constraint_holds_at_every_load(tmp_path):
    print("each setup, hold and pulse width of the committed Liberty at every corner, raced at its stated value with "
          "every output at the lightest and the middle load of the tables and at max_capacitance; a setup or pulse "
          f"width must fail {SHORT:.0%} short of it at max_capacitance")
    ngspice, models, osdi = spice.tools()
    corners = spice.chosen_corners()
    extracted = characterise.netlists(list(characterise.KINDS))
    jobs = []
    for corner in corners:
        library = liberty.read(library_path(corner))
        setting = characterise.Setting(corner.name, corner.vdd, corner.temp, spice.corner_lines(corner, models),
                                       extracted, ngspice, osdi)
        jobs += [(setting, characterise.KINDS[cell], library, tmp_path / corner.name / cell)
                 for cell in characterise.KINDS]
    with concurrent.futures.ThreadPoolExecutor(len(os.sched_getaffinity(0)) or 1) as pool:
        results = list(pool.map(lambda job: bench(*job), jobs))
    failed, benched = [], set()
    for (setting, kind, _, _), found in zip(jobs, results):
        for constraint, load, moment, passes, why in found:
            benched.add((setting.corner, kind.cell))
            verdict = why or "passes"
            line = (f"  {setting.corner:5} {kind.cell:17} {constraint.timing:16} D/CK to {constraint.edge} "
                    f"storing {constraint.stake} at {load * 1e3:4.0f} fF: {moment * 1e3:6.1f} ps "
                    f"{'stated' if passes else 'short '} {verdict}")
            print(line)
            if wrong(passes, why):
                failed.append(line)
    assert benched == {(corner.name, cell) for corner in corners for cell in characterise.KINDS}
    assert not failed, (f"{len(failed)} constraints fail at a load the Liberty allows, or pass {SHORT:.0%} short "
                        "at max_capacitance:\n" + "\n".join(failed))


# The Liberty reading

def committed(corner="typ"):
    return liberty.read(library_path(spice.chosen_corners([corner])[0]))


def test_stated_reads_the_first_entry_of_each_table():
    print("mcml_latch's setup, hold and pulse width at the tables' first slews, and its 24 fF limit")
    library = committed()
    found, limit = stated(library, characterise.KINDS["mcml_latch"])
    assert len(found) == 6 and limit == pytest.approx(0.024)
    for constraint, (value, slews) in found.items():
        print(f"  {constraint.timing} {constraint.edge} {constraint.stake}: {value * 1e3:.1f} ps at {slews}")
        if constraint.kind == "pulse":
            assert slews == {"CK": characterise.PULSE_SLEW, "D": characterise.PULSE_SLEW}
        else:
            assert slews == {"CK": characterise.CONSTRAINT_SLEWS[0], "D": characterise.CONSTRAINT_SLEWS[0]}
    assert loads(library, limit) == [0.001, 0.006, 0.024]


def test_loads_stop_at_the_limit():
    print("a limit under the middle load ends the loads, and a limit past the index is tried too")
    library = committed()
    assert loads(library, 0.006) == [0.001, 0.006]
    assert loads(library, 0.004) == [0.001, 0.004]
    assert loads(library, 0.030) == [0.001, 0.006, 0.030]


def test_missing_or_garbled_liberty_fails(tmp_path):
    print("a missing Liberty, one without a setup group and one with unequal max_capacitance all fail")
    with pytest.raises(liberty.LibertyError):
        liberty.read(tmp_path / "none.lib")
    text = library_path(spice.chosen_corners(["typ"])[0]).read_text()
    cell = text.index("cell (mcml_latch)")
    cut = text[:cell] + text[cell:].replace("timing_type : setup_falling;", "timing_type : setup_rising;", 1)
    (tmp_path / "cut.lib").write_text(cut)
    with pytest.raises(liberty.LibertyError, match="0 setup_falling"):
        stated(liberty.read(tmp_path / "cut.lib"), characterise.KINDS["mcml_latch"])
    qb = text.index("pin (QB)", cell)
    unequal = text[:qb] + text[qb:].replace("max_capacitance : 0.024;", "max_capacitance : 0.012;", 1)
    (tmp_path / "unequal.lib").write_text(unequal)
    with pytest.raises(liberty.LibertyError, match="max_capacitance differ"):
        stated(liberty.read(tmp_path / "unequal.lib"), characterise.KINDS["mcml_latch"])


# The bench's races and verdicts, with no ngspice

def test_bench_races_stated_values_at_every_load_and_short_ones_at_the_limit(monkeypatch, tmp_path):
    print("a fake cell that works from its stated value on: every stated race passes at 1, 6 and 24 fF, each "
          "setup and pulse width is raced 30% short at 24 fF only, and those fail")
    kind = characterise.KINDS["mcml_latch"]
    library = committed()
    constraints, limit = stated(library, kind)

    def fake_session(kind, setting, sequences, folder, title):
        return sequences

    def gap(sequence):
        *_, first, second = sequence.edges
        return second.time - first.time

    monkeypatch.setattr(characterise, "session", fake_session)
    monkeypatch.setattr(characterise, "race_outcome", lambda kind, sequence, waves: sequence)
    monkeypatch.setattr(characterise, "judge", lambda kind, race, waves, relaxed, relaxed_waves, vdd:
                        "" if gap(race) >= constraints[race.constraint][0] - 1e-9 else "fails")
    # Each sequence carries its constraint, so the fake judge knows the stated value
    made = characterise.race_sequence

    def race_sequence(kind, constraint, value, slews, load):
        sequence = made(kind, constraint, value, slews, load)
        sequence.constraint = constraint
        return sequence

    monkeypatch.setattr(characterise, "race_sequence", race_sequence)
    setting = characterise.Setting("typ", 1.2, 25, [], {}, "ngspice", [])
    found = bench(setting, kind, library, tmp_path)
    for constraint, load, moment, passes, why in found:
        print(f"  {constraint.timing} {constraint.edge} {constraint.stake} {load * 1e3:g} fF {moment * 1e3:.1f} ps "
              f"{'stated' if passes else 'short'}: {why or 'passes'}")
    assert not any(wrong(passes, why) for _, _, _, passes, why in found)
    stated_races = {(constraint, load) for constraint, load, _, passes, _ in found if passes}
    assert stated_races == {(constraint, load) for constraint in constraints for load in (0.001, 0.006, limit)}
    short = [(constraint, load) for constraint, load, _, passes, _ in found if not passes]
    assert sorted(short, key=str) == sorted(((constraint, limit) for constraint in constraints
                                             if constraint.kind != "hold"), key=str)


def test_wrong_flags_a_stated_failure_and_a_short_pass():
    print("a stated value that fails and a short value that passes are wrong; the other two are right")
    assert wrong(True, "Q ends at 0.816 V") and wrong(False, "")
    assert not wrong(True, "") and not wrong(False, "Q is pushed out")
