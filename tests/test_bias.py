"""Bias benches"""

import cmath
import math
from pathlib import Path

import pytest

from axmel import bias, cdl, spice, template

EXTRACTED = """* cml_bias, extracted
.subckt cml_bias IREF VBN VRB VDD VSS
X0 nt VBN VSS VSS sg13_lv_nmos w=1u l=0.25u
X1 VSS VBN nt VSS sg13_lv_nmos w=1u
+ l=0.25u
X2 VBN VBN VSS VSS sg13_lv_nmos w=5u l=0.25u
X3 VSS VBN VSS VSS sg13_lv_nmos w=9u l=4u
Cw0 VBN nt 1e-16
.ends
"""


def netlist(tmp_path, text=EXTRACTED, name="cml_bias.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


# Opening the loop

def test_open_loop_moves_only_the_replica_tail(tmp_path):
    print("opening an extracted-like cml_bias at its two tail fingers")
    opened = bias.open_loop([netlist(tmp_path)], tail_width=2.0)
    assert opened[0] == ".subckt cml_bias_open IREF VBN VRB VDD VSS VBNR"
    assert opened[1].split()[2] == "VBNR" and opened[2].split()[2] == "VBNR"
    assert opened[3].split()[1:3] == ["VBN", "VBN"]
    assert opened[4].split()[2] == "VBN"
    assert opened[5] == "Cw0 VBN nt 1e-16"
    assert opened[-1] == ".ends cml_bias_open"


def test_open_loop_of_the_schematic():
    tail = cdl.schematic("cml_bias").device("XMTAIL")
    opened = bias.open_loop([cdl.CELLS / "cml_bias.cdl"], tail.size("w"))
    moved = [line for line in opened if " VBNR " in f" {line} " and not line.startswith(".subckt")]
    assert [line.split()[0] for line in moved] == ["XMTAIL"]


def test_open_loop_refuses_a_tail_just_past_one_percent(tmp_path):
    path = netlist(tmp_path)
    bias.open_loop([path], tail_width=2.0 / 1.0099)
    with pytest.raises(bias.BiasError, match="replica tail"):
        bias.open_loop([path], tail_width=2.0 / 1.0101)


def test_open_loop_refuses_a_renamed_tail_node(tmp_path):
    with pytest.raises(bias.BiasError, match="no device"):
        bias.open_loop([netlist(tmp_path, EXTRACTED.replace(" nt ", " ntail "))], tail_width=2.0)


def test_open_loop_refuses_a_missing_or_cut_subcircuit(tmp_path):
    with pytest.raises(spice.SpiceError, match="no .subckt"):
        bias.open_loop([netlist(tmp_path, EXTRACTED.replace("cml_bias", "nokit"))], tail_width=2.0)
    with pytest.raises(spice.SpiceError, match="no .ends"):
        bias.open_loop([netlist(tmp_path, EXTRACTED.replace(".ends", ""))], tail_width=2.0)
    with pytest.raises(spice.SpiceError, match="No such file"):
        bias.open_loop([tmp_path / "missing.spice"], tail_width=2.0)


# Loop gain and phase margin

def two_pole(gain, first, second, output=0.0, input_admittance=0.0):
    """Voltage and current runs of a loop T = gain / ((1 + s/first)(1 + s/second)) opened at a node with a
    driving impedance and a loading admittance, and T at each frequency."""
    frequencies = [10 ** (3 + index / 40) for index in range(281)]
    voltage = {key: [] for key in ("frequency", "real(vb)", "imag(vb)", "real(iv)", "imag(iv)")}
    current = {key: [] for key in ("frequency", "real(vb)", "imag(vb)")}
    truth = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        loop = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))
        impedance = output * (1 + 0.3 * s / (2 * math.pi * second))
        admittance = input_admittance * s / (2 * math.pi * first)
        drive = loop * (1 + impedance * admittance)
        below = 1 + drive + impedance * admittance
        b1, i1, b2 = 1 / below, admittance / below, impedance / below
        for store in (voltage, current):
            store["frequency"].append(frequency)
        voltage["real(vb)"].append(b1.real)
        voltage["imag(vb)"].append(b1.imag)
        voltage["real(iv)"].append(i1.real)
        voltage["imag(iv)"].append(i1.imag)
        current["real(vb)"].append(b2.real)
        current["imag(vb)"].append(b2.imag)
        truth.append(loop)
    return voltage, current, truth


