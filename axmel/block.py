"""Routed test block"""

import dataclasses
import os
import re
import shutil
import subprocess
import time
from pathlib import Path

from axmel import InputError, cdl, files, rails, template

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
NAME = "mcml_block"
VERILOG = FLOW / f"{NAME}.v"
SDC = FLOW / f"{NAME}.sdc"
SCRIPT = FLOW / f"{NAME}.tcl"
OUT = ROOT / "build" / "block"
TAP = rails.TAP

# Rows from the bottom, by instance of the block's netlist; odd rows are mirrored about x, and every row gets
# a tap at both ends
ROWS = [["LATCH1", "LATCH2", "SPLIT1", "SPLIT2"],
        ["FBCLK1", "FBCLK2", "MSFF"]]
# Room around the rows for the block's pins, on the router's grid: 0.48 um across, 0.42 um up
MARGIN_X = 4.80
MARGIN_Y = 5.04
# Signal pins of the block: Metal3 stubs at the die's left (inputs) and right (outputs) edges
PIN_METAL = "Metal3"
PIN_LENGTH = 0.48
PIN_WIDTH = 0.26
PIN_PITCH = 0.84
# Special nets, their LEF use, and where each is joined across the rows
SPECIAL = {"VDD": "POWER", "VSS": "GROUND", "VBN": "ANALOG", "VRB": "ANALOG"}
SUPPLY_STRAP_METAL = "Metal5"
BIAS_STRAP_METAL = "Metal4"
# The bias straps take the taps' free column, which holds one strap: VBN over the left taps, VRB over the right
BIAS_OF_COLUMN = ("VBN", "VRB")
BIAS_RAILS = {"VBN": template.VBN_RAIL, "VRB": template.VRB_RAIL}
# The stack from a bias rail up to its strap, with the pads and cuts of draw.via
STACK = (("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"))
# The router's seed, fixed so that a build repeats
SEED = 7
# The router's limit, by count of its repair iterations
ROUTE_ITERATIONS = 64
# The router gives its wire length in whole um; the DEF's sum must agree within this share or 1 um
WIRE_TOLERANCE = 0.01
# Orientations that DEF allows after a via of a routed path
ORIENTATIONS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}


class BlockError(InputError):
    """The block can't be planned, routed or merged."""


def log(message):
    print(f"axmel: {message}", flush=True)


# The block's netlist

@dataclasses.dataclass
class Netlist:
    ports: dict  # port: "input" or "output"
    instances: dict  # instance: master
    connections: dict = dataclasses.field(default_factory=dict)  # instance: {pin: net, or "" for .pin()}


def signal_pins(master):
    """{pin: "I", "O" or "B"} of a master's schematic, leaving out the special nets."""
    subcircuit = cdl.schematic(master)
    return {port: subcircuit.directions.get(port, "B") for port in subcircuit.ports if port not in SPECIAL}


def check_connections(netlist, pins=None):
    """Refuse a signal pin of an instance left open or unknown to its master, and a net that is read but has no
    driver or has two."""
    if pins is None:
        pins = {}
        for master in sorted(set(netlist.instances.values())):
            try:
                pins[master] = signal_pins(master)
            except InputError as error:
                raise BlockError(f"no pins of master {master}: {error}") from None
    if unknown := sorted(set(netlist.instances.values()) - set(pins)):
        raise BlockError(f"no pins of master {', '.join(unknown)}")

    # Pins of each instance
    problems = []
    drivers, readers = {}, {}
    for port, direction in netlist.ports.items():
        (drivers if direction == "input" else readers).setdefault(port, []).append(f"port {port}")
    for instance, master in netlist.instances.items():
        given = netlist.connections.get(instance, {})
        directions = pins[master]
        if unknown := [pin for pin in given if pin not in directions]:
            problems.append(f"{instance} ({master}) has no signal pin {', '.join(unknown)}")
        if unconnected := [pin for pin in directions if not given.get(pin)]:
            problems.append(f"{instance} ({master}) leaves {', '.join(unconnected)} unconnected")
        for pin, net in given.items():
            if net and directions.get(pin) in ("I", "O"):
                (readers if directions[pin] == "I" else drivers).setdefault(net, []).append(f"{instance}.{pin}")
    if problems:
        raise BlockError("; ".join(problems))

    # Drivers of each net
    for net, names in readers.items():
        if net not in drivers:
            problems.append(f"net {net}, read by {', '.join(names)}, has no driver")
    for net, names in drivers.items():
        if len(names) > 1:
            problems.append(f"net {net} has {len(names)} drivers: {', '.join(names)}")
    if problems:
        raise BlockError("; ".join(problems))


