"""Rate bench"""

import os
import re
import subprocess
import sys

import pytest

from axmel import cli, rate, spice

VDD = 1.2
# The CML swing at VDD: VDD - VRB, with VRB at 0.68 VDD
SWING = 0.32 * VDD
GHZ = 1.0
PERIOD = 1e-9
# Bisection resolution
STEP = (rate.HIGH - rate.LOW) / 2 ** rate.STEPS


def square(changes, high=VDD, low=VDD - SWING, other_high=None, other_low=None, steps=100):
    """Times and a pair of outputs that change sense at the given times, plus starting low. Minus takes its own
    levels where given."""
    other_high = high if other_high is None else other_high
    other_low = low if other_low is None else other_low
    times, plus, minus = [], [], []
    for index in range(rate.CYCLES * steps + 1):
        moment = index * PERIOD / steps
        up = sum(1 for change in changes if change <= moment) % 2 == 1
        times.append(moment)
        plus.append(high if up else low)
        minus.append(other_low if up else other_high)
    return times, plus, minus


def every(delay=0.25, spacing=1.0):
    """Change times delay periods after each clock edge, one every spacing periods."""
    count = round(rate.CYCLES / spacing)
    return [(delay + index * spacing) * PERIOD for index in range(count)]


def judged(times, plus, minus, levels=rate.CML_LEVELS):
    failure = rate.judge(times, plus, minus, GHZ, VDD, levels)
    print(repr(failure))
    return failure


# Judge

@pytest.mark.parametrize("delay", [0.1, 0.25, 0.45])
def test_clean_toggle_passes(delay):
    assert judged(*square(every(delay))) == ""


def test_late_full_swing_passes():
    # Each change comes 0.7 periods after its clock edge, past the half period that follows the edge
    assert judged(*square(every(0.7))) == ""


def test_runt_after_each_change_fails():
    # After each change the outputs fall back for a tenth of a period, then change again
    changes = []
    for moment in every(0.25):
        changes += [moment, moment + 0.02 * PERIOD, moment + 0.12 * PERIOD]
    assert "changes sense 24 times" in judged(*square(changes))


def test_uneven_changes_fail():
    # One change a period on the whole, but in pairs 0.2 periods apart
    changes = [(index + (0.1 if index % 2 else 0.9)) * PERIOD for index in range(rate.CYCLES)]
    assert "0.20 periods later" in judged(*square(changes))


@pytest.mark.parametrize("gap, passes", [(0.51, True), (0.49, False)])
def test_change_spacing_just_inside_and_past_its_limits(gap, passes):
    # Gaps alternate between gap and 2 - gap periods, so one lies near half a period and the next near one and a half
    changes = [(index + 0.25 + (index % 2) * (gap - 1)) * PERIOD for index in range(rate.CYCLES)]
    failure = judged(*square(changes))
    assert (failure == "") == passes
    if not passes:
        assert f"{gap:.2f} periods later" in failure


def spaced(gaps):
    """Change times one period apart up to 8.105 periods, then the given gaps in periods. Each change falls
    halfway between two samples, so the judge measures each gap exactly."""
    times = [index + 0.105 for index in range(rate.CYCLES - rate.JUDGED + 1)]
    for gap in gaps:
        times.append(times[-1] + gap)
    assert times[-1] < rate.CYCLES
    return [moment * PERIOD for moment in times]


# One gap near a limit, every other gap well inside both
@pytest.mark.parametrize("gap, others, passes", [
    (0.51, 1.2, True),
    (0.49, 1.2, False),
    (1.49, 0.9, True),
    (1.51, 0.9, False),
])
def test_one_gap_just_inside_and_past_each_limit(gap, others, passes):
    print(f"one gap of {gap} periods among gaps of {others}: {'passes' if passes else 'fails'}")
    failure = judged(*square(spaced([others] * 3 + [gap] + [others] * 3)))
    assert (failure == "") == passes
    if not passes:
        assert f"{gap:.2f} periods later" in failure

def test_one_change_missing_or_one_runt_fails():
    changes = every()
    assert "changes sense 7 times" in judged(*square(changes[:12] + changes[13:]))
    assert "changes sense 10 times" in judged(*square(sorted(changes + [12.5 * PERIOD, 12.55 * PERIOD])))