def analytic_margin(gain, first, second):
    """The phase margin of the two-pole loop, by bisection on |T| = 1."""
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / abs((1 + 1j * middle / first) * (1 + 1j * middle / second))
        low, high = (middle, high) if value > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second)), low


@pytest.mark.parametrize("output, admittance", [(0.0, 0.0), (0.05, 0.5), (0.3, 2.0)])
def test_double_injection_recovers_a_loaded_loop(output, admittance):
    print(f"two-pole loop, driving impedance {output}, loading {admittance}")
    voltage, current, truth = two_pole(100.0, 1e5, 2e7, output, admittance)
    for (frequency, measured), expected in zip(bias.loop_gain(voltage, current), truth):
        assert abs(measured - expected) <= 1e-9 * abs(expected), frequency


@pytest.mark.parametrize("second", [4e6, 1e7, 3e7, 1e8])
def test_phase_margin_matches_the_analytic_loop(second):
    voltage, current, _ = two_pole(100.0, 1e5, second, 0.05, 0.5)
    margin, unity = bias.phase_margin(bias.loop_gain(voltage, current))
    expected, expected_unity = analytic_margin(100.0, 1e5, second)
    print(f"second pole {second:g} Hz: margin {margin:.2f} against {expected:.2f} degrees")
    assert margin == pytest.approx(expected, abs=0.3)
    assert unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_margin_just_past_sixty_reads_past_sixty():
    # The second pole that gives 60 degrees, then 2% below and above it
    low, high = 1e6, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if analytic_margin(1000.0, 1e4, middle)[0] < 60 else (low, middle)
    for second, sense in ((low * 0.98, -1), (low * 1.02, 1)):
        voltage, current, _ = two_pole(1000.0, 1e4, second)
        margin, _ = bias.phase_margin(bias.loop_gain(voltage, current))
        print(f"second pole {second:g} Hz: {margin:.3f} degrees")
        assert (margin - 60) * sense > 0


def test_phase_margin_takes_the_least_of_several_crossings():
    points = [(1e3, 10 + 0j), (1e4, cmath.rect(0.5, math.radians(-100))), (1e5, cmath.rect(2, math.radians(-120))),
              (1e6, cmath.rect(0.5, math.radians(-170)))]
    # Crossings at 103, 70 and 35 degrees, the least last
    margin, unity = bias.phase_margin(points)
    assert margin == pytest.approx(35.0) and 1e5 < unity < 1e6
    # Crossings at 49, 7.5 and 42.5 degrees, the least in the middle
    points = [(1e3, 10 + 0j), (1e4, cmath.rect(0.5, math.radians(-170))), (1e5, cmath.rect(2, math.radians(-175))),
              (1e6, cmath.rect(0.5, math.radians(-100)))]
    margin, unity = bias.phase_margin(points)
    assert margin == pytest.approx(7.5) and 1e4 < unity < 1e5


def test_phase_margin_refuses_positive_feedback_and_no_crossing():
    voltage, current, _ = two_pole(100.0, 1e5, 1e7)
    points = bias.loop_gain(voltage, current)
    with pytest.raises(bias.BiasError, match="not negative feedback"):
        bias.phase_margin([(frequency, -gain) for frequency, gain in points])
    with pytest.raises(bias.BiasError, match="does not cross one"):
        bias.phase_margin(points[:20])
    with pytest.raises(bias.BiasError, match="not above one"):
        bias.phase_margin([(frequency, gain / 200) for frequency, gain in points])


def test_worse_load_is_picked_in_both_orders(monkeypatch):
    for margins in ({"latch": 70.0, "core2p": 65.0}, {"latch": 65.0, "core2p": 70.0}):
        monkeypatch.setattr(bias, "loop_run", lambda setting, load, margins=margins: {"phase_margin_deg": margins[load]})
        figures = bias.loop_bench(bias.Setting("typ", 1.2, [], [], Path("."), "ngspice", []))
        assert figures["phase_margin_deg"] == 65.0


