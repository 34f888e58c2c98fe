"""Operating-point margins"""

import math
import re

import pytest

from axmel import cdl, cli, margins, spice

TYP = spice.read_corners()["typ"]
FAST = spice.read_corners()["fast"]


# The canned run was recorded on the 200 uA mirror with 0.4 V levels, so its bench is planned on that bias
CANNED_BIAS = margins.Bias(0.4, spice.TAIL_CURRENT)

# cml_bias's nets as a typ run of mcml_latch reads them
BIAS_READINGS = {"vbn": 0.5394, "vrb": 0.8158}


@pytest.fixture
def bench(cases):
    return margins.plan("margins_latch", TYP, cases, bias=CANNED_BIAS)


# Read from a real typ run of mcml_latch, whose schematic margins_latch.cdl copies
@pytest.fixture
def canned(cases):
    return (cases / "margins_latch_typ.txt").read_text()


def with_bias(text, readings=BIAS_READINGS, early=None):
    """The readings with cml_bias's nets set at their last and early time points. The canned run reads VBN at
    the last point already, as the tails' gate."""
    early = readings if early is None else early
    for net in margins.BIAS_NETS:
        for name, value in ((margins.voltage(net), readings[net]), (margins.earlier(net), early[net])):
            if f"\n{name} = " in text:
                text = replaced(text, name, f"{value:.6e}")
            else:
                text += f"{name} = {value:.6e}\n"
    return text


def replaced(text, name, value):
    """The readings with one value replaced."""
    pattern = re.compile(rf"^{re.escape(name)} = \S+$", re.MULTILINE)
    assert len(pattern.findall(text)) == 1, name
    return pattern.sub(f"{name} = {value}", text)


def with_margin(text, bench, kind, where, margin):
    """The readings with one figure set to a margin in volts, through vdss or vth."""
    check = next(check for check in bench.checks
                 if check.kind == kind and f"{check.state} {check.latch.where(check.device)}" == where)
    found = margins.point(spice.parse(text, []), check.latch, check.device)
    name, value = ("vdss", found.vds - margin) if kind == "saturation" else ("vth", found.vgs + margin)
    return replaced(text, check.latch.parameter(check.device, name), f"{value:.9e}")


def judged(text, bench):
    result = margins.judge(bench, spice.parse(text, bench.names()))
    print(result.saturation, result.off)
    return result


def test_canned_run_passes(canned, bench):
    result = judged(canned, bench)
    assert result.saturation == (pytest.approx(0.1116, abs=1e-4), "ck1d1 XMDATA0")
    assert result.off == (pytest.approx(0.1302, abs=1e-4), "ck1d1 XMCLK1")
    assert len(result.notes) == 4
    assert margins.verdict(result, set()) == "pass"


@pytest.mark.parametrize("kind, where, margin, expected", [
    ("saturation", "ck1d1 XMDATA0", 0.0499, "FAIL"),
    ("saturation", "ck1d1 XMDATA0", 0.0501, "pass"),
    ("saturation", "ck0d0 XMTAIL", 0.0499, "FAIL"),
    ("saturation", "ck0d0 XMTAIL", 0.0501, "pass"),
    ("off", "ck1d1 XMCLK1", 0.0999, "FAIL"),
    ("off", "ck1d1 XMCLK1", 0.1001, "pass"),
    ("off", "ck0d1 XMCLK0", 0.0999, "FAIL"),
    ("off", "ck0d1 XMCLK0", 0.1001, "pass"),
])
def test_margin_at_each_limit(canned, bench, kind, where, margin, expected):
    result = judged(with_margin(canned, bench, kind, where, margin), bench)
    assert getattr(result, kind) == (pytest.approx(margin, abs=1e-7), where)
    assert margins.verdict(result, set()) == expected


@pytest.mark.parametrize("saturation, off, expected", [
    (0.050, 0.100, "pass"),
    (0.050, 0.200, "pass"),
    (0.200, 0.100, "pass"),
    (0.0499, 0.200, "FAIL"),
    (0.200, 0.0999, "FAIL"),
    (math.nextafter(0.050, 0), 0.100, "FAIL"),
    (0.050, math.nextafter(0.100, 0), "FAIL"),
])
def test_verdict_exactly_at_and_just_under_each_limit(saturation, off, expected):
    print(f"saturation {saturation!r} V and off {off!r} V: {expected}")
    result = margins.Result("margins_latch", "typ", (saturation, "ck1d1 XMDATA0"), (off, "ck1d1 XMCLK1"))
    assert margins.verdict(result, set()) == expected
    assert margins.report([result], set()) == (expected == "FAIL")

