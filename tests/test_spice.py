"""ngspice layer"""

import math
import re
import subprocess

import pytest

from axmel import InputError, bias, cdl, characterise, margins, rate, spice

WAVE_NAMES = ["v(q2)", "v(qb2)", "i(vvdd)", "i(vck)"]


@pytest.fixture
def canned(cases):
    return (cases / "margins_latch_typ.txt").read_text()


def fake_ngspice(folder, script):
    """A stand-in for ngspice that runs a shell script in the run folder."""
    path = folder / "ngspice"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(path)


# Corners

def test_corners_come_from_the_specification():
    found = spice.read_corners()
    print(found)
    assert found == {"typ": spice.Corner("typ", "mos_tt", "res_typ", "cap_typ", 1.2, 25),
                     "slow": spice.Corner("slow", "mos_ss", "res_wcs", "cap_wcs", 1.08, 125),
                     "fast": spice.Corner("fast", "mos_ff", "res_bcs", "cap_bcs", 1.32, -40)}


@pytest.mark.parametrize("text, says", [
    ('[[corner]]\nname = "odd"\nprocess = "xx"\nvdd = 1.2\ntemp = 25\n', "process xx"),
    ('[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nres = "high"\n', "res high"),
    ('[[corner]]\nname = "odd"\nprocess = "tt"\ntemp = 25\n', "lacks or garbles 'vdd'"),
    ('[[corner]]\nname = "odd"\nprocess = "tt"\nvdd = "low"\ntemp = 25\n', "lacks or garbles"),
    ('kind = "cells"\n', "no corner"),
    ('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
     '[[corner]]\nname = "typ"\nprocess = "ss"\nvdd = 1.08\ntemp = 125\n', "corner typ given twice"),
    ('[[corner]\nname = ', "Expected"),
])
def test_bad_corners_fail(tmp_path, text, says):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(spice.SpiceError, match=says) as caught:
        spice.read_corners(path)
    print(caught.value)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spice.SpiceError, match="No such file") as caught:
        spice.read_corners(tmp_path / "none.toml")
    print(caught.value)


def test_chosen_corners_keep_order_and_refuse_an_unknown_name():
    print("named corners in the order given, once each; none named gives every corner")
    assert [corner.name for corner in spice.chosen_corners(["fast", "typ", "fast"])] == ["fast", "typ"]
    assert [corner.name for corner in spice.chosen_corners()] == ["typ", "slow", "fast"]
    with pytest.raises(spice.SpiceError, match="unknown corner nocorner; the corners are typ, slow, fast"):
        spice.chosen_corners(["typ", "nocorner"])


def test_corner_lines_name_the_kit_sections():
    lines = spice.corner_lines(spice.read_corners()["fast"], "/models")
    print("\n".join(lines))
    assert lines == ['.lib "/models/cornerMOSlv.lib" mos_ff', '.lib "/models/cornerRES.lib" res_bcs',
                     '.lib "/models/cornerCAP.lib" cap_bcs', ".temp -40", ".param vdd=1.32"]


def test_missing_kit_or_ngspice_fails(monkeypatch, tmp_path):
    print("no PDK_ROOT, then no ngspice on the PATH")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(InputError, match="PDK_ROOT is not set"):
        spice.tools()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice is not on the PATH"):
        spice.tools()


# Deck templates

def test_fill_puts_a_list_one_value_a_line(cases):
    text = spice.fill("spice_fill", cases, title="plain", count=2, lines=["R1 a b 1k", "R2 b 0 1k"])
    print(text)
    assert text == "plain for the template tests\n* 2 lines below, one for each value\nR1 a b 1k\nR2 b 0 1k\n.end\n"


@pytest.mark.parametrize("name, fields, says", [
    ("spice_fill", {"title": "plain", "count": 2}, r"no value for \$lines"),
    ("spice_fill", {"title": "plain", "count": 2, "lines": [], "corner": "typ"}, r"names no \$corner"),
    ("spice_none", {"title": "plain"}, "No such file"),
    ("spice_fill_stray", {"title": "plain"}, r"a \$ that names no field"),
], ids=["missing", "unknown", "no-template", "stray"])
def test_fill_refuses_a_field_left_over_or_missing(cases, name, fields, says):
    with pytest.raises(spice.SpiceError, match=says) as caught:
        spice.fill(name, cases, **fields)
    print(caught.value)