def test_judged_span_is_the_last_periods():
    start, end = rate.judged_span(GHZ)
    print(start, end)
    assert start == pytest.approx((rate.CYCLES - rate.JUDGED) * PERIOD)
    assert end == pytest.approx(rate.CYCLES * PERIOD)


@pytest.mark.parametrize("high, low, passes", [
    (VDD - 0.119, VDD - SWING, True),
    (VDD - 0.121, VDD - SWING, False),
    (VDD, VDD - 0.281, True),
    (VDD, VDD - 0.279, False),
])
def test_levels(high, low, passes):
    failure = judged(*square(every(), high=high, low=low))
    assert (failure == "") == passes
    if not passes:
        assert "no valid" in failure


@pytest.mark.parametrize("other_high, other_low, message", [
    (VDD - 0.2, VDD - 0.2, "no valid"),
    (VDD, VDD - 0.2, "no valid high level"),
    (VDD - 0.2, VDD - SWING, "no valid low level"),
])
def test_minus_that_misses_a_level_fails(other_high, other_low, message):
    # Plus toggles in full; minus is stuck between the levels, or misses its low or its high level
    failure = judged(*square(every(), other_high=other_high, other_low=other_low))
    assert message in failure


def test_plus_that_misses_a_level_fails():
    # The same cases with plus and minus exchanged
    times, plus, minus = square(every(), other_high=VDD, other_low=VDD - 0.2)
    assert "no valid low level" in judged(times, minus, plus)
    times, plus, minus = square(every(), other_high=VDD - 0.2, other_low=VDD - SWING)
    assert "no valid high level" in judged(times, minus, plus)


@pytest.mark.parametrize("high, low, passes", [
    (0.9 * VDD + 0.001, 0.0, True),
    (0.9 * VDD - 0.001, 0.0, False),
    (VDD, 0.1 * VDD - 0.001, True),
    (VDD, 0.1 * VDD + 0.001, False),
])
def test_cmos_levels(high, low, passes):
    times, q, _ = square(every(), high=high, low=low)
    failure = judged(times, q, None, levels=rate.UNITS["kit"].levels)
    assert (failure == "") == passes
    if not passes:
        assert "no valid" in failure


def test_stuck_outputs_fail():
    times = square([])[0]
    assert "changes sense 0 times" in judged(times, [VDD - 0.2] * len(times), [VDD - 0.2] * len(times))
    assert "changes sense 0 times" in judged(times, [VDD] * len(times), [VDD - SWING] * len(times))


def test_wrong_division_fails():
    # Following the clock, and dividing by four
    assert "changes sense 16 times" in judged(*square(every(spacing=0.5)))
    assert "changes sense 4 times" in judged(*square(every(spacing=2.0)))


def test_unequal_sample_counts_fail():
    times, plus, minus = square(every())
    assert "samples" in judged(times, plus, minus[:-1])


# Figures