def test_overshoot_of_a_two_pole_loop():
    # 45 degrees of phase margin is a damping of 0.42 and about 23% of overshoot
    assert bias.predicted_overshoot(45.0) == pytest.approx(23.3, abs=0.5)
    assert bias.predicted_overshoot(76.4) == 0.0
    assert bias.predicted_overshoot(60.0) == pytest.approx(8.8, abs=0.5)


def test_step_figures():
    times = [index * 1e-9 for index in range(200)]
    values = [0.5 if moment < 20e-9 else 0.5 - 1e-3 * (1 - math.exp(-(moment - 20e-9) / 10e-9)) for moment in times]
    overshoot, rise, change = bias.step_figures(times, values, 20e-9)
    assert overshoot == 0.0 and change == pytest.approx(-1e-3, rel=1e-6)
    assert rise == pytest.approx(10e-9 * math.log(9), abs=1.1e-9)
    with pytest.raises(bias.BiasError, match="did not move"):
        bias.step_figures(times, [0.5] * len(times), 20e-9)


@pytest.mark.parametrize("load", bias.LOADS)
def test_loop_margin_agrees_with_its_step(tmp_path, load):
    """The margin from the ac runs against the overshoot of a 1 mV step of the same loop, on the schematic at
    typ with a compensation device cut to 0.5 um by 0.5 um, so that the loop rings."""
    text = (cdl.CELLS / "cml_bias.cdl").read_text()
    line = next(line for line in text.splitlines() if line.startswith("XMCAP "))
    light = tmp_path / "cml_bias.cdl"
    light.write_text(text.replace(line, "XMCAP VSS o1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1"))
    corner = spice.chosen_corners(["typ"])[0]
    setting = bias.schematic_setting(corner, spice.tools(), ["cml_bias", "mcml_latch"], tmp_path / "run")
    setting.netlists = [light] + [path for path in setting.netlists if path.name != "cml_bias.cdl"]
    figures = bias.loop_run(setting, load)
    print(f"{load}: {figures}")
    assert figures["phase_margin_deg"] < 60
    assert figures["step_overshoot_pct"] == pytest.approx(figures["step_predicted_overshoot_pct"], abs=4)


def test_loop_of_the_schematic_holds_sixty_degrees(tmp_path):
    corner = spice.chosen_corners(["typ"])[0]
    setting = bias.schematic_setting(corner, spice.tools(), ["cml_bias", "mcml_latch"], tmp_path)
    figures = bias.loop_bench(setting)
    print(figures)
    assert figures["phase_margin_deg"] > 60
    # A loop with this margin settles as one pole at its unity-gain frequency
    assert figures["latch_step_rise_ns"] == pytest.approx(figures["latch_step_rise_from_unity_ns"], rel=0.3)


# Start-up

def ramp(times, vdd, ramp_s):
    return [vdd * min(moment / ramp_s, 1.0) for moment in times]


def test_settle_time_from_ninety_percent():
    times = [index * 1e-9 for index in range(3000)]
    supply = ramp(times, 1.2, 10e-9)
    vbn = [0.54 * (1 - math.exp(-moment / 100e-9)) for moment in times]
    settle, final = bias.settle_time(times, supply, vbn, 1.2)
    # Within 1% of 0.54 V from 100 ns x ln(100) = 460.5 ns; VDD reaches 90% at 9 ns
    assert settle == pytest.approx(460.5e-9 - 9e-9, abs=1.5e-9)
    assert final == pytest.approx(0.54, rel=1e-6)


def test_settle_time_is_zero_when_vbn_is_settled_before_ninety_percent():
    times = [index * 10e-9 for index in range(2000)]
    settle, _ = bias.settle_time(times, ramp(times, 1.2, 10e-6), [0.54] * len(times), 1.2)
    assert settle == 0.0