BIAS = cdl.CELLS / "cml_bias.cdl"


def bench_decks(cases):
    """{template: a deck its module fills}, for every template in benches/, each bench in its default mode."""
    typ = spice.read_corners()["typ"]
    header, netlist = spice.corner_lines(typ, "/models"), cases / "spice_cells.spice"
    setting = rate.Setting("typ", 1.2, header, {name: [netlist, BIAS] for name in rate.UNITS}, cases, "ngspice", [])
    latch = characterise.KINDS["mcml_latch"]
    plan = characterise.sweep_plans(latch)["data"]
    sequences = [characterise.sweep_sequence(latch, plan, slew, 0.001) for slew in (0.01, 0.16)]
    characterising = characterise.Setting("typ", 1.2, 25, header, {"mcml_latch": netlist, "cml_bias": BIAS},
                                          "ngspice", [])
    return {"margins": margins.deck(margins.plan("margins_latch", typ, cases), "/models"),
            "margins_load": margins.load_deck(typ, "/models", margins.load_resistor(), 0.4),
            "rate": rate.deck(rate.UNITS["latch"], setting, 2.0),
            "rate_cmos": rate.deck(rate.UNITS["kit"], setting, 2.0),
            "characterise": characterise.deck(latch, characterising, sequences, "delay sweep")}


def test_every_bench_template_fills_from_its_module(cases):
    # Claim the bias benches' templates for axmel/bias.py, which fills them with its own settings
    decks = bench_decks(cases)
    templates = sorted(path.stem for path in spice.BENCHES.glob("*.sp"))
    print("templates:", " ".join(templates))
    assert sorted([*decks, *bias.BENCHES]) == templates
    for name, text in decks.items():
        title = text.splitlines()[0]
        print(f"{name}: {title}")
        assert "$" not in text, name
        assert title.strip() and not title.startswith(("*", ".")), name


def test_default_decks_place_one_cml_bias_and_no_mirror(cases):
    decks = bench_decks(cases)
    for name, text in decks.items():
        names = [line.split()[0].upper() for line in text.splitlines() if line.strip()]
        print(f"{name}: {names.count('XBIAS')} XBIAS, {names.count('XMREF')} XMREF")
        assert names.count("XBIAS") == (1 if name in ("margins", "rate", "characterise") else 0), name
        assert "XMREF" not in names, name

        # Start each operating point with gmin stepping, to avoid a singular first iteration
        if "XBIAS" in names:
            assert re.search(r"^\.option\b.*\bnoopiter\b", text, re.MULTILINE | re.IGNORECASE), name


# Bias fixture

def test_swing_is_vdd_less_vrb():
    print("VRB at 0.68 VDD, so the swing is 0.32 VDD at each corner")
    for corner, swing in (("typ", 0.384), ("slow", 0.3456), ("fast", 0.4224)):
        assert spice.swing(spice.read_corners()[corner].vdd) == pytest.approx(swing, rel=1e-12)


def test_bias_lines_place_cml_bias_by_its_ports():
    ports = spice.subcircuit_ports([BIAS], "cml_bias")
    lines = spice.bias_lines(ports)
    print(ports, lines)
    assert ports == ["IREF", "VBN", "VRB", "VDD", "VSS"]
    assert lines == ["VBIAS vbias 0 {vdd}", "IIREF vbias iref 2u", "XBIAS iref vbn vrb vbias vss cml_bias"]
    assert spice.bias_lines(["VSS", "VDD", "VRB", "VBN", "IREF"])[2] == "XBIAS vss vbias vrb vbn iref cml_bias"
    with pytest.raises(spice.SpiceError, match="cml_bias has ports IREF VBN VDD VSS, expected"):
        spice.bias_lines(["IREF", "VBN", "VDD", "VSS"])