def read_netlist(path=VERILOG, pins=None):
    """Ports, instances and their pins' nets of a flat structural Verilog module, with every signal pin
    connected and every net that is read driven; pins gives each master's signal pins, else its schematic."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BlockError(f"{path}: {error}") from None
    text = re.sub(r"//[^\n]*", "", text)
    body = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not body:
        raise BlockError(f"{path}: no module")
    ports = {}
    for direction, names in re.findall(r"\b(input|output)\s+([^;]+);", body[3]):
        for port in names.split(","):
            ports[port.strip()] = direction
    if listed := sorted(set(name.strip() for name in body[2].split(",")) ^ set(ports)):
        raise BlockError(f"{path}: ports without a direction or not in the header: {', '.join(listed)}")
    instances, connections = {}, {}
    for statement in body[3].split(";"):
        statement = " ".join(statement.split())
        if not statement or re.match(r"(input|output|wire)\b", statement):
            continue
        found = re.fullmatch(r"(\w+) (\w+) \((.*)\)", statement)
        if not found or not re.fullmatch(r"\s*(\.\w+\s*\(\s*\w*\s*\)\s*,?\s*)*", found[3]):
            raise BlockError(f"{path}: unparsed statement: {statement}")
        if found[2] in instances:
            raise BlockError(f"{path}: instance {found[2]} twice")
        given = re.findall(r"\.(\w+)\s*\(\s*(\w*)\s*\)", found[3])
        names = [pin for pin, _ in given]
        if twice := sorted({pin for pin in names if names.count(pin) > 1}):
            raise BlockError(f"{path}: {found[2]} ({found[1]}) gives pin {', '.join(twice)} twice")
        instances[found[2]] = found[1]
        connections[found[2]] = dict(given)
    if not instances:
        raise BlockError(f"{path}: no instance")
    netlist = Netlist(ports, instances, connections)
    try:
        check_connections(netlist, pins)
    except BlockError as error:
        raise BlockError(f"{path}: {error}") from None
    return netlist


# Placement

@dataclasses.dataclass
class Placed:
    instance: str
    master: str
    x: float  # lower-left corner of the placed outline, in um
    y: float
    mirrored: bool


@dataclasses.dataclass
class Plan:
    die: tuple  # (width, height) in um
    placed: list
    tap_columns: list  # x of each tap column's left edge, in um
    rows: list  # each row's masters, taps included
    strap_ma: float  # the most current on a Metal5 strap, from the rails check


def plan(netlist, rows=ROWS, sizes=None):
    """Rows of instances with a tap at both ends, every other row mirrored, checked by the rails check."""
    from axmel import cells

    rows = [list(row) for row in rows]
    named = [instance for row in rows for instance in row]
    if twice := sorted({instance for instance in named if named.count(instance) > 1}):
        raise BlockError(f"placed twice: {', '.join(twice)}")
    if unplaced := sorted(set(netlist.instances) - set(named)):
        raise BlockError(f"not placed: {', '.join(unplaced)}")
    if unknown := sorted(set(named) - set(netlist.instances)):
        raise BlockError(f"not in the netlist: {', '.join(unknown)}")
    masters = [[TAP, *(netlist.instances[instance] for instance in row), TAP] for row in rows]
    if sizes is None:
        sizes = {master: cells.generator(master).WIDTH for row in masters for master in row}
    strap_ma = rails.check_rows(masters, sizes=sizes)
    width = sum(sizes[master] for master in masters[0])
    if any(abs(sum(sizes[master] for master in row) - width) > 1e-6 for row in masters):
        raise BlockError("rows of unequal width: the straps over the tap columns would miss a tap")
    height = template.SLICE_HEIGHT
    placed = []
    for number, (row, names) in enumerate(zip(masters, rows)):
        x = MARGIN_X
        y = MARGIN_Y + number * height
        for column, master in enumerate(row):
            if master == TAP:
                instance = f"TAP{number}_{0 if column == 0 else 1}"
            else:
                instance = names[column - 1]
            placed.append(Placed(instance, master, round(x, 3), round(y, 3), number % 2 == 1))
            x += sizes[master]
    taps = [MARGIN_X, round(MARGIN_X + width - sizes[TAP], 3)]
    die = (round(width + 2 * MARGIN_X, 3), round(len(rows) * height + 2 * MARGIN_Y, 3))
    return Plan(die, placed, taps, masters, strap_ma)


def rail_y(plan_, number, rail):
    """The middle of a rail of a row, in block um."""
    middle = sum(rail) / 2
    base = MARGIN_Y + number * template.SLICE_HEIGHT
    return round(base + (template.SLICE_HEIGHT - middle if number % 2 else middle), 3)


def pin_boxes(netlist, plan_):
    """{port: (metal, x0, y0, x1, y1)}: inputs on the left edge, outputs on the right, spread over the rows on
    Metal3 tracks, and each special net at the top end of one of its straps."""
    from axmel.cells import cml_tap

    width, height = plan_.die
    boxes = {}
    for direction, x0 in (("input", 0.0), ("output", width - PIN_LENGTH)):
        ports = [port for port, its in netlist.ports.items() if its == direction]
        first = MARGIN_Y + template.PIN_TRACK_OFFSET + 4 * template.PIN_TRACK_PITCH
        for k, port in enumerate(ports):
            y = round(first + k * PIN_PITCH, 3)
            if y + PIN_WIDTH / 2 > height - MARGIN_Y:
                raise BlockError(f"no room for {len(ports)} {direction} pins on the block's side")
            boxes[port] = (PIN_METAL, x0, round(y - PIN_WIDTH / 2, 3), x0 + PIN_LENGTH, round(y + PIN_WIDTH / 2, 3))
    left = plan_.tap_columns[0]
    top = (height - MARGIN_Y / 2, height)
    for net, (x0, x1) in (("VSS", cml_tap.VSS_STRAP), ("VDD", cml_tap.VDD_STRAP)):
        boxes[net] = (SUPPLY_STRAP_METAL, left + x0, top[0], left + x1, top[1])
    x0, x1 = cml_tap.BIAS_STRAP
    for net, column in zip(BIAS_OF_COLUMN, plan_.tap_columns):
        boxes[net] = (BIAS_STRAP_METAL, column + x0, top[0], column + x1, top[1])
    return {port: tuple(round(value, 3) if isinstance(value, float) else value for value in box)
            for port, box in boxes.items()}


def placement_tcl(netlist, plan_):
    """OpenROAD Tcl that sets the die, places every instance and the block's pins, and draws the special nets."""
    from axmel import draw
    from axmel.cells import cml_tap

    width, height = plan_.die
    lines = ["# Generated by `axmel build block` from flow/mcml_block.v and axmel/block.py; do not edit.",
             "set block [ord::get_db_block]",
             "set tech [[ord::get_db] getTech]",
             "proc dbu {value} { return [expr {round($value * [$::block getDbUnitsPerMicron])}] }",
             "proc layer {name} { return [$::tech findLayer $name] }",
             "",
             "# Die",
             f"$block setDieArea [odb::new_Rect 0 0 [dbu {width}] [dbu {height}]]",
             "",
             "# Rows, every other one mirrored about x"]
    for one in plan_.placed:
        cell = f" -cell {one.master}" if one.master == TAP else ""
        lines.append(f"place_inst -name {one.instance}{cell} -location {{{one.x} {one.y}}} "
                     f"-orientation {'MX' if one.mirrored else 'R0'} -status FIRM")
    lines += ["", "# Special nets, joined to the cells' pins of the same name"]
    for net, use in SPECIAL.items():
        lines += [f"set net [odb::dbNet_create $block {net}]", "$net setSpecial", f"$net setSigType {use}"]
        kind = {"POWER": " -power", "GROUND": " -ground"}.get(use, "")
        lines.append(f"add_global_connection -net {net} -pin_pattern {{^{net}$}}{kind}")
    lines.append("global_connect")

    lines += ["", "# Supply straps on Metal5 over every tap column, continuing the taps' Metal5 pins"]
    for net in ("VSS", "VDD"):
        strap = cml_tap.VSS_STRAP if net == "VSS" else cml_tap.VDD_STRAP
        lines.append(f"set wire [odb::dbSWire_create [$block findNet {net}] ROUTED]")
        for column in plan_.tap_columns:
            lines.append(f"odb::dbSBox_create $wire [layer {SUPPLY_STRAP_METAL}] [dbu {column + strap[0]:.3f}] 0 "
                         f"[dbu {column + strap[1]:.3f}] [dbu {height}] STRIPE")

    lines += ["", "# Bias straps on Metal4 in the taps' free column, with a stack down to each row's rail; the router",
              "# takes a via of one cut layer only, so the stack is two"]
    half_pad, half_cut = draw.PAD / 2, draw.VIA / 2
    for bottom, cut, top in STACK:
        lines.append(f"set via({cut}) [odb::dbVia_create $block bias_{cut.lower()}]")
        for layer, half in ((bottom, half_pad), (cut, half_cut), (top, half_pad)):
            lines.append(f"odb::dbBox_create $via({cut}) [layer {layer}] [dbu -{half}] [dbu -{half}] [dbu {half}] "
                         f"[dbu {half}]")
    for net, column in zip(BIAS_OF_COLUMN, plan_.tap_columns):
        x0, x1 = column + cml_tap.BIAS_STRAP[0], column + cml_tap.BIAS_STRAP[1]
        lines += [f"set wire [odb::dbSWire_create [$block findNet {net}] ROUTED]",
                  f"odb::dbSBox_create $wire [layer {BIAS_STRAP_METAL}] [dbu {x0:.3f}] 0 [dbu {x1:.3f}] "
                  f"[dbu {height}] STRIPE"]
        for number in range(len(plan_.rows)):
            for _, cut, _ in STACK:
                lines.append(f"odb::dbSBox_create $wire $via({cut}) [dbu {(x0 + x1) / 2:.3f}] "
                             f"[dbu {rail_y(plan_, number, BIAS_RAILS[net])}] STRIPE")

    lines += ["", "# Block pins"]
    for port, (metal, x0, y0, x1, y1) in pin_boxes(netlist, plan_).items():
        if port in SPECIAL:
            direction = "INOUT" if SPECIAL[port] != "ANALOG" else "INPUT"
            lines += [f"set term [odb::dbBTerm_create [$block findNet {port}] {port}]",
                      f"$term setSigType {SPECIAL[port]}", f"$term setIoType {direction}", "$term setSpecial"]
        else:
            lines.append(f"set term [$block findBTerm {port}]")
        lines += ["set pin [odb::dbBPin_create $term]",
                  f"odb::dbBox_create $pin [layer {metal}] [dbu {x0}] [dbu {y0}] [dbu {x1}] [dbu {y1}]",
                  "$pin setPlacementStatus FIRM"]
    return "\n".join(lines) + "\n"