def test_settle_time_catches_a_late_excursion_just_past_the_band():
    times = [index * 1e-9 for index in range(3000)]
    for excursion, caught in ((0.0101, True), (0.0099, False)):
        vbn = [0.54 * (1 + excursion) if 1000e-9 <= moment < 1010e-9 else 0.54 for moment in times]
        settle, _ = bias.settle_time(times, ramp(times, 1.2, 10e-9), vbn, 1.2)
        print(f"excursion {excursion:.2%}: settles {settle * 1e9:.1f} ns after 90%")
        assert (settle > 900e-9) == caught


def test_settle_time_refuses_a_run_that_does_not_settle():
    times = [index * 1e-9 for index in range(3000)]
    with pytest.raises(bias.BiasError, match="still moves"):
        bias.settle_time(times, ramp(times, 1.2, 10e-9), [0.54 + 1e-5 * index for index in range(3000)], 1.2)
    with pytest.raises(bias.BiasError, match="does not rise"):
        bias.settle_time(times, ramp(times, 1.0, 10e-9), [0.54] * 3000, 1.2)
    with pytest.raises(bias.BiasError, match="ends at"):
        bias.settle_time(times, ramp(times, 1.2, 10e-9), [0.0] * 3000, 1.2)


def test_worst_settle_is_taken_in_both_orders(monkeypatch):
    for order in ((1e-7, 2e-7), (2e-7, 1e-7)):
        results = iter([{"latch": (order[0], 0.5), "core2p": (0.0, 0.5)}, {"latch": (0.0, 0.5), "core2p": (order[1], 0.5)}])
        monkeypatch.setattr(bias, "startup_run", lambda setting, ramp_ns: next(results))
        figures = bias.startup_bench(bias.Setting("typ", 1.2, [], [], Path("."), "ngspice", []))
        assert figures["settle_us"] == pytest.approx(0.2)


# DC

def test_swing_figures_pick_least_greatest_and_error_in_both_orders():
    references = [0.384, 0.384, 0.384]
    for levels in ({"q0": [1.2, 0.82, 0.83], "q1": [1.2, 0.80, 1.19]}, {"q1": [1.2, 0.80, 1.19], "q0": [1.2, 0.82, 0.83]}):
        least, most, error, outputs = bias.swing_figures(levels, references)
        # q0 swings 0.37 to 0.38 V, q1 0.39 to 0.40 V
        assert least == pytest.approx(0.37) and most == pytest.approx(0.40)
        assert error == pytest.approx(0.016 / 0.384 * 100)
        assert outputs == ("q0", "q1", "q1")


def test_swing_figures_take_the_weaker_low_reading():
    # A holding latch's low output sits higher than a transparent one's; the least swing must see it
    least, most, _, _ = bias.swing_figures({"qb0": [1.2, 0.816, 0.829, 1.2]}, [0.384])
    assert least == pytest.approx(0.371) and most == pytest.approx(0.384)


def test_swing_figures_read_a_stuck_output_as_no_swing():
    least, _, error, outputs = bias.swing_figures({"q0": [1.2, 0.82], "q6": [1.2, 1.2]}, [0.38])
    assert least == 0.0 and error == 100.0 and outputs[0] == "q6"


def test_swing_figures_refuse_no_output_or_no_reference():
    with pytest.raises(bias.BiasError, match="no output"):
        bias.swing_figures({}, [0.38])
    with pytest.raises(bias.BiasError, match="VDD - VRB"):
        bias.swing_figures({"q0": [1.2, 0.8]}, [0.0])


def test_rail_current_just_past_the_kit_limit():
    row = ["cml_tap", "a", "b", "cml_tap"]
    widths = {"cml_tap": 2.4, "a": 9.6, "b": 9.6}
    # The piece next to each tap carries three quarters of the near cell's current and a quarter of the far one's
    for current, over in ((1.001, True), (0.999, False)):
        value = bias.rail_current(row, {"cml_tap": 0.0, "a": current, "b": current}, widths)
        print(f"{current} mA a cell: {value:.4f} mA/um")
        assert (value > template.RAIL_CURRENT_LIMIT_MA_PER_UM) == over


