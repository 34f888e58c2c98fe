"""Liberty views"""

import dataclasses
import re
from pathlib import Path

from axmel import InputError

# Units of every file: ns, pF, V and nW. Energy tables are in pJ (pF x V^2).
TIME_UNIT = "1ns"
LOAD_UNIT = (1, "pf")
LEAKAGE_UNIT = "1nW"
DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
CONSTRAINT_TEMPLATE = "constraint_2x2"
PULSE_TEMPLATE = "pulse_1"


def library_name(corner, vdd, temp, prefix="mcml"):
    """The library's name, as the kit names its own: mcml_typ_1p20V_25C, mcml_fast_1p32V_m40C."""
    volts = f"{vdd:.2f}".replace(".", "p")
    degrees = f"{'m' if temp < 0 else ''}{abs(temp):g}"
    return f"{prefix}_{corner}_{volts}V_{degrees}C"


class LibertyError(InputError):
    """A Liberty file that can't be written or read."""


@dataclasses.dataclass
class Table:
    """Values over index_1, and index_2 where given: values[i][j]."""
    template: str
    index_1: list
    index_2: list = None
    values: list = None


@dataclasses.dataclass
class Timing:
    related: str
    kind: str
    sense: str = None
    tables: dict = dataclasses.field(default_factory=dict)


@dataclasses.dataclass
class Power:
    related: str
    rise: Table
    fall: Table


@dataclasses.dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = None
    function: str = None
    max_capacitance: float = None
    clock: bool = False
    timings: list = dataclasses.field(default_factory=list)
    powers: list = dataclasses.field(default_factory=list)


@dataclasses.dataclass
class Storage:
    """A latch or ff group: its two state names and its attributes in order."""
    kind: str
    names: tuple
    attributes: dict


@dataclasses.dataclass
class Cell:
    name: str
    area: float
    leakage: float
    states: list
    storage: list
    pins: list


@dataclasses.dataclass
class Library:
    name: str
    command: str
    vdd: float
    temp: float
    process: str
    slews: list
    loads: list
    constraint_slews: list
    pulse_slew: float
    cells: list


def number(value):
    """Six significant digits, enough for the rebuilt check's 1%."""
    text = f"{value:.6g}"
    if not re.fullmatch(r"-?\d+(\.\d+)?(e[-+]\d+)?", text):
        raise LibertyError(f"{value!r} is not a finite number")
    return text


def listed(values):
    return ", ".join(number(value) for value in values)