# The block's GDS

def platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise BlockError("FLOW_HOME is not set; it names OpenROAD-flow-scripts' flow folder")
    folder = Path(home) / "platforms" / "ihp-sg13g2"
    if not (folder / "lef" / "sg13g2_tech.lef").is_file():
        raise BlockError(f"the flow has no ihp-sg13g2 platform under {home}")
    return folder


def merge(def_path, cells_gds, lefs, out, map_file):
    """The routed DEF read by KLayout, with each placed cell taken from the cells' GDS as it was built."""
    import klayout.db as db

    from axmel import kit

    config = db.LEFDEFReaderConfiguration()
    config.map_file = str(map_file)
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    options = db.LoadLayoutOptions()
    options.lefdef_config = config
    routed = db.Layout()
    try:
        routed.read(str(def_path), options)
    except RuntimeError as error:
        raise BlockError(f"{def_path}: KLayout can't read it ({error})") from None
    tops = routed.top_cells()
    if len(tops) != 1 or tops[0].name != NAME:
        raise BlockError(f"{def_path}: top cells {[cell.name for cell in tops]}, not {NAME}")
    source = tops[0]

    layout = kit.read_gds(cells_gds, BlockError)
    if abs(layout.dbu - routed.dbu) > 1e-12:
        raise BlockError(f"{cells_gds}: database unit {layout.dbu} against the DEF's {routed.dbu}")
    if layout.has_cell(NAME):
        raise BlockError(f"{cells_gds}: already holds a cell {NAME}")
    top = layout.create_cell(NAME)

    # Wires, special wires and pins of the top
    top.copy_shapes(source)

    # Each cell as built, and each via as the DEF defines it
    placed, copied = set(), {}
    for instance in source.each_inst():
        name = instance.cell.name
        if layout.has_cell(name) and name in {Path(path).stem for path in lefs}:
            target = layout.cell(name)
            placed.add(name)
        elif instance.cell_index in copied:
            target = copied[instance.cell_index]
        else:
            target = copied[instance.cell_index] = layout.create_cell(name)
            target.copy_tree(instance.cell)
        array = instance.cell_inst.dup()
        array.cell_index = target.cell_index()
        top.insert(array)
    if not placed:
        raise BlockError(f"{def_path}: no cell of {cells_gds} is placed")

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    files.replace_all({out: lambda part: layout.write(str(part), options)})
    return sorted(placed)