def test_mirror_copies_the_conventional_tail(tmp_path):
    tail = cdl.read(cdl.CELLS / "mcml_latch.cdl", "mcml_latch").device("XMTAIL")
    line = spice.mirror(spice.reference_tail(), 2)
    print(line)
    assert line == (f"XMREF vbn vbn vss vss sg13_lv_nmos w={tail.size('w'):g}u l={tail.size('l'):g}u "
                    f"ng={tail.count('ng')} m={2 * tail.count('m')}")
    assert spice.bias_mirror(2) == line
    with pytest.raises(cdl.CdlError):
        spice.reference_tail(tmp_path / "mcml_latch.cdl")
    text = (cdl.CELLS / "mcml_latch.cdl").read_text()
    (tmp_path / "mcml_latch.cdl").write_text(text.replace("XMTAIL nt VBN VSS VSS sg13_lv_nmos",
                                                         "XMTAIL nt VBN VSS VSS sg13_lv_pmos"))
    with pytest.raises(spice.SpiceError, match="XMTAIL of mcml_latch is sg13_lv_pmos"):
        spice.reference_tail(tmp_path / "mcml_latch.cdl")


# Runner

@pytest.mark.parametrize("script, says", [
    ("exec sleep 5", "ran past the 0.5 s crash guard"),
    ("echo Circuit: stopped; echo 1 > out.txt; exit 1", "ngspice exited with 1"),
    ("echo Error: unknown subckt; echo 1 > out.txt", "Error: unknown subckt"),
    ("echo 1 > out.txt", "empty log"),
    ("echo Circuit: done", r"out\.txt: ngspice wrote no output"),
], ids=["time-out", "exit", "error", "empty-log", "no-output"])
def test_stopped_or_failed_ngspice_fails(tmp_path, script, says):
    ngspice = fake_ngspice(tmp_path, script)
    with pytest.raises(spice.SpiceError, match=says) as caught:
        spice.run(tmp_path / "run", "title\n.end\n", ngspice, [], "deck.sp", "out.txt", 0.5)
    print(caught.value)


def test_output_of_an_earlier_run_is_not_taken(tmp_path):
    print("an output left from an earlier run is cleared before ngspice starts")
    ngspice = fake_ngspice(tmp_path, "echo Circuit: done")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "out.txt").write_text("1\n")
    with pytest.raises(spice.SpiceError, match="ngspice wrote no output"):
        spice.run(tmp_path / "run", "title\n.end\n", ngspice, [], "deck.sp", "out.txt", 5)


def test_run_leaves_the_deck_and_the_osdi_loads(tmp_path):
    ngspice = fake_ngspice(tmp_path, 'echo Circuit: done; echo "$OMP_NUM_THREADS $1 $2" > out.txt')
    folder = tmp_path / "run"
    output = spice.run(folder, "title\n.end\n", ngspice, ["/kit/a.osdi", "/kit/b.osdi"], "deck.sp", "out.txt", 5)
    print(output.read_text(), (folder / ".spiceinit").read_text())
    assert output == folder / "out.txt"
    assert output.read_text() == "1 -b deck.sp\n"
    assert (folder / "deck.sp").read_text() == "title\n.end\n"
    assert (folder / ".spiceinit").read_text() == "osdi '/kit/a.osdi'\nosdi '/kit/b.osdi'\n"


def test_written_deck_runs_again_by_hand(tmp_path):
    ngspice, models, osdi = spice.tools()
    corner = spice.read_corners()["typ"]
    text = margins.load_deck(corner, models, margins.load_resistor(), 0.4)
    output = spice.run(tmp_path, text, ngspice, osdi, margins.LOAD_DECK, margins.OUTPUT, margins.TIMEOUT)
    first = output.read_text()
    output.unlink()
    again = subprocess.run([ngspice, "-b", margins.LOAD_DECK], cwd=tmp_path, capture_output=True, text=True,
                           timeout=120, check=False)
    print(first, again.returncode)
    assert again.returncode == 0, again.stdout[-2000:]
    assert output.read_text() == first


# Log check

def test_clean_log_passes(cases):
    print("the log of a clean margins run")
    spice.check_log((cases / "margins_latch_log.txt").read_text())


@pytest.mark.parametrize("lines", [None, 10])
def test_error_line_fails(cases, lines):
    # ngspice prints its first error after a carriage return on a progress line, so the log is also cut there
    text = "\n".join((cases / "margins_error_log.txt").read_bytes().decode().split("\n")[:lines])
    print(repr(text.split("\n")[-1]))
    with pytest.raises(spice.SpiceError, match="Error: no such device or model name n.xck1d1.xmclk1"):
        spice.check_log(text)