@pytest.mark.parametrize("kind, first, second, values", [
    ("saturation", "ck1d1 XMDATA0", "ck1d0 XMDATA1", (0.060, 0.055)),
    ("saturation", "ck1d1 XMDATA0", "ck1d0 XMDATA1", (0.055, 0.060)),
    ("off", "ck1d1 XMCLK1", "ck0d0 XMCLK0", (0.120, 0.110)),
    ("off", "ck1d1 XMCLK1", "ck0d0 XMCLK0", (0.110, 0.120)),
])
def test_worst_is_picked_in_both_orders(canned, bench, kind, first, second, values):
    text = with_margin(canned, bench, kind, first, values[0])
    text = with_margin(text, bench, kind, second, values[1])
    result = judged(text, bench)
    assert getattr(result, kind) == (pytest.approx(min(values), abs=1e-7), first if values[0] < values[1] else second)


def test_schematic_without_clock_switch_fails(cases):
    with pytest.raises(cdl.CdlError, match="has no device XMCLK1"):
        margins.plan("margins_noclk1", TYP, cases)


def test_copy_in_the_wrong_state_fails(canned, bench):
    text = canned
    for net, value in (("ck0d0_q", "8.0e-01"), ("ck0d0_qb", "1.2e+00")):
        text = replaced(text, margins.voltage(net), value)
        text = replaced(text, margins.earlier(net), value)
    with pytest.raises(margins.MarginError, match="ck0d0: ck0d0_q is -400 mV above ck0d0_qb"):
        judged(text, bench)


@pytest.mark.parametrize("net, step, settled", [
    ("ck1d1_q", 0.0009, True),
    ("ck1d1_q", 0.0011, False),
    ("ck0d0_qb", -0.0009, True),
    ("ck0d0_qb", -0.0011, False),
])
def test_output_still_moving_fails(canned, bench, net, step, settled):
    final = spice.parse(canned, [])[margins.voltage(net)]
    text = replaced(canned, margins.earlier(net), f"{final - step:.9e}")
    print(net, "moved by", step)
    if settled:
        judged(text, bench)
    else:
        with pytest.raises(margins.MarginError, match=f"{net} still moves"):
            judged(text, bench)


def test_pending_row_opens_only_its_cell(cases, canned, bench):
    result = judged(with_margin(canned, bench, "off", "ck1d1 XMCLK1", 0.0999), bench)
    own = margins.pending_keys(cases / "margins_pending")
    other = margins.pending_keys(cases / "margins_pending_other")
    print(own, other)
    assert margins.verdict(result, own) == "OPEN"
    assert margins.verdict(result, other) == "FAIL"
    assert margins.report([result], own) == 0
    assert margins.report([result], other) == 1


def test_failed_run_fails_the_report():
    assert margins.report([margins.Result("margins_latch", "typ", error="no readings")], set()) == 1


def test_run_past_the_crash_guard_is_an_error_result(tmp_path, monkeypatch, bench):
    ngspice = tmp_path / "ngspice"
    ngspice.write_text("#!/bin/sh\nexec sleep 5\n")
    ngspice.chmod(0o755)
    monkeypatch.setattr(margins, "TIMEOUT", 0.5)
    result = margins.simulate(bench, tmp_path / "run", str(ngspice), tmp_path, [])
    print(result.error)
    assert "ran past the 0.5 s crash guard" in result.error
    assert margins.verdict(result, set()) == "ERROR"


def test_every_latch_and_flip_flop_is_benched():
    found, skipped = margins.benched_cells()
    print(found, skipped)
    assert {"mcml_latch", "mcml_latch_fbclk", "mcml_latch_split", "mcml_msff"} <= set(found)
    assert "cml_tap" in skipped and "cml_bias" in skipped


def test_flip_flop_runs_in_ngspice(tmp_path):
    bench = margins.plan("mcml_msff", TYP)
    result = margins.simulate(bench, tmp_path, *spice.tools())
    print(result)
    assert not result.error, result.error
    assert result.notes[0].startswith("cml_bias ")
    assert [note.split()[:2] for note in result.notes[1:]] == [[state.name, latch] for state in margins.STATES
                                                                for latch in ("XMASTER", "XSLAVE")]
    assert result.saturation[1].split()[1].startswith(("XMASTER.", "XSLAVE."))