def table_lines(kind, table, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({table.template}) {{", f'{pad}  index_1 ("{listed(table.index_1)}");']
    if table.index_2 is not None:
        lines.append(f'{pad}  index_2 ("{listed(table.index_2)}");')
    rows = table.values if table.index_2 is not None else [table.values]
    if len(rows) != len(table.index_1 if table.index_2 is not None else [0]):
        raise LibertyError(f"{kind}: {len(rows)} rows for its index")
    for row in rows:
        if len(row) != len(table.index_2 if table.index_2 is not None else table.index_1):
            raise LibertyError(f"{kind}: a row of {len(row)} values")
    body = [f'"{listed(row)}"' for row in rows]
    lines.append(f"{pad}  values ( \\")
    lines += [f"{pad}    {text}{', \\' if at < len(body) - 1 else ' \\'}" for at, text in enumerate(body)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def pin_lines(pin):
    lines = ["    pin (%s) {" % pin.name, f"      direction : {pin.direction};"]
    if pin.clock:
        lines.append("      clock : true;")
    if pin.capacitance is not None:
        lines.append(f"      capacitance : {number(pin.capacitance)};")
    if pin.function:
        lines.append(f'      function : "{pin.function}";')
    if pin.max_capacitance is not None:
        lines.append(f"      max_capacitance : {number(pin.max_capacitance)};")
    lines += ['      related_power_pin : "VDD";', '      related_ground_pin : "VSS";']
    for timing in pin.timings:
        lines += ["      timing () {", f'        related_pin : "{timing.related}";']
        if timing.sense:
            lines.append(f"        timing_sense : {timing.sense};")
        lines.append(f"        timing_type : {timing.kind};")
        for kind, table in timing.tables.items():
            lines += table_lines(kind, table, 8)
        lines.append("      }")
    for power in pin.powers:
        lines += ["      internal_power () {", f'        related_pin : "{power.related}";']
        lines += table_lines("rise_power", power.rise, 8) + table_lines("fall_power", power.fall, 8)
        lines.append("      }")
    lines.append("    }")
    return lines


def cell_lines(cell):
    lines = ["  cell (%s) {" % cell.name, f"    area : {number(cell.area)};",
             f"    cell_leakage_power : {number(cell.leakage)};"]
    for when, value in cell.states:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {number(value)};", "    }"]
    lines += ["    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
              "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]
    for group in cell.storage:
        lines.append(f'    {group.kind} ("{group.names[0]}", "{group.names[1]}") {{')
        lines += [f'      {key} : "{value}";' for key, value in group.attributes.items()]
        lines.append("    }")
    for pin in cell.pins:
        lines += pin_lines(pin)
    lines.append("  }")
    return lines


def template_lines(library):
    slews, loads = listed(library.slews), listed(library.loads)
    constraint, pulse = listed(library.constraint_slews), number(library.pulse_slew)
    return [
        f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
        f"  power_lut_template ({ENERGY_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
        f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : related_pin_transition;",
        "    variable_2 : constrained_pin_transition;", f'    index_1 ("{constraint}");', f'    index_2 ("{constraint}");',
        "  }",
        f"  lu_table_template ({PULSE_TEMPLATE}) {{", "    variable_1 : related_pin_transition;",
        f'    index_1 ("{pulse}");', "  }",
    ]


def text(library):
    """The whole file. Thresholds are shares of each pin's own swing, since CML pins never reach the rails."""
    lines = [f"/* {library.name}: generated by `{library.command}`; do not edit */",
             f"library ({library.name}) {{",
             '  comment : "MCML cells for IHP SG13G2, characterised by axmel on the netlists of signoff extract";',
             "  delay_model : table_lookup;",
             f'  time_unit : "{TIME_UNIT}";',
             '  voltage_unit : "1V";',
             '  current_unit : "1mA";',
             f'  leakage_power_unit : "{LEAKAGE_UNIT}";',
             f"  capacitive_load_unit ({LOAD_UNIT[0]}, {LOAD_UNIT[1]});",
             '  pulling_resistance_unit : "1kohm";',
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;", f"  nom_voltage : {number(library.vdd)};", f"  nom_temperature : {number(library.temp)};",
             f"  operating_conditions ({library.process}) {{", "    process : 1;",
             f"    voltage : {number(library.vdd)};", f"    temperature : {number(library.temp)};", "  }",
             f"  default_operating_conditions : {library.process};",
             f"  voltage_map (VDD, {number(library.vdd)});", "  voltage_map (VSS, 0);"]
    lines += template_lines(library)
    for cell in library.cells:
        lines += cell_lines(cell)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(library, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(library))
    return path


# Reading, for the Verilog delays and the tests

@dataclasses.dataclass
class Group:
    kind: str
    name: str
    attributes: dict
    groups: list

    def all(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def one(self, kind, name=None):
        found = [group for group in self.groups if group.kind == kind and (name is None or group.name == name)]
        if len(found) != 1:
            raise LibertyError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name or 'any'}")
        return found[0]

    def numbers(self, key):
        value = self.attributes.get(key)
        if value is None:
            raise LibertyError(f"{self.kind} {self.name}: no {key}")
        try:
            return [float(word) for word in re.findall(r"[^\s,\"()\\]+", value)]
        except ValueError:
            raise LibertyError(f"{self.kind} {self.name}: {key} is not made of numbers") from None


TOKEN = re.compile(r'\s*(?:(/\*.*?\*/)|(\\\n)|("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))', re.S)


def parse(source, where="liberty"):
    """The top group of a Liberty text. Complex attributes keep their raw argument text."""
    tokens, position = [], 0
    while position < len(source):
        match = TOKEN.match(source, position)
        if not match or match.end() == position:
            if source[position:].strip():
                raise LibertyError(f"{where}: cannot read from {source[position:position + 40]!r}")
            break
        position = match.end()
        if match[1] or match[2]:
            continue
        tokens.append(match[3] or match[4] or match[5])
    if not tokens:
        raise LibertyError(f"{where}: empty")
    top, at = read_group(tokens, 0, where)
    if at != len(tokens):
        raise LibertyError(f"{where}: text after the library group")
    return top


def read_group(tokens, at, where):
    def peek(ahead=0):
        if at + ahead >= len(tokens):
            raise LibertyError(f"{where}: ends inside a group")
        return tokens[at + ahead]

    def take(wanted=None):
        nonlocal at
        token = peek()
        if wanted and token != wanted:
            raise LibertyError(f"{where}: {token!r} where {wanted!r} belongs")
        at += 1
        return token

    kind = take()
    take("(")
    arguments = []
    while peek() != ")":
        arguments.append(take().strip('"'))
        if peek() == ",":
            take(",")
    take(")")
    take("{")
    group = Group(kind, ", ".join(arguments), {}, [])
    while peek() != "}":
        key, following = peek(), peek(1)
        if following == ":":
            at += 2
            group.attributes[key] = take().strip('"')
            take(";")
        elif following == "(":
            if ")" not in tokens[at:]:
                raise LibertyError(f"{where}: {key}( is never closed")
            close = tokens.index(")", at)
            if close + 1 < len(tokens) and tokens[close + 1] == "{":
                child, at = read_group(tokens, at, where)
                group.groups.append(child)
            else:
                group.attributes[key] = " ".join(token for token in tokens[at + 2:close] if token != ",")
                at = close + 1
                if at < len(tokens) and tokens[at] == ";":
                    at += 1
        else:
            raise LibertyError(f"{where}: cannot read {key!r} in {kind}")
    take("}")
    return group, at


def read(path):
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as error:
        raise LibertyError(f"{path}: {error.strerror or error}") from None
    top = parse(source, str(path))
    if top.kind != "library":
        raise LibertyError(f"{path}: the top group is {top.kind}, not library")
    return top