def test_check_rails_refuses_a_rail_just_past_the_limit():
    bias.check_rails({"rail_ma_per_um": 1.0})
    with pytest.raises(bias.BiasError, match="more than the kit's 1 mA/um"):
        bias.check_rails({"rail_ma_per_um": 1.00001})
    with pytest.raises(bias.BiasError, match="no rail current"):
        bias.check_rails({"swing_min_mv": 380.0})


def test_array_cells_of_the_schematic():
    found = bias.array_cells()
    outputs = [net for _, _, nets in found for net in nets.values()]
    assert "Q0" in outputs and "M4" in outputs
    assert all(not nets for _, cell, nets in found if cell == bias.BIAS)


def test_array_cells_refuse_a_kit_device_and_a_short_instance(tmp_path):
    path = tmp_path / "mcml_array.cdl"
    path.write_text(".subckt mcml_array Q0 QB0 VBN VDD VSS\nXR VDD Q0 VSS rppd w=0.5u l=3.6u\n.ends\n")
    with pytest.raises(bias.BiasError, match="XR is a rppd, not a cell"):
        bias.array_cells(cdl.read(path, "mcml_array"))
    path.write_text(".subckt mcml_array Q0 QB0 VBN VDD VSS\nXL0 Q0 QB0 VBN VDD VSS mcml_latch\n.ends\n")
    with pytest.raises(bias.BiasError, match="XL0 has 5 nodes for 9 ports"):
        bias.array_cells(cdl.read(path, "mcml_array"))


def test_dc_bench_refuses_rows_unlike_the_schematic(tmp_path):
    rows = [row for row in bias.array_rows() if "cml_bias" not in row]
    setting = bias.Setting("typ", 1.2, [], [tmp_path / "none.spice"], tmp_path, "ngspice", [])
    with pytest.raises(bias.BiasError, match="the rows place"):
        bias.dc_bench(setting, rows)


def test_dc_bench_refuses_a_port_it_does_not_know(tmp_path):
    text = (cdl.CELLS / "mcml_array.cdl").read_text().replace(" IREF VBN VRB VDD VSS", " IREF NOKIT VBN VRB VDD VSS")
    path = tmp_path / "mcml_array.spice"
    path.write_text(text)
    setting = bias.Setting("typ", 1.2, [], [path], tmp_path, "ngspice", [])
    with pytest.raises(bias.BiasError, match="port NOKIT is no input, output or supply"):
        bias.dc_bench(setting, bias.array_rows())


def phase_holds(data, clock, settling):
    """{latch: {(stored value, D equal)}} held in the phases read, and {output: values read}, from a logic model of
    a latch (transparent while CK is high) and mcml_msff (master while CK is low, slave while CK is high)."""
    q = m = s = None
    holds = {"latch": set(), "master": set(), "slave": set()}
    read = {"Q": set(), "M": set(), "S": set()}
    for index, (d, ck) in enumerate(zip(data, clock)):
        if ck:
            q, s = d, m
        else:
            m = d
        if index < settling:
            continue
        assert None not in (q, m, s), f"phase {index} reads a latch that was never set"
        if not ck:
            holds["latch"].add((q, q == d))
            holds["slave"].add((s, s == m))
        else:
            holds["master"].add((m, m == d))
        for name, value in (("Q", q), ("M", m), ("S", s)):
            read[name].add(value)
    return holds, read


def test_dc_phases_hold_each_value_against_equal_and_opposite_data():
    print("in the phases read, each latch and both of mcml_msff's hold 0 and 1 with D equal and opposite")
    holds, read = phase_holds(bias.DATA, bias.CLOCK, bias.SETTLING)
    every = {(value, equal) for value in (0, 1) for equal in (True, False)}
    for latch, found in holds.items():
        print(f"  {latch}: {sorted(found)}")
        assert found == every, latch
    assert all(values == {0, 1} for values in read.values())
    assert len(bias.reading_times()) == len(bias.DATA) - bias.SETTLING