def test_error_line_of_a_rate_run_fails(cases):
    with pytest.raises(spice.SpiceError, match="Error: unknown subckt") as caught:
        spice.check_log((cases / "rate_error_log.txt").read_text())
    print(caught.value)


@pytest.mark.parametrize("line, failed", [
    ("Error: no such vector", True),
    ("doAnalyses: TRAN:  Timestep too small; fatal", True),
    ("run aborted", True),
    ("Warning: singular matrix:  check node x1.nt", True),
    ("Transient solution failed: No Convergence", True),
    ("Warning: vector v(x) is not available", False),
    ("no errors", False),
    ("stderror of the fit", False),
], ids=["error", "fatal", "aborted", "singular", "convergence", "warning", "errors", "stderror"])
def test_failure_pattern_takes_whole_words(line, failed):
    print(repr(line), failed)
    assert bool(spice.FAILED.search(f"Circuit: test\n{line}\n")) == failed


@pytest.mark.parametrize("text", ["", " \n\n"])
def test_empty_log_fails(text):
    print(repr(text))
    with pytest.raises(spice.SpiceError, match="empty log"):
        spice.check_log(text)


# Print lines

def test_missing_reading_fails(canned):
    print("one reading left out of the canned run, then two names it never prints")
    names = list(spice.parse(canned, []))
    text = "\n".join(line for line in canned.splitlines() if not line.startswith("@n.xck0d0.xmclk0.nsg13_lv_nmos[vth]"))
    with pytest.raises(spice.SpiceError, match=r"no reading of @n\.xck0d0\.xmclk0\.nsg13_lv_nmos\[vth\]$"):
        spice.parse(text, names)
    with pytest.raises(spice.SpiceError, match=r"no reading of v\(x\) and 1 more"):
        spice.parse(canned, ["v(x)", "v(y)"])


def test_garbled_line_fails(cases):
    with pytest.raises(spice.SpiceError, match=r"margins_garbled\.txt:21: unparsed line") as caught:
        spice.parse((cases / "margins_garbled.txt").read_text(), [], cases / "margins_garbled.txt")
    print(caught.value)


@pytest.mark.parametrize("line", ["v(xck1d1.nt)[last] = 4.604302e-0l", "v(xck1d1.nt)[last] 4.6e-01",
                                  "v(xck1d1 nt) = 4.6e-01", "v(xck1d1.nt)[last] = "],
                         ids=["letter", "no-equals", "space", "no-value"])
def test_garbled_value_fails(canned, line):
    with pytest.raises(spice.SpiceError, match=rf":{len(canned.splitlines()) + 1}: unparsed line") as caught:
        spice.parse(canned + line + "\n", [])
    print(caught.value)


def test_reading_given_twice_fails(canned):
    first = canned.splitlines()[0]
    print(f"{first} again at the end")
    with pytest.raises(spice.SpiceError, match=rf":{len(canned.splitlines()) + 1}: {re.escape(first.split()[0])} "
                       "read twice"):
        spice.parse(canned + first + "\n", [])


def test_empty_output_fails(cases):
    print("an empty print file")
    with pytest.raises(spice.SpiceError, match="no readings"):
        spice.parse((cases / "margins_empty.txt").read_text(), [])


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_reading_that_is_no_number_fails(canned, word):
    text = re.sub(r"^(@n\.xck1d1\.xmtail\.nsg13_lv_nmos\[vdss\] = )\S+$", rf"\g<1>{word}", canned, flags=re.M)
    with pytest.raises(spice.SpiceError, match=rf"vdss\] is {word}$") as caught:
        spice.parse(text, [])
    print(caught.value)


# Wave tables

def test_output_reads(cases):
    waves = spice.read_waves(cases / "rate_waves.txt", WAVE_NAMES)
    print({name: values[0] for name, values in waves.items()})
    assert len(waves["time"]) == 4
    assert waves["v(qb2)"][1] == pytest.approx(1.16603073)