def test_readings_match_a_hand_calculation(tmp_path):
    bench = margins.plan("mcml_latch", TYP)
    result = margins.simulate(bench, tmp_path, *spice.tools())
    assert not result.error, result.error
    readings = spice.parse((tmp_path / margins.OUTPUT).read_text(), bench.names())

    # Square law: VGS - VTH = 2 ID / gm, and VDSAT is about the same. Measured at typ under cml_bias on the
    # conducting data device, VTH 498 mV against 477 mV by hand and VDSAT 210 mV against 220 mV, and on the tail
    # VTH 353 mV against 321 mV and VDSAT 198 mV against 218 mV. A factor of two in either reading, or VDS taken
    # for VGS (314 mV on the data device), lands far outside 45 mV and 15%.
    for where in ("ck1d1 XMDATA0", "ck1d1 XMTAIL"):
        check = next(check for check in bench.checks
                     if f"{check.state} {check.latch.where(check.device)}" == where)
        found = margins.point(readings, check.latch, check.device)
        overdrive = 2 * found.ids / found.gm
        print(f"{where}: VGS {found.vgs:.4f} V, ID {found.ids * 1e6:.1f} uA, gm {found.gm * 1e3:.3f} mS, "
              f"VTH {found.vth:.4f} V by hand {found.vgs - overdrive:.4f} V, "
              f"VDSAT {found.vdss:.4f} V by hand {overdrive:.4f} V")
        assert found.vth == pytest.approx(found.vgs - overdrive, abs=0.045)
        assert found.vdss == pytest.approx(overdrive, rel=0.15)


def test_cml_bias_sets_the_swing(tmp_path):
    print("under cml_bias every output swings by VDD - VRB, within the 5% the specification allows")
    bench = margins.plan("mcml_latch", TYP)
    result = margins.simulate(bench, tmp_path, *spice.tools())
    assert not result.error, result.error
    readings = spice.parse((tmp_path / margins.OUTPUT).read_text(), bench.names())
    target = TYP.vdd - readings[margins.voltage("vrb")]
    print(f"VRB {readings[margins.voltage('vrb')]:.4f} V, VDD - VRB {target * 1e3:.1f} mV")
    for output in bench.outputs:
        swing = readings[margins.voltage(output.high)] - readings[margins.voltage(output.low)]
        print(f"  {output.state}: {swing * 1e3:.1f} mV")
        assert swing == pytest.approx(target, rel=0.05)


def test_narrow_hold_pair_is_judged(cases, tmp_path):
    # With a 6 um hold pair and 8 um clock switches, a plain operating point put the copy that holds Q low
    # against D high in its other stable state at typ, though a transient from the stored state holds it
    bench = margins.plan("margins_narrow_hold", TYP, cases)
    result = margins.simulate(bench, tmp_path, *spice.tools())
    print(result.error or result.notes, result.off)
    assert not result.error

    # Its off switch held 115 mV at the 400 mV levels of the mirror. VRB sits 16 mV above their 0.8 V low level and
    # the stronger tail pulls nt down by about 4 mV, so VGS rises by about 20 mV and the margin falls under 100 mV.
    assert result.off[1] == "ck0d1 XMCLK0"
    assert result.off[0] == pytest.approx(0.115 - 0.020, abs=0.005) and result.off[0] < margins.OFF
    assert margins.verdict(result, set()) == "FAIL"


def scratch(folder, cell, *renames):
    """A copy of a library cell's CDL in a scratch folder, with some words renamed."""
    text = (margins.CELLS / f"{cell}.cdl").read_text()
    for old, new in renames:
        assert old in text, old
        text = text.replace(old, new)
    (folder / f"{cell}.cdl").write_text(text)


def test_latch_with_renamed_switches_fails(tmp_path):
    scratch(tmp_path, "mcml_latch")
    scratch(tmp_path, "mcml_latch_split", ("XMCLK0 ", "XMSW0 "), ("XMCLK1 ", "XMSW1 "))
    print("mcml_latch_split with XMSW0/1 for XMCLK0/1 beside a plain mcml_latch")
    says = r"mcml_latch_split has a CK port but is neither a latch with clock switches XMCLK\*"
    with pytest.raises(margins.MarginError, match=says):
        margins.chosen(None, tmp_path)
    with pytest.raises(margins.MarginError, match=says):
        margins.plan("mcml_latch_split", TYP, tmp_path)