# The flow

@dataclasses.dataclass
class Route:
    violations: int
    wire_um: float
    vias: int
    iterations: int


def read_route(log_text, report_text):
    """The detailed router's last count of violations, wire length and vias, from its log, and the violations
    that its report lists; the two counts must agree."""
    counts = re.findall(r"Number of violations = (\d+)\.", log_text)
    wires = re.findall(r"^Total wire length = ([\d.]+) um\.", log_text, re.M)
    vias = re.findall(r"^Total number of vias = (\d+)\.", log_text, re.M)
    if not counts or not wires or not vias:
        raise BlockError("the router's log has no count of violations, wire length or vias")
    if "Complete detail routing" not in log_text:
        raise BlockError("the router's log does not end its detailed routing")
    listed = len(re.findall(r"^\s*violation type:", report_text, re.M))
    if listed != int(counts[-1]):
        raise BlockError(f"the router's log counts {counts[-1]} violations and its report lists {listed}")
    return Route(int(counts[-1]), float(wires[-1]), int(vias[-1]), len(counts))


def def_wiring(text):
    """Wire length in um and via count of a DEF's regular nets, summed from their routed paths, as a second
    measure of the router's own totals. Patches (RECT) add neither, and every via name after a point counts."""
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    body = re.search(r"^NETS \d+ ;(.*?)^END NETS", text, re.M | re.S)
    if not units or not body or int(units[1]) == 0:
        raise BlockError("the DEF has no units or no NETS section")
    length, vias = 0, 0
    for statement in body[1].split(";"):
        for path in re.split(r"\+ (?:ROUTED|FIXED|COVER|NOSHIELD)|\bNEW\b", statement)[1:]:
            # The net's next attribute (+ USE and the like) ends its last path
            path = " ".join(re.split(r"\s\+\s", path)[0].split())
            wire, cuts = path_wiring(path)
            length += wire
            vias += cuts
    return length / int(units[1]), vias