def test_phase_holds_finds_a_missing_opposite_hold():
    print("the six phases the bench used before never hold a latch against opposite D")
    holds, _ = phase_holds((1, 1, 1, 0, 0, 0), (1, 0, 1, 1, 0, 1), 2)
    assert (1, False) not in holds["latch"] and (0, False) not in holds["latch"]


def test_input_pairs_of_the_array():
    pairs = bias.input_pairs(bias.ports(bias.schematic_setting(spice.chosen_corners(["typ"])[0], spice.tools(),
                                                                   [bias.ARRAY], Path("unused")), bias.ARRAY))
    print(f"  {pairs}")
    assert pairs == [("D0", "DB0", "data"), ("CK0", "CKB0", "clock"), ("D1", "DB1", "data"), ("CK1", "CKB1", "clock")]


def test_input_pairs_refuse_a_lone_pin_and_no_pair():
    with pytest.raises(bias.BiasError, match="port CK1 has no CKB1"):
        bias.input_pairs(["D0", "DB0", "CK1", "Q0", "VDD"])
    with pytest.raises(bias.BiasError, match="no input pair"):
        bias.input_pairs(["Q0", "QB0", "VDD", "VSS"])


def test_drivers_are_transparent_latches_on_their_own_supply():
    setting = bias.schematic_setting(spice.chosen_corners(["typ"])[0], spice.tools(), [bias.ARRAY], Path("unused"))
    lines = bias.driver_lines(setting, [("D0", "DB0", "data"), ("CK1", "CKB1", "clock")])
    print("\n".join(f"  {line}" for line in lines))
    assert lines == ["XDRIVE_D0 data datab vdd vrb d0 db0 vbn vdrive vss mcml_latch",
                     "XDRIVE_CK1 clock clockb vdd vrb ck1 ckb1 vbn vdrive vss mcml_latch"]


def test_lef_width(tmp_path):
    assert bias.lef_width("mcml_msff") == pytest.approx(19.2)
    (tmp_path / "nokit.lef").write_text("MACRO nokit\n  CLASS BLOCK ;\nEND nokit\n")
    with pytest.raises(bias.BiasError, match="no SIZE"):
        bias.lef_width("nokit", tmp_path)


# Settings and outputs

def test_signoff_setting_refuses_a_missing_corner():
    environment = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_VDD": "1.2", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}
    with pytest.raises(spice.SpiceError, match="SIGNOFF_CORNER"):
        bias.signoff_setting(environment, ("ngspice", Path("."), []))
    with pytest.raises(spice.SpiceError, match="SIGNOFF_VDD is 'nokit'"):
        bias.signoff_setting({**environment, "SIGNOFF_CORNER": "typ", "SIGNOFF_VDD": "nokit"}, ("ngspice", Path("."), []))
    with pytest.raises(spice.SpiceError, match="unknown corner nokit"):
        spice.chosen_corners(["nokit"])


def test_missing_and_garbled_ac_output(tmp_path):
    with pytest.raises(spice.SpiceError, match="No such file"):
        spice.read_waves(tmp_path / "voltage.txt", ["real(vb)"], scale="frequency")
    path = tmp_path / "voltage.txt"
    path.write_text(" frequency real(vb) imag(vb)\n 1.0e3 0.011 nan\n 1.1e3 0.011 0.0001\n")
    with pytest.raises(spice.SpiceError, match="unparsed line"):
        spice.read_waves(path, ["real(vb)", "imag(vb)"], scale="frequency")
    path.write_text(" time real(vb) imag(vb)\n 1.0e3 0.011 0.0\n 1.1e3 0.011 0.0001\n")
    with pytest.raises(spice.SpiceError, match="expected frequency"):
        spice.read_waves(path, ["real(vb)", "imag(vb)"], scale="frequency")


def test_print_figures_refuses_nothing_and_nan(capsys):
    with pytest.raises(bias.BiasError, match="no figure"):
        bias.print_figures({})
    with pytest.raises(bias.BiasError, match="nan"):
        bias.print_figures({"phase_margin_deg": float("nan")})
    bias.print_figures({"phase_margin_deg": 75.48331})
    assert capsys.readouterr().out == "phase_margin_deg = 75.4833\n"