@pytest.mark.parametrize("cells", [(), ("cml_tap",), ("cml_tap", "mcml_array")])
def test_folder_without_a_benchable_cell_fails(tmp_path, capsys, cells):
    for cell in cells:
        scratch(tmp_path, cell)
    with pytest.raises(margins.MarginError, match="no cell to bench"):
        margins.main(folder=tmp_path)
    printed = capsys.readouterr().out
    print("folder holding", ", ".join(cells) or "no cell", "fails to plan after:", printed, sep="\n")
    for cell in cells:
        assert f"not benched: {cell} has no CK port" in printed


def test_library_plans_every_latch_kind_and_the_flip_flop(capsys):
    corners = list(spice.read_corners().values())
    benches = margins.plan_runs(margins.chosen(None), corners)
    printed = capsys.readouterr().out
    planned = {(bench.cell, bench.corner.name) for bench in benches}
    print(printed, sorted(planned))
    assert planned == {(cell, corner.name) for corner in corners
                       for cell in ("mcml_latch", "mcml_latch_fbclk", "mcml_latch_split", "mcml_msff")}
    assert len(benches) == len(planned)
    assert "not benched: cml_tap has no CK port\n" in printed
    assert "not benched: mcml_array has no CK port but clock ports CK0 CKB0 CK1 CKB1" in printed


@pytest.mark.parametrize("corner, share, resistance, swing, current", [
    (FAST, 1 / 3, 1778.5, 0.440, 247.40e-6),
    (TYP, 0.3333, 2000.0, 0.39996, 199.98e-6),
    (spice.read_corners()["slow"], 0.32, 2179.0, 0.3456, 158.61e-6),
])
def test_reference_current_by_hand(corner, share, resistance, swing, current):
    bias = margins.study_bias(corner, share, resistance)
    print(corner.name, bias)
    assert bias.swing == pytest.approx(swing, rel=1e-6)
    assert bias.current == pytest.approx(current, rel=1e-4)
    assert bias.resistance == resistance


def test_deck_lines_at_a_share_of_vdd(cases):
    bias = margins.study_bias(FAST, 1 / 3, 1778.5)
    lines = margins.deck(margins.plan("margins_latch", FAST, cases, bias=bias), "/models").splitlines()
    print("\n".join(line for line in lines if line.startswith(("V", "IREF", ".ic v(ck1d1"))))
    assert {"VVDD vdd 0 1.32", "VHI hi 0 1.32", "VLO lo 0 0.88", "IREF vdd vbn 247.399u"} <= set(lines)
    assert {".ic v(ck1d1_q)=1.3200", ".ic v(ck1d1_qb)=0.8800", ".ic v(vbn)=0.4500"} <= set(lines)
    assert sum(line.startswith("XMREF ") for line in lines) == 1
    assert not any(line.startswith(("XBIAS", "ELO")) for line in lines)
    assert not any(line.startswith(".include") and "cml_bias" in line for line in lines)


def test_default_deck_places_cml_bias_and_takes_its_vrb(cases):
    print("without a study, one cml_bias sets VBN, every low input sits at its VRB, and no mirror is placed")
    lines = margins.deck(margins.plan("margins_latch", FAST, cases), "/models").splitlines()
    print("\n".join(line for line in lines if line.startswith(("V", "I", "E", "X", ".include", ".ic v(ck1d1"))))
    assert [line for line in lines if line.startswith(".include")] == [
        f'.include "{(cases / "margins_latch.cdl").resolve()}"', f'.include "{margins.BIAS.resolve()}"']
    assert {"VHI hi 0 1.32", "ELO lo 0 vrb 0 1", "VBIAS vbias 0 {vdd}", "IIREF vbias iref 2u",
            "XBIAS iref vbn vrb vbias vss cml_bias"} <= set(lines)
    assert sum(line.split()[0].upper() == "XBIAS" for line in lines if line.strip()) == 1
    assert not any(line.split()[0].upper() in ("XMREF", "IREF", "VLO") for line in lines if line.strip())

    # Start the low outputs at VRB, 0.68 x 1.32 V, and leave VBN to cml_bias
    assert ".ic v(ck1d1_qb)=0.8976" in lines
    assert not any(line.startswith(".ic v(vbn)") for line in lines)


@pytest.mark.parametrize("text, says", [
    (None, "No such file"),
    (".subckt cml_bias_old IREF VBN VRB VDD VSS\n.ends\n", "no .subckt cml_bias in"),
], ids=["missing", "other-cell"])
def test_missing_bias_schematic_fails(cases, tmp_path, text, says):
    schematic = tmp_path / "cml_bias.cdl"
    if text is not None:
        schematic.write_text(text)
    with pytest.raises(margins.MarginError, match=f"the bench takes VBN and VRB from cml_bias: .*{says}") as caught:
        margins.plan("margins_latch", TYP, cases, bias_schematic=schematic)
    print(caught.value)

    # Leave the study free of cml_bias
    margins.plan("margins_latch", TYP, cases, bias=CANNED_BIAS, bias_schematic=schematic)