@pytest.mark.parametrize("name, says", [
    ("rate_missing.txt", "No such file"),
    ("rate_waves_garbled.txt", r"rate_waves_garbled\.txt:3: unparsed line"),
    ("rate_waves_truncated.txt", r"rate_waves_truncated\.txt:5: unparsed line"),
    ("rate_empty.txt", "empty"),
])
def test_bad_output_fails(cases, name, says):
    with pytest.raises(spice.SpiceError, match=says) as caught:
        spice.read_waves(cases / name, WAVE_NAMES)
    print(caught.value)


def edited(cases, folder, change):
    """rate_waves.txt with one change, written to a scratch file."""
    path = folder / "waves.txt"
    path.write_text(change((cases / "rate_waves.txt").read_text()))
    return path


@pytest.mark.parametrize("change, says", [
    (lambda text: text.rstrip()[:-6], r"waves\.txt:5: cut off"),
    (lambda text: text.replace("1.16603073e+00", "nan", 1), r"waves\.txt:3: unparsed line"),
    (lambda text: text.replace("-9.20139644e-05", "", 1), r"waves\.txt:3: unparsed line"),
    (lambda text: text.replace("v(qb2)", "v(q1)", 1), r"waves\.txt:1: vectors time v\(q2\) v\(q1\)"),
    (lambda text: "".join(text.splitlines(keepends=True)[:2]), "no waveform"),
    (lambda text: "\n" + text, "empty"),
], ids=["cut", "nan", "short-row", "vectors", "one-row", "blank-header"])
def test_garbled_or_cut_table_fails(cases, tmp_path, change, says):
    with pytest.raises(spice.SpiceError, match=says) as caught:
        spice.read_waves(edited(cases, tmp_path, change), WAVE_NAMES)
    print(caught.value)


# Measurements

def test_at_time_within_a_femtosecond_of_either_end():
    times, values = [0.0, 1e-9, 2e-9], [0.0, 1.0, 0.0]
    assert spice.at_time(times, values, 0.5e-9) == pytest.approx(0.5)
    assert spice.at_time(times, values, 1.5e-9) == pytest.approx(0.5)
    print("0.9 fs outside either end reads the end, 1.1 fs outside fails")
    assert spice.at_time(times, values, 2e-9 + 0.9e-15) == pytest.approx(0.0, abs=1e-12)
    assert spice.at_time(times, values, -0.9e-15) == pytest.approx(0.0, abs=1e-12)
    for moment in (-1.1e-15, 2e-9 + 1.1e-15, -1e-12, 2e-9 + 1e-12):
        with pytest.raises(spice.MeasureError, match="outside the waveform"):
            spice.at_time(times, values, moment)
    with pytest.raises(spice.MeasureError, match="outside the waveform"):
        spice.at_time([0.0], [1.0], 0.0)


def test_crossings_keep_to_their_range():
    # Crossings at 0.5 rising, 1.5 falling and 2.5 rising
    times, values = [0.0, 1.0, 2.0, 3.0], [-1.0, 1.0, -1.0, 1.0]
    assert spice.crossings(times, values, 0, 3) == [(0.5, True), (1.5, False), (2.5, True)]
    print("a crossing at the start is in the range, one at the end is not")
    assert spice.crossings(times, values, 0.5, 2.5) == [(0.5, True), (1.5, False)]
    assert spice.crossings(times, values, 0.5 + 1e-9, 2.5 + 1e-9) == [(1.5, False), (2.5, True)]
    assert spice.crossings(times, [1.0] * 4, 0, 3) == []


def test_last_crossing_level_just_inside_and_outside():
    print("a level just under the waveform's top is crossed; one just over it is not")
    times = [index * 5e-12 for index in range(201)]
    values = [0.8 + 0.4 * min(max((moment - 0.2e-9) / 0.2e-9, 0.0), 1.0) for moment in times]
    assert 0.39e-9 < spice.last_crossing(times, values, 1.2 - 1e-4, True, 0, 1e-9) <= 0.4e-9
    with pytest.raises(spice.MeasureError, match="no rising crossing"):
        spice.last_crossing(times, values, 1.2 + 1e-4, True, 0, 1e-9)
    with pytest.raises(spice.MeasureError, match="no falling crossing"):
        spice.last_crossing(times, values, 1.0, False, 0, 1e-9)


