"""Routed block: netlist, placement, router report and merge"""

import re
import subprocess

import klayout.db as db
import pytest

from axmel import block, build, rails, template

LATCH = template.SLICE_WIDTH
TAP = template.TAP_WIDTH


def netlist_of(**instances):
    return block.Netlist({"CK": "input", "Q": "output"}, instances)


# The block's netlist

def test_block_netlist_is_read():
    netlist = block.read_netlist()
    print(netlist)
    assert netlist.instances == {"LATCH1": "mcml_latch", "LATCH2": "mcml_latch", "SPLIT1": "mcml_latch_split",
                                 "SPLIT2": "mcml_latch_split", "FBCLK1": "mcml_latch_fbclk",
                                 "FBCLK2": "mcml_latch_fbclk", "MSFF": "mcml_msff"}
    assert [port for port, direction in netlist.ports.items() if direction == "input"] == ["CK", "CKB"]
    assert len(netlist.ports) == 12
    assert netlist.connections["LATCH1"] == {"D": "QB_LATCH", "DB": "Q_LATCH", "CK": "CKB", "CKB": "CK",
                                             "Q": "q_latch1", "QB": "qb_latch1"}
    assert set(netlist.connections) == set(netlist.instances)


@pytest.mark.parametrize("text, message", [
    ("module top (A);\n  input A;\n  mcml_latch L1 (.D(A)) garbage;\nendmodule\n", "unparsed statement"),
    ("module top (A);\n  input A;\n  mcml_latch L1 (.D(A));\n  mcml_latch L1 (.D(A));\nendmodule\n", "L1 twice"),
    ("module top (A, B);\n  input A;\n  mcml_latch L1 (.D(A));\nendmodule\n", "without a direction.*B"),
    ("module top (A);\n  input A;\nendmodule\n", "no instance"),
    ("mcml_latch L1 (.D(A));\n", "no module"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    path = tmp_path / "block.v"
    path.write_text(text)
    with pytest.raises(block.BlockError, match=message) as error:
        block.read_netlist(path)
    print(error.value)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(block.BlockError, match="No such file"):
        block.read_netlist(tmp_path / "absent.v")


# Pins and drivers of the netlist

@pytest.mark.parametrize("old, new, message", [
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (", r"LATCH1 \(mcml_latch\) leaves D unconnected"),
    ("LATCH1 (.D(QB_LATCH), .DB(Q_LATCH), ", "LATCH1 (", r"LATCH1 \(mcml_latch\) leaves D, DB unconnected"),
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (.D(), ", r"LATCH1 \(mcml_latch\) leaves D unconnected"),
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (.D( ), ", r"LATCH1 \(mcml_latch\) leaves D unconnected"),
    (".Q(Q_LATCH), .QB(QB_LATCH)", ".Q(Q_LATCH)", r"LATCH2 \(mcml_latch\) leaves QB unconnected"),
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (.D(QB_LATCH), .D(Q_LATCH), ", r"LATCH1 \(mcml_latch\) gives pin D twice"),
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (.D(QB_LATCH), .E(CK), ", r"LATCH1 \(mcml_latch\) has no signal pin E"),
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (.D(QB_LATCH), .VBN(CK), ", r"LATCH1 \(mcml_latch\) has no signal pin VBN"),
    ("LATCH1 (.D(QB_LATCH), ", "LATCH1 (.D(qb_latch), ", r"net qb_latch, read by LATCH1.D, has no driver"),
    (".M(M_MSFF)", ".M(CK)", r"net CK has 2 drivers: port CK, MSFF.M"),
    ("LATCH1 (.D(QB_LATCH), .DB(Q_LATCH), .CK(CKB), .CKB(CK), .Q(q_latch1)",
     "LATCH1 (.D(QB_LATCH), .DB(Q_LATCH), .CK(CKB), .CKB(CK), .Q(Q_SPLIT)",
     r"net Q_SPLIT has 2 drivers: LATCH1.Q, SPLIT2.Q"),
])
def test_open_or_unknown_pins_of_the_block_fail(tmp_path, old, new, message):
    text = block.VERILOG.read_text()
    assert text.count(old) == 1
    path = tmp_path / "mcml_block.v"
    path.write_text(text.replace(old, new))
    with pytest.raises(block.BlockError, match=message) as error:
        block.read_netlist(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}: ") and "\n" not in str(error.value)


BUFFER = {"buf": {"A": "I", "Y": "O", "T": "B"}}


def test_one_open_pin_short_of_a_whole_instance_fails():
    whole = {"A": "IN", "Y": "OUT", "T": "t"}
    block.check_connections(block.Netlist({"IN": "input", "OUT": "output"}, {"U1": "buf"}, {"U1": whole}), BUFFER)
    print("all three pins of U1 connected")
    for pin in whole:
        given = {name: net for name, net in whole.items() if name != pin}
        netlist = block.Netlist({"IN": "input", "OUT": "output"}, {"U1": "buf"}, {"U1": given})
        with pytest.raises(block.BlockError, match=rf"^U1 \(buf\) leaves {pin} unconnected$") as error:
            block.check_connections(netlist, BUFFER)
        print(error.value)


def test_every_open_instance_is_named_in_one_line():
    netlist = block.Netlist({"IN": "input", "OUT": "output"}, {"U1": "buf", "U2": "buf"},
                            {"U1": {"Y": "mid", "T": "t"}, "U2": {"A": "mid", "T": "t", "X": "OUT"}})
    with pytest.raises(block.BlockError) as error:
        block.check_connections(netlist, BUFFER)
    print(error.value)
    assert str(error.value) == ("U1 (buf) leaves A unconnected; U2 (buf) has no signal pin X; "
                                "U2 (buf) leaves Y unconnected")


def test_undriven_nets_and_ports_fail():
    # An output port read by nothing inside is still read by the block's user
    for given, message in (({"A": "IN", "Y": "mid", "T": "t"}, "net OUT, read by port OUT, has no driver"),
                           ({"A": "in", "Y": "OUT", "T": "t"}, "net in, read by U1.A, has no driver")):
        netlist = block.Netlist({"IN": "input", "OUT": "output"}, {"U1": "buf"}, {"U1": given})
        with pytest.raises(block.BlockError, match=f"^{message}$") as error:
            block.check_connections(netlist, BUFFER)
        print(error.value)


def test_two_drivers_fail_in_both_orders():
    for first, second in (("U1", "U2"), ("U2", "U1")):
        netlist = block.Netlist({"IN": "input", "OUT": "output"}, {first: "buf", second: "buf"},
                                {first: {"A": "IN", "Y": "OUT", "T": "t"}, second: {"A": "IN", "Y": "OUT", "T": "t"}})
        with pytest.raises(block.BlockError, match=f"net OUT has 2 drivers: {first}.Y, {second}.Y") as error:
            block.check_connections(netlist, BUFFER)
        print(error.value)


def test_master_without_a_schematic_fails():
    netlist = block.Netlist({"IN": "input"}, {"U1": "no_such_cell"}, {"U1": {"A": "IN"}})
    with pytest.raises(block.BlockError, match="no pins of master no_such_cell") as error:
        block.check_connections(netlist)
    print(error.value)
    with pytest.raises(block.BlockError, match="no pins of master no_such_cell") as error:
        block.check_connections(netlist, BUFFER)
    print(error.value)


def test_signal_pins_leave_out_the_special_nets():
    pins = block.signal_pins("mcml_msff")
    print(pins)
    assert pins == {"D": "I", "DB": "I", "CK": "I", "CKB": "I", "Q": "O", "QB": "O", "M": "O", "MB": "O"}
    assert block.signal_pins("cml_tap") == {}


# Placement

def test_block_rows_alternate_and_end_in_taps():
    plan = block.plan(block.read_netlist())
    print(plan.die, plan.tap_columns, plan.strap_ma)
    assert plan.die == (52.8, 40.32)
    assert [row[0] for row in plan.rows] == [block.TAP] * 2 and [row[-1] for row in plan.rows] == [block.TAP] * 2
    for one in plan.placed:
        row = round((one.y - block.MARGIN_Y) / template.SLICE_HEIGHT)
        assert one.mirrored == (row % 2 == 1), one
    taps = sorted((one.x, one.y) for one in plan.placed if one.master == block.TAP)
    assert taps == [(4.8, 5.04), (4.8, 20.16), (45.6, 5.04), (45.6, 20.16)]


def test_placement_keeps_the_router_grid():
    # Cells start on Metal4's 0.48 um pitch across and Metal3's 0.42 um pitch up, so that their pins stay on
    # the tracks of flow/mcml_block.tcl
    plan = block.plan(block.read_netlist())
    for one in plan.placed:
        assert abs(one.x / 0.48 - round(one.x / 0.48)) < 1e-6, one
        assert abs(one.y / 0.42 - round(one.y / 0.42)) < 1e-6, one


def test_eight_slices_between_taps_pass_and_nine_fail():
    sizes = {"mcml_latch": LATCH, block.TAP: TAP}
    eight = netlist_of(**{f"L{k}": "mcml_latch" for k in range(8)})
    plan = block.plan(eight, rows=[[f"L{k}" for k in range(8)]], sizes=sizes)
    assert len(plan.placed) == 10
    nine = netlist_of(**{f"L{k}": "mcml_latch" for k in range(9)})
    with pytest.raises(rails.RailError, match="9 slices between two taps") as error:
        block.plan(nine, rows=[[f"L{k}" for k in range(9)]], sizes=sizes)
    print(error.value)


@pytest.mark.parametrize("rows, message", [
    ([["L1"]], "not placed: L2"),
    ([["L1", "L2", "L3"]], "not in the netlist: L3"),
    ([["L1", "L2"], ["L2"]], "placed twice: L2"),
    ([["L1", "L2"], []], "rows of unequal width"),
    ([["L1"], ["L2", "L1"]], "placed twice: L1"),
])
def test_bad_rows_fail(rows, message):
    netlist = netlist_of(L1="mcml_latch", L2="mcml_latch")
    with pytest.raises(block.BlockError, match=message) as error:
        block.plan(netlist, rows=rows, sizes={"mcml_latch": LATCH, block.TAP: TAP})
    print(error.value)


def test_unequal_rows_fail_in_both_orders():
    netlist = netlist_of(L1="mcml_latch", L2="mcml_latch", L3="mcml_latch")
    sizes = {"mcml_latch": LATCH, block.TAP: TAP}
    for rows in ([["L1", "L2"], ["L3"]], [["L3"], ["L1", "L2"]]):
        with pytest.raises(block.BlockError, match="rows of unequal width"):
            block.plan(netlist, rows=rows, sizes=sizes)


def test_bias_stacks_land_on_each_rows_rail():
    plan = block.plan(block.read_netlist())
    ys = {net: [block.rail_y(plan, number, rail) for number in range(2)] for net, rail in block.BIAS_RAILS.items()}
    print(ys)
    # Row 0 upright, row 1 mirrored about x
    assert ys["VBN"] == [6.69, 33.63]
    assert ys["VRB"] == [7.59, 32.73]
    text = block.placement_tcl(block.read_netlist(), plan)
    stacks = re.findall(r"odb::dbSBox_create \$wire \$via\((Via\d)\) \[dbu ([\d.]+)\] \[dbu ([\d.]+)\]", text)
    print(stacks)
    assert sorted(stacks) == sorted((cut, f"{x:.3f}", str(y)) for cut in ("Via2", "Via3")
                                    for x, net in ((6.0, "VBN"), (46.8, "VRB")) for y in ys[net])


def test_every_instance_and_pin_is_placed_in_the_script():
    netlist = block.read_netlist()
    plan = block.plan(netlist)
    text = block.placement_tcl(netlist, plan)
    names = re.findall(r"^place_inst -name (\S+)", text, re.M)
    assert sorted(names) == sorted(one.instance for one in plan.placed)
    assert len(re.findall(r"-orientation MX", text)) == 5
    pins = block.pin_boxes(netlist, plan)
    assert set(pins) == set(netlist.ports) | set(block.SPECIAL)
    for port, (metal, x0, y0, x1, y1) in pins.items():
        if port in netlist.ports:
            assert metal == "Metal3" and (x0 == 0 or x1 == plan.die[0]), port
            assert template.on_track(round((y0 + y1) / 2 - block.MARGIN_Y, 3)), port
        else:
            assert y1 == plan.die[1], port
    assert text.count("odb::dbBPin_create") == len(pins)


def test_sixteen_outputs_fit_one_row_and_seventeen_do_not():
    # One row leaves 20.16 um under the top margin; the first pin sits at 6.93 um, then one every 0.84 um
    for count, fits in ((16, True), (17, False)):
        netlist = block.Netlist({f"Q{k}": "output" for k in range(count)}, {"L1": "mcml_latch"})
        plan = block.plan(netlist, rows=[["L1"]], sizes={"mcml_latch": LATCH, block.TAP: TAP})
        if fits:
            top = max(box[4] for box in block.pin_boxes(netlist, plan).values() if box[0] == "Metal3")
            print(count, "outputs, the last ends at", top)
            assert top <= plan.die[1] - block.MARGIN_Y
        else:
            with pytest.raises(block.BlockError, match="no room for 17 output pins"):
                block.pin_boxes(netlist, plan)


def test_too_many_pins_for_a_side_fail():
    many = block.Netlist({f"Q{k}": "output" for k in range(60)}, {"L1": "mcml_latch"})
    plan = block.plan(many, rows=[["L1"]], sizes={"mcml_latch": LATCH, block.TAP: TAP})
    with pytest.raises(block.BlockError, match="no room for 60 output pins") as error:
        block.pin_boxes(many, plan)
    print(error.value)


# The router's report

def test_clean_route_takes_the_last_counts(cases):
    route = block.read_route((cases / "block_route_clean_log.txt").read_text(), "")
    print(route)
    assert route == block.Route(0, 692.0, 71, 2)


def test_violation_left_by_the_last_iteration_is_counted(cases):
    route = block.read_route((cases / "block_route_left_log.txt").read_text(),
                             (cases / "block_route_one_rpt.txt").read_text())
    print(route)
    assert route == block.Route(1, 695.0, 72, 2)


def test_log_and_report_that_disagree_fail(cases):
    for log, report in (("block_route_clean_log.txt", "block_route_one_rpt.txt"), ("block_route_left_log.txt", None)):
        text = (cases / report).read_text() if report else ""
        with pytest.raises(block.BlockError, match="counts . violations and its report lists .") as error:
            block.read_route((cases / log).read_text(), text)
        print(error.value)


def test_unfinished_or_empty_route_log_fails(cases):
    with pytest.raises(block.BlockError, match="does not end its detailed routing"):
        block.read_route((cases / "block_route_unfinished_log.txt").read_text(), "")
    with pytest.raises(block.BlockError, match="no count of violations"):
        block.read_route("", "")


# The merge

@pytest.fixture(scope="module")
def tap_gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("cells")
    build.build_cells(["cml_tap"], out)
    return out


def merge(tmp_path, cases, tap_gds, name):
    platform = block.platform()
    lefs = [platform / "lef" / "sg13g2_tech.lef", tap_gds / "lef" / "cml_tap.lef"]
    return block.merge(cases / name, tap_gds / "gds" / "cml_tap.gds", lefs, tmp_path / "block.gds",
                       platform / "sg13g2.map")


def test_merge_places_the_built_cell_and_the_wires(tmp_path, cases, tap_gds):
    assert merge(tmp_path, cases, tap_gds, "block_one_tap.def") == ["cml_tap"]
    layout = db.Layout()
    layout.read(str(tmp_path / "block.gds"))
    top = layout.cell("mcml_block")
    instances = [(instance.cell.name, instance.trans.disp.x, instance.trans.disp.y) for instance in top.each_inst()]
    print(instances)
    assert instances == [("cml_tap", 4800, 5040)]
    built = db.Layout()
    built.read(str(tap_gds / "gds" / "cml_tap.gds"))
    assert layout.cell("cml_tap").bbox() == built.top_cell().bbox()
    metal3 = db.Region(top.shapes(layout.find_layer(30, 0)))
    print("Metal3", metal3)
    assert metal3.bbox().left == 0 and metal3.bbox().right >= 4000


def test_merge_with_no_cell_of_the_library_fails(tmp_path, cases, tap_gds):
    with pytest.raises(block.BlockError, match="no cell of .* is placed") as error:
        merge(tmp_path, cases, tap_gds, "block_unknown_cell.def")
    print(error.value)
    assert not (tmp_path / "block.gds").exists()


def test_merge_of_a_cut_or_missing_def_fails(tmp_path, cases, tap_gds):
    for name in ("block_cut.def", "absent.def"):
        with pytest.raises(block.BlockError) as error:
            merge(tmp_path, cases, tap_gds, name)
        print(name, error.value)


def test_missing_flow_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(block.BlockError, match="FLOW_HOME is not set"):
        block.platform()
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(block.BlockError, match="no ihp-sg13g2 platform"):
        block.platform()


# A second measure of the router's totals

def test_def_paths_give_wire_and_vias(cases):
    # 3.76 um and 2.69 um on Metal3, 4.00 um on Metal4, a via at the end of each net, and a patch that adds none
    wire, vias = block.def_wiring((cases / "block_wires.def").read_text())
    print(wire, vias)
    assert (round(wire, 3), vias) == (10.45, 2)


def test_router_totals_off_the_def_fail_in_both_directions():
    route = block.Route(0, 200.0, 71, 4)
    block.agree(route, 201.9, 71)
    block.agree(route, 198.1, 71)
    for wire, vias in ((202.1, 71), (197.9, 71), (200.0, 70), (200.0, 72)):
        with pytest.raises(block.BlockError, match="the DEF holds") as error:
            block.agree(route, wire, vias)
        print(error.value)


@pytest.mark.parametrize("name, wire, vias", [
    # block_wires.def with every coordinate doubled
    ("block_units_2000.def", 10.45, 2),
    # 3.76 um on Metal3, Via3, 2.69 um on Metal4, Via4, then 5.00 um on Metal5
    ("block_two_vias.def", 11.45, 2),
    # A Via1 inside a path and another with an orientation at the end of one, 2.10 um and 1.00 um
    ("block_via1.def", 3.1, 2),
])
def test_every_via_of_a_path_counts_at_any_units(cases, name, wire, vias):
    measured = block.def_wiring((cases / name).read_text())
    print(name, measured)
    assert (round(measured[0], 3), measured[1]) == (wire, vias)


def test_virtual_point_adds_no_wire(cases):
    text = (cases / "block_wires.def").read_text()
    old = "( 240 2310 ) ( 4000 * ) ( * 5000 ) Via3_XY"
    assert old in text
    wire, vias = block.def_wiring(text.replace(old, "( 240 2310 ) ( 4000 * ) VIRTUAL ( 4000 7000 ) Via3_XY"))
    print(wire, vias)
    # 3.76 um, the jump to the virtual point adds none, then Metal4 and the patch as in block_wires.def
    assert (round(wire, 3), vias) == (7.76, 2)


def test_garbled_def_paths_fail(cases):
    with pytest.raises(block.BlockError, match="starts with"):
        block.def_wiring((cases / "block_wires_star.def").read_text())
    with pytest.raises(block.BlockError, match="no units or no NETS"):
        block.def_wiring((cases / "block_cut.def").read_text())
    for name in ("block_path_open.def", "block_path_via_first.def"):
        with pytest.raises(block.BlockError, match="unparsed DEF path") as error:
            block.def_wiring((cases / name).read_text())
        print(name, error.value)
    text = (cases / "block_wires.def").read_text()
    for old, new in (("RECT ( -100 -100 100 100 )", "RECT ( -100 -100 100 )"), ("Via3_XY ;", "Via3_XY 300 ;"),
                     ("MICRONS 1000", "MICRONS 0"), ("MICRONS 1000", "MICRONS um")):
        assert old in text
        with pytest.raises(block.BlockError, match="unparsed DEF path|no units") as error:
            block.def_wiring(text.replace(old, new))
        print(new, error.value)


# A failed build leaves no result

@pytest.mark.parametrize("step", ["netlist", "cells", "plan", "route", "violations", "merge", None])
def test_failed_build_leaves_no_def_or_gds(monkeypatch, tmp_path, step):
    out = tmp_path / "block"
    out.mkdir()
    for name in ("mcml_block.def", "mcml_block.gds", "route.log"):
        (out / name).write_text("last build\n")

    def fail(*args, **kwargs):
        raise block.BlockError(f"{step} failed")

    def openroad(command, cwd, env, stdout, stderr, check):
        (cwd / "mcml_block.def").write_text("routed\n")
        (cwd / "route_drc.rpt").write_text("")
        stdout.write("routed\n")
        return subprocess.CompletedProcess(command, 1 if step == "route" else 0)

    def merge(def_path, cells_gds, lefs, gds, map_file):
        gds.write_text("merged\n")
        if step == "merge":
            fail()
        return ["mcml_latch"]

    # Every slow step replaced, and the named one failing
    monkeypatch.setattr(build, "build_cells", fail if step == "cells" else lambda names: None)
    if step in ("netlist", "plan"):
        monkeypatch.setattr(block, "read_netlist" if step == "netlist" else "plan", fail)
    monkeypatch.setattr(block.shutil, "which", lambda name: f"/usr/bin/{name}")
    monkeypatch.setattr(block, "platform", lambda: tmp_path)
    monkeypatch.setattr(block.subprocess, "run", openroad)
    monkeypatch.setattr(block, "read_route", lambda log, report: block.Route(int(step == "violations"), 692.0, 71, 2))
    monkeypatch.setattr(block, "def_wiring", lambda text: (692.1, 71))
    monkeypatch.setattr(block, "merge", merge)

    if step is None:
        assert block.build(out) == 0
    else:
        with pytest.raises(block.BlockError, match="failed|exited with 1|left 1 violations") as error:
            block.build(out)
        print(step, error.value)
    left = sorted(path.name for path in out.iterdir())
    print(step, "left", left)
    assert all(path.read_text() != "last build\n" for path in out.iterdir())
    if step is None:
        assert {"mcml_block.def", "mcml_block.gds"} <= set(left)
    else:
        assert "mcml_block.def" not in left and "mcml_block.gds" not in left