def path_wiring(path):
    """Length in DEF units and via count of one routed path: a layer, then points, each of which a via may follow
    (with an orientation), and the keywords TAPER, TAPERRULE, STYLE, MASK, VIRTUAL and RECT."""
    words = iter(re.findall(r"\([^()]*\)|[^\s()]+|[()]", path)[1:])
    length, vias, last, joined, after_via = 0, 0, None, True, False
    for word in words:
        point = re.fullmatch(r"\(\s*(-?\d+|\*)\s+(-?\d+|\*)(?:\s+-?\d+)?\s*\)", word)
        if point:
            if last is None and "*" in (point[1], point[2]):
                raise BlockError(f"a DEF path starts with '*': {path}")
            here = (last[0] if point[1] == "*" else int(point[1]), last[1] if point[2] == "*" else int(point[2]))
            if last is not None and joined:
                length += abs(here[0] - last[0]) + abs(here[1] - last[1])
            last, joined, after_via = here, True, False
        elif word == "RECT":
            if not re.fullmatch(r"\((?:\s+-?\d+){4}\s*\)", next(words, "")):
                raise BlockError(f"unparsed DEF path: {path}")
        elif word == "VIRTUAL":
            joined = False
        elif word in ("MASK", "STYLE", "TAPERRULE"):
            if next(words, None) is None:
                raise BlockError(f"unparsed DEF path: {path}")
        elif word == "TAPER" or (after_via and word in ORIENTATIONS):
            after_via = False
        elif last is not None and re.fullmatch(r"[A-Za-z_][^\s()*;]*", word):
            vias += 1
            after_via = True
        else:
            raise BlockError(f"unparsed DEF path: {path}")
    if last is None:
        raise BlockError(f"unparsed DEF path: {path}")
    return length, vias