def test_bias_levels_are_read_and_noted(cases, canned):
    bench = margins.plan("margins_latch", TYP, cases)
    result = judged(with_bias(canned), bench)
    print(result.notes[0])
    assert result.vrb == pytest.approx(0.8158 / 1.2)
    assert result.notes[0].split() == ["cml_bias", "VBN", "0.5394", "V", "VRB", "0.8158", "V", "=", "0.6798", "VDD"]
    assert margins.verdict(result, set()) == "pass"
    assert margins.report([result], set()) == 0


@pytest.mark.parametrize("net, step, settled", [
    ("vrb", 0.0009, True),
    ("vrb", 0.0011, False),
    ("vbn", -0.0009, True),
    ("vbn", -0.0011, False),
])
def test_bias_still_moving_fails(cases, canned, net, step, settled):
    bench = margins.plan("margins_latch", TYP, cases)
    early = dict(BIAS_READINGS)
    early[net] -= step
    text = with_bias(canned, early=early)
    print(net, "moved by", step)
    if settled:
        judged(text, bench)
    else:
        with pytest.raises(margins.MarginError, match=f"{net} of cml_bias still moves"):
            judged(text, bench)


def test_missing_bias_reading_fails(cases, canned):
    bench = margins.plan("margins_latch", TYP, cases)
    with pytest.raises(spice.SpiceError, match=r"no reading of v\(vbn\)\[early\] and 2 more"):
        judged(canned, bench)


def test_load_deck_places_the_resistor_as_drawn():
    lines = margins.load_deck(FAST, "/models", margins.load_resistor(), 0.44).splitlines()
    print("\n".join(lines))
    assert '.lib "/models/cornerRES.lib" res_bcs' in lines and ".temp -40" in lines
    assert {"VVDD vdd 0 1.32", "VSWING vdd out 0.44", "XRLOAD0 vdd out vss rppd w=5e-07 l=3.6e-06 b=0",
            f"print {margins.CURRENT} > {margins.OUTPUT}"} <= set(lines)


def test_canned_load_reading(cases):
    resistance = margins.read_resistance((cases / "margins_load_fast.txt").read_text(), 0.44)
    print(f"{resistance:.1f} ohm")
    assert resistance == pytest.approx(0.44 / 2.47379e-4)


@pytest.mark.parametrize("text, error, says", [
    ("i(vswing) = -2.47379e-0A\n", spice.SpiceError, "unparsed line"),
    ("i(vswing) -2.47379e-04\n", spice.SpiceError, "unparsed line"),
    ("i(vswing) = nan\n", spice.SpiceError, "is nan"),
    ("", spice.SpiceError, "no readings"),
    ("v(out) = 8.8e-01\n", spice.SpiceError, r"no reading of i\(vswing\)"),
    ("i(vswing) = 2.47379e-04\n", margins.MarginError, "no current runs from VDD"),
    ("i(vswing) = 0.0\n", margins.MarginError, "no current runs from VDD"),
])
def test_bad_load_reading_fails(text, error, says):
    print(repr(text))
    with pytest.raises(error, match=says):
        margins.read_resistance(text, 0.44)


def test_load_resistance_in_ngspice(tmp_path):
    # By hand from the kit's rppd: its sheet resistance over l / (w + 6 nm), and 35 ohm um over w at each end
    sheet = {"typ": 260.0, "slow": 286.0, "fast": 234.0}
    tools = spice.tools()
    for name, corner in spice.read_corners().items():
        bias = margins.measure_load(corner, 0.3333, tmp_path / name, *tools)
        hand = sheet[name] * 3.6 / 0.506 + 2 * 35 / 0.5
        print(f"{name}: {bias.resistance:.1f} ohm, by hand {hand:.1f} ohm, tail {bias.current * 1e6:.1f} uA")
        assert bias.resistance == pytest.approx(hand, rel=0.05)
        assert bias.current * bias.resistance == pytest.approx(0.3333 * corner.vdd)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.2, 1.5, float("nan"), float("inf")])
def test_share_outside_zero_to_one_fails(share):
    with pytest.raises(margins.MarginError, match="between 0 and 1"):
        margins.main(swing=share)
    status = cli.main(["margins", "--swing", str(share)])
    print(share, "exit status", status)
    assert status == 2