@pytest.mark.parametrize("unit, swing, driver", [("msff", SWING, 8), ("latch", SWING, 8), ("kit", VDD, 1)])
def test_figures_of_a_known_load(unit, swing, driver):
    times = [index * PERIOD / 100 for index in range(rate.CYCLES * 100 + 1)]
    # A triangle of 16 fC at the start of each half period, into CK and back out
    clock = [(-1 if index // 50 % 2 == 0 else 1) * 0.16e-3 * max(0, 10 - abs(index % 50 - 10)) / 10
             for index in range(len(times))]
    # 1 mA before the judged periods, 0.4 mA in them
    supply = [-1e-3 if index < (rate.CYCLES - rate.JUDGED) * 100 else -0.4e-3 for index in range(len(times))]
    waves = {"time": times, rate.SUPPLY: supply, rate.CLOCK: clock}
    run = rate.figures(rate.Run(GHZ), waves, rate.UNITS[unit], VDD)
    print(unit, run)
    load = 16e-15 / swing
    assert run.supply_ma == pytest.approx(0.4, rel=1e-9)
    assert run.clock_ff == pytest.approx(load * 1e15, rel=1e-9)
    assert run.driver_ma == pytest.approx(driver * load * swing * GHZ * 1e9 * 1e3, rel=1e-9)


# Search

def fake(limit, holes=()):
    """A run that passes at and below a limit, except at the clocks in holes."""
    tried = []

    def attempt(ghz):
        tried.append(ghz)
        passed = ghz <= limit and ghz not in holes
        return rate.Run(ghz, "" if passed else "no valid level", 0.4, 48.0)

    return attempt, tried


@pytest.mark.parametrize("limit", [0.6, 3.3, 12.0, 15.5])
def test_top_lies_within_one_step_of_the_limit(limit):
    attempt, tried = fake(limit)
    top = rate.search(attempt)
    print(limit, top.ghz, sorted(tried))
    assert limit - STEP < top.ghz <= limit
    assert top.run.ghz == top.ghz and top.run.passed
    assert any(top.ghz < ghz <= top.ghz + STEP for ghz in tried if ghz > limit)
    assert top.notes == []


def test_top_at_the_search_limit_is_noted():
    attempt, tried = fake(30.0)
    top = rate.search(attempt)
    print(top.ghz, top.notes)
    assert top.ghz == rate.HIGH - STEP
    assert top.notes == [f"passes up to the search's top of {rate.HIGH:g} GHz"]


def test_failing_grid_clock_lowers_the_top():
    attempt, tried = fake(7.3, holes=(2.5,))
    top = rate.search(attempt)
    print(top.ghz, top.notes, sorted(tried))
    assert top.ghz == 2.0
    assert top.run.ghz == 2.0
    assert len(top.notes) == 1 and "fails at 2.5 GHz" in top.notes[0]
    assert max(tried) > 7.0


def test_grid_is_skipped_on_request():
    attempt, tried = fake(7.3, holes=(2.5,))
    top = rate.search(attempt, grid=False)
    print(top.ghz, sorted(tried))
    assert 7.3 - STEP < top.ghz <= 7.3
    assert 2.5 not in tried


def test_failing_low_clock_raises():
    attempt, tried = fake(0.4)
    with pytest.raises(rate.RateError, match="never divides at 0.5 GHz: no valid level"):
        rate.search(attempt)
    assert tried == [rate.LOW]


# Least over corners

@pytest.mark.parametrize("tops, expected", [
    ({"typ": 6.0, "slow": 5.5}, (5.5, "slow")),
    ({"slow": 6.0, "typ": 5.5}, (5.5, "typ")),
])
def test_least_corner(tops, expected):
    print(tops, rate.least(tops))
    assert rate.least(tops) == expected


# Reports

def result(unit, corner, ghz=None, error=""):
    run = rate.Run(ghz or 0.0, "", 0.393, 47.9, 0.153)
    return rate.Result(unit, corner, rate.Top(ghz, run, [], 17) if ghz else None, error)


def test_figures_for_signoff(capsys):
    status = rate.print_figures([result("msff", "typ", 6.25), result("latch", "typ", 6.0)])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    names = [line.split(" = ")[0] for line in printed.splitlines()]
    assert names == ["msff_toggle_ghz", "msff_ma", "msff_ck_ff", "msff_driver_ma",
                     "latch_ghz", "latch_ma", "latch_ck_ff", "latch_driver_ma"]
    assert "msff_toggle_ghz = 6.2500" in printed


def test_failed_unit_fails_both_reports(capsys):
    failed = result("split", "typ", error="never divides at 0.5 GHz: no valid level")
    assert rate.print_figures([result("msff", "typ", 6.25), failed]) == 1
    assert rate.print_table([result("split", "fast", 6.5), failed, result("split", "slow", 5.5)]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "split_ghz" not in printed
    assert "split: no least top clock, as a corner failed" in printed


def test_table_names_the_least_corner(capsys):
    assert rate.print_table([result("msff", "typ", 6.25), result("msff", "slow", 5.5)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "msff: least top clock 5.500 GHz, at slow" in printed


def test_command_needs_schematic_or_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cli.main(["rate"]) == 2
    error = capsys.readouterr().err
    print(error)
    assert "runs on the schematics with --schematic" in error


def test_benches_import_no_layout_package():
    for words in (["rate"], ["margins", "--corner", "nocorner"]):
        code = (f"import sys; from axmel import cli\nstatus = cli.main({words!r})\n"
                "heavy = [name for name in ('gdsfactory', 'klayout', 'pya', 'kfactory') if name in sys.modules]\n"
                "print('heavy', heavy, 'status', status); sys.exit(1 if heavy or status != 2 else 0)")
        completed = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=60,
                                   env={key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"})
        print(words, completed.stdout.strip().splitlines()[-1])
        assert completed.returncode == 0


# Deck

# Every cell of the units and cml_bias, each with its ports in an order of its own
PORT_HEADERS = (".subckt mcml_latch VDD VSS D DB\n+ CK CKB Q QB VBN\n.ends\n"
                ".subckt mcml_latch_split D DB CK CKB Q QB VBN VDD VSS\n.ends\n"
                ".subckt mcml_latch_fbclk D DB CK CKB Q QB VBN VDD VSS\n.ends\n"
                ".subckt mcml_msff D DB CK CKB Q QB M MB VBN VDD VSS\n.ends\n"
                ".subckt sg13g2_dfrbpq_1 CLK D RESET_B Q VDD VSS\n.ends\n"
                ".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n"
                ".subckt cml_bias VDD VSS IREF\n+ VRB VBN\n.ends\n")


def header_setting(folder, text=PORT_HEADERS):
    netlist = folder / "cells.spice"
    netlist.write_text(text)
    return rate.Setting("typ", VDD, [], {name: [netlist] for name in rate.UNITS}, folder, "ngspice", [])


def test_bias_is_cml_bias_and_ports_go_by_name(tmp_path):
    text = rate.deck(rate.UNITS["latch"], header_setting(tmp_path), GHZ)
    print(text)
    lines = text.splitlines()
    assert {"VBIAS vbias 0 {vdd}", "IIREF vbias iref 2u", "XBIAS vbias vss iref vrb vbn cml_bias",
            "X1 vdd vss qb2 q2 ckb ck q1 qb1 vbn mcml_latch"} <= set(lines)

    # Swing the clock from VRB, 0.68 x 1.2 V, to VDD, and start the low outputs there too
    assert f"VCK ck 0 PULSE({{vdd-0.384}} {{vdd}} 0 {1.25e-10:.6e} {1.25e-10:.6e} {3.75e-10:.6e} {1e-9:.6e})" in lines
    assert {".ic v(q2)=1.2000", ".ic v(qb2)=0.8160"} <= set(lines)


def test_each_cml_unit_places_one_cml_bias_and_no_mirror(tmp_path):
    setting = header_setting(tmp_path)
    for unit in rate.UNITS.values():
        names = [line.split()[0].upper() for line in rate.deck(unit, setting, GHZ).splitlines() if line.strip()]
        print(f"{unit.name}: {names.count('XBIAS')} XBIAS, {names.count('XMREF')} XMREF")
        assert names.count("XBIAS") == (0 if unit.cmos else 1), unit.name
        assert "XMREF" not in names and "IREF" not in names, unit.name


def test_missing_bias_netlist_fails(tmp_path):
    print("signoff netlists without cml_bias stop the CML units before any run, and leave the kit unit alone")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(PORT_HEADERS.split(".subckt cml_bias")[0])
    environment = {"SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    setting = rate.signoff_setting(environment, ("ngspice", None, []))
    says = "take VBN from cml_bias, whose netlist is missing .*must list cml_bias.*no .subckt cml_bias in"
    for unit in rate.UNITS.values():
        if unit.cmos:
            rate.deck(unit, setting, GHZ)
            continue
        with pytest.raises(rate.RateError, match=says) as caught:
            rate.deck(unit, setting, GHZ)
    print(caught.value)
    with pytest.raises(rate.RateError, match=says):
        rate.run_all(1, [setting])
    assert not (tmp_path / "run").exists()


def test_missing_bias_schematic_fails(tmp_path, monkeypatch):
    print("with --schematic, a cells folder without cml_bias.cdl fails on it")
    for cell in ("mcml_latch", "mcml_latch_split", "mcml_latch_fbclk", "mcml_msff"):
        (tmp_path / f"{cell}.cdl").write_text((rate.CELLS / f"{cell}.cdl").read_text())
    monkeypatch.setattr(rate, "kit_netlists", lambda: ())
    setting = rate.schematic_setting(spice.read_corners()["typ"], ("ngspice", "/models", []), tmp_path)
    assert setting.netlists["latch"][-1] == (tmp_path / "cml_bias.cdl").resolve()
    with pytest.raises(rate.RateError, match=r"take VBN from cml_bias, whose netlist is missing .*cml_bias\.cdl: "
                       "No such file") as caught:
        rate.deck(rate.UNITS["latch"], setting, GHZ)
    print(caught.value)


def test_missing_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mcml_latch D DB CK CKB Q QB VDD VSS\n.ends\n")
    setting = rate.Setting("typ", VDD, [], {"latch": [netlist, rate.CELLS / "cml_bias.cdl"]}, tmp_path, "ngspice", [])
    with pytest.raises(spice.SpiceError, match="mcml_latch has ports D DB CK CKB Q QB VDD VSS"):
        rate.deck(rate.UNITS["latch"], setting, GHZ)


def test_kit_cells_missing_from_the_extraction_fail(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mcml_latch D DB CK CKB Q QB VBN VDD VSS\n.ends\n")
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "1.2",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(netlist)}
    setting = rate.signoff_setting(environment, ("ngspice", None, []))
    assert setting.netlists["kit"] == [netlist.resolve()]
    with pytest.raises(spice.SpiceError, match="no .subckt sg13g2_dfrbpq_1") as caught:
        rate.deck(rate.UNITS["kit"], setting, GHZ)
    print(caught.value)


def test_kit_extraction_that_fails_stops_the_bench(monkeypatch):
    monkeypatch.setenv("PATH", "")
    rate.kit_netlists.cache_clear()
    try:
        with pytest.raises(spice.SpiceError, match="signoff is not on the PATH") as caught:
            rate.kit_netlists()
    finally:
        rate.kit_netlists.cache_clear()
    print(caught.value)


# Second simulation

def check_deck(corner, models, ghz):
    """A plain transient of the latch divider on cml_bias, with a level sample of q2 and qb2 at the end of each
    judged period."""
    length = 1e-9 / ghz
    ramp = length / 8
    low = 0.68 * corner.vdd
    lines = [f"latch divider check at {ghz:.4f} GHz",
             f'.lib "{models}/cornerMOSlv.lib" {corner.mos}',
             f'.lib "{models}/cornerRES.lib" {corner.res}',
             f'.lib "{models}/cornerCAP.lib" {corner.cap}',
             f'.include "{rate.CELLS / "mcml_latch.cdl"}"',
             f'.include "{rate.CELLS / "cml_bias.cdl"}"',
             f".temp {corner.temp:g}",
             f"VDD vdd 0 {corner.vdd}",
             "VSS vss 0 0",
             f"VREF ref 0 {corner.vdd}",
             "IREF ref iref 2u",
             "XBIAS iref vbn vrb ref vss cml_bias",
             f"VCLK ck 0 PULSE({low} {corner.vdd} 0 {ramp} {ramp} {length / 2 - ramp} {length})",
             f"VCLKB ckb 0 PULSE({corner.vdd} {low} 0 {ramp} {ramp} {length / 2 - ramp} {length})",
             "XA qb2 q2 ckb ck q1 qb1 vbn vdd vss mcml_latch",
             "XB q1 qb1 ck ckb q2 qb2 vbn vdd vss mcml_latch"]
    lines += [f"C{net} {net} 0 3f" for net in ("q1", "qb1", "q2", "qb2")]
    lines += [f".ic v(q2)={corner.vdd} v(qb2)={low} v(q1)={low} v(qb1)={corner.vdd}",
              f".tran {length / 200} {16 * length} 0 {length / 200}"]
    for cycle in range(8, 16):
        moment = (cycle + 1) * length - length / 100
        lines += [f".meas tran q_{cycle} find v(q2) at={moment}", f".meas tran qb_{cycle} find v(qb2) at={moment}"]

    # Charge into CK at the rising edge that opens the second judged period, and the cells' mean current
    lines += [f".meas tran charge integ i(vclk) from={8 * length} to={8.5 * length}",
              f".meas tran supply avg i(vdd) from={8 * length} to={16 * length}"]
    return "\n".join(lines + [".end", ""])


def plain_run(folder, corner, models, osdi, ghz):
    """The measures of the plain transient, by name."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    (folder / "check.sp").write_text(check_deck(corner, models, ghz))
    completed = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                               timeout=300, check=False)
    assert completed.returncode == 0, completed.stdout[-2000:]
    found = dict(re.findall(r"^(q_\d+|qb_\d+|charge|supply)\s*=\s*(\S+)", completed.stdout, re.MULTILINE))
    assert len(found) == 18, completed.stdout[-2000:]
    return found


def divides(folder, corner, models, osdi, ghz):
    """True when every sample has one output at the high level, the other at the low level, and the sense
    alternates."""
    found = plain_run(folder, corner, models, osdi, ghz)
    senses = []
    for cycle in range(8, 16):
        q, qb = float(found[f"q_{cycle}"]), float(found[f"qb_{cycle}"])
        high, low = max(q, qb), min(q, qb)
        print(f"  {ghz:.3f} GHz cycle {cycle}: q2 {q:.3f} V, qb2 {qb:.3f} V")
        if high < corner.vdd - 0.12 or low > corner.vdd - 0.28:
            return False
        senses.append(q > qb)
    return all(first != second for first, second in zip(senses, senses[1:]))


def test_latch_divider_top_agrees_with_a_plain_transient(tmp_path):
    ngspice, models, osdi = spice.tools()
    corner = spice.read_corners()["typ"]
    setting = rate.schematic_setting(corner, (ngspice, models, osdi))
    unit = rate.UNITS["latch"]

    def attempt(ghz):
        run = rate.simulate(unit, setting, ghz, tmp_path / rate.clock_name(ghz))
        print(f"  {ghz:.3f} GHz {'pass' if run.passed else run.failure}")
        return run

    top = rate.search(attempt, grid=False)
    print(f"top {top.ghz:.3f} GHz, {top.run.supply_ma:.3f} mA, {top.run.clock_ff:.1f} fF")
    assert 0.3 < top.run.supply_ma < 0.5
    assert divides(tmp_path / "slower", corner, models, osdi, 0.9 * top.ghz)
    assert not divides(tmp_path / "faster", corner, models, osdi, 1.1 * top.ghz)


def test_latch_divider_figures_agree_with_a_plain_transient(tmp_path):
    ngspice, models, osdi = spice.tools()
    corner = spice.read_corners()["typ"]
    setting = rate.schematic_setting(corner, (ngspice, models, osdi))
    run = rate.simulate(rate.UNITS["latch"], setting, 2.0, tmp_path / "bench")
    found = plain_run(tmp_path / "plain", corner, models, osdi, 2.0)
    clock_ff = abs(float(found["charge"])) / (0.32 * corner.vdd) * 1e15
    supply_ma = -float(found["supply"]) * 1e3
    print(f"bench {run.clock_ff:.2f} fF {run.supply_ma:.4f} mA, plain transient {clock_ff:.2f} fF {supply_ma:.4f} mA")

    # One edge against the mean of sixteen, so a few percent apart; a factor of two in either lands far outside
    assert run.passed
    assert run.clock_ff == pytest.approx(clock_ff, rel=0.05)
    assert run.supply_ma == pytest.approx(supply_ma, rel=0.02)


def test_fbclk_divider_starts_at_fast_without_a_singular_matrix(tmp_path):
    # This run's operating point reported a singular matrix in cml_bias on its first plain iteration
    tools = spice.tools()
    setting = rate.schematic_setting(spice.read_corners()["fast"], tools)
    run = rate.simulate(rate.UNITS["fbclk"], setting, rate.LOW, tmp_path)
    print(run.failure or "pass", (tmp_path / spice.LOG).read_text().splitlines()[:2])
    assert run.passed


def test_kit_divides_at_one_gigahertz(tmp_path):
    tools = spice.tools()
    setting = rate.schematic_setting(spice.read_corners()["typ"], tools)
    text = rate.deck(rate.UNITS["kit"], setting, GHZ)
    for path in rate.kit_netlists():
        print("kit netlist", path)
        assert path.parent == spice.EXTRACTED.resolve()
        assert text.count(str(path)) == 1
    run = rate.simulate(rate.UNITS["kit"], setting, GHZ, tmp_path)
    print(f"{run.failure or 'pass'}: {run.supply_ma:.4f} mA, {run.clock_ff:.3f} fF, driver {run.driver_ma:.4f} mA")
    assert run.passed
    assert 0.0 < run.supply_ma < 1.0
    assert 0.5 < run.clock_ff < 20.0