def agree(route, wire_um, vias):
    """Refuse router totals that the DEF's own paths do not give."""
    if abs(wire_um - route.wire_um) > max(1.0, WIRE_TOLERANCE * wire_um) or vias != route.vias:
        raise BlockError(f"the DEF holds {wire_um:.1f} um of wire and {vias} vias, the router's log "
                         f"{route.wire_um:g} um and {route.vias}")


def build(out=OUT):
    """Plan, route and merge the block; fails on any router violation. The last build's folder is cleared first,
    and a failed build leaves no DEF or GDS."""
    folder = Path(out)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    try:
        return run(folder)
    except BaseException:
        # Drop this run's DEF and GDS, which signoff would take for a good block; the logs and the ODB stay to
        # show the failure
        for name in (f"{NAME}.def", f"{NAME}.gds"):
            (folder / name).unlink(missing_ok=True)
        raise


def run(folder):
    """The build's steps, writing into folder."""
    from axmel import build as builder

    started = time.monotonic()

    def done(step):
        log(f"{step} ({time.monotonic() - started:.1f} s)")

    # Netlist first, so that an open pin fails before the cells are built
    netlist = read_netlist()
    done(f"read {VERILOG.name}: {len(netlist.instances)} instances, every signal pin connected")
    builder.build_cells(list(builder.cells.GENERATORS))
    done("cells built")
    layout = plan(netlist)
    (folder / "place.tcl").write_text(placement_tcl(netlist, layout))
    done(f"placed {len(layout.placed)} instances in {len(layout.rows)} rows, die {layout.die[0]:g} x "
         f"{layout.die[1]:g} um; rails check passed, {layout.strap_ma:.2f} mA on the busiest strap")

    # Route
    if shutil.which("openroad") is None:
        raise BlockError("openroad is not on the PATH")
    kit_platform = platform()
    masters = sorted({one.master for one in layout.placed})
    lefs = [ROOT / "build" / "lef" / f"{master}.lef" for master in masters]
    env = dict(os.environ, TECH_LEF=str(kit_platform / "lef" / "sg13g2_tech.lef"),
               CELL_LEFS=" ".join(str(path) for path in lefs), BLOCK_VERILOG=str(VERILOG), BLOCK_SDC=str(SDC),
               ROUTE_SEED=str(SEED), ROUTE_ITERATIONS=str(ROUTE_ITERATIONS))
    log_path = folder / "route.log"
    routing = time.monotonic()
    with open(log_path, "w") as stream:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPT)], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT, check=False)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BlockError(f"openroad exited with {result.returncode}; see {log_path}:\n{tail}")
    try:
        report = (folder / "route_drc.rpt").read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"the router wrote no violation report ({error})") from None
    route = read_route(text, report)
    done(f"routed in {time.monotonic() - routing:.1f} s: {route.violations} violations after {route.iterations} "
         f"iterations, {route.wire_um:g} um of wire, {route.vias} vias")
    if route.violations:
        raise BlockError(f"the router left {route.violations} violations; see {folder / 'route_drc.rpt'}")
    wire_um, vias = def_wiring((folder / f"{NAME}.def").read_text(errors="replace"))
    agree(route, wire_um, vias)
    done(f"the DEF's paths agree: {wire_um:.1f} um of wire, {vias} vias")

    # Merge and check
    placed = merge(folder / f"{NAME}.def", ROOT / "build" / "core.gds",
                   [kit_platform / "lef" / "sg13g2_tech.lef", *lefs], folder / f"{NAME}.gds",
                   kit_platform / "sg13g2.map")
    done(f"merged {os.path.relpath(folder / f'{NAME}.gds', ROOT)} with {', '.join(placed)}")
    return 0