def test_last_crossing_takes_the_last_in_its_range():
    # Rising crossings of 0.5 at 0.5 and 2.5, falling ones at 1.5 and 3.5
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 0.0]
    assert spice.last_crossing(times, values, 0.5, True, 0, 4) == pytest.approx(2.5)
    assert spice.last_crossing(times, values, 0.5, False, 0, 4) == pytest.approx(3.5)
    print("the range ends exactly at a crossing, then just before it")
    assert spice.last_crossing(times, values, 0.5, True, 0, 2.5) == pytest.approx(2.5)
    assert spice.last_crossing(times, values, 0.5, True, 0, 2.5 - 1e-9) == pytest.approx(0.5)
    assert spice.last_crossing(times, values, 0.5, False, 0, 3.5 - 1e-9) == pytest.approx(1.5)
    print("the range starts exactly at a crossing, then just after it")
    assert spice.last_crossing(times, values, 0.5, True, 2.5, 4) == pytest.approx(2.5)
    with pytest.raises(spice.MeasureError, match="no rising crossing of 0.5000 V"):
        spice.last_crossing(times, values, 0.5, True, 2.5 + 1e-9, 4)


def test_integral_interpolates_both_ends():
    print("a ramp to 2 and a flat top, over the whole and between samples")
    times, values = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert spice.integral(times, values, 0, 2) == pytest.approx(3.0)
    assert spice.integral(times, values, 0.5, 1.5) == pytest.approx(1.75)
    assert spice.integral(times, values, 1.25, 1.75) == pytest.approx(1.0)


def test_greatest_in_both_orders():
    print("the greatest of unequal values, in both orders; none, or one that is no number, fails")
    assert spice.greatest([3e-15, 7e-15]) == 7e-15
    assert spice.greatest([7e-15, 3e-15]) == 7e-15
    assert spice.greatest([-2.0, -1.0]) == -1.0
    assert spice.greatest([-1.0, -2.0]) == -1.0
    assert spice.greatest(value for value in (1, 3, 2)) == 3
    with pytest.raises(spice.MeasureError, match="nothing"):
        spice.greatest([])
    for bad in ([1.0, math.nan], [math.inf, 1.0], [1.0, "2"]):
        with pytest.raises(spice.MeasureError, match="not a number"):
            spice.greatest(bad)


# Extracted netlists

def test_ports_follow_the_netlist_and_go_by_name(cases):
    print("ports of a continued .SUBCKT line in capitals, matched to nets by name")
    ports = spice.subcircuit_ports([cases / "spice_cells.spice"], "MCML_LATCH")
    print(ports)
    assert ports == ["VDD", "VSS", "D", "DB", "CK", "CKB", "Q", "QB", "VBN"]
    nets = {port: port.lower() for port in ports}
    assert spice.instance("x1", "mcml_latch", ports, nets) == "x1 vdd vss d db ck ckb q qb vbn mcml_latch"
    with pytest.raises(spice.SpiceError, match="mcml_latch has ports VDD VSS D DB CK CKB Q QB VBN, expected"):
        spice.instance("x1", "mcml_latch", ports, {**nets, "M": "m"})
    with pytest.raises(spice.SpiceError, match="no .subckt mcml_msff in"):
        spice.subcircuit_ports([cases / "spice_cells.spice"], "mcml_msff")
    with pytest.raises(spice.SpiceError, match="No such file"):
        spice.subcircuit_ports([cases / "spice_none.spice"], "mcml_latch")


@pytest.mark.parametrize("where, says", [
    ("path", "signoff is not on the PATH"),
    ("config", r"signoff extract signoff/nokit\.toml sg13g2_inv_1 exited with 2"),
])
def test_failed_extraction_fails(monkeypatch, tmp_path, where, says):
    # Point the netlist folder elsewhere, since a failed extraction first clears the cell's netlist
    monkeypatch.setattr(spice, "EXTRACTED", tmp_path)
    if where == "path":
        monkeypatch.setenv("PATH", "")
    with pytest.raises(spice.SpiceError, match=says) as caught:
        spice.signoff_extract(["sg13g2_inv_1"], "signoff/nokit.toml")
    print(caught.value)
