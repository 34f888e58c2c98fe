"""ngspice layer"""

import bisect
import dataclasses
import math
import os
import re
import shutil
import string
import subprocess
import sys
import threading
import tomllib
from pathlib import Path

from axmel import InputError, cdl, kit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LIMITS = ROOT / "signoff" / "mcml.limits.toml"
CONFIG = "signoff/mcml.toml"
EXTRACTED = ROOT / "build" / "extracted"

OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
LOG = "ngspice.log"
# ngspice exits 0 after most of these, and may print them in the middle of a progress line
FAILED = re.compile(r".*\b(error|fatal|aborted|singular matrix|no convergence)\b.*", re.IGNORECASE)
# Crash guard only: every bench passes its own
TIMEOUT = 600

# The bias fixture: cml_bias, with IREF from a supply of its own, so that a cell's VDD carries its own current alone
BIAS_CELL = "cml_bias"
IREF_CURRENT = 2e-6

# The study's fixture: a mirror of the conventional latch's tail, 200 uA for each latch
TAIL_CURRENT = 200e-6
BIAS_SCHEMATIC = cdl.CELLS / "mcml_latch.cdl"

# CML levels, as the fixtures of signoff/mcml.toml state them: an input swings from VRB (VRB_SHARE x VDD) to VDD,
# and an output reads as 1 above VDD - LOWEST_ONE and as 0 under VDD - HIGHEST_ZERO
VRB_SHARE = 0.68
LOWEST_ONE = 0.12
HIGHEST_ZERO = 0.28

PRINTING = threading.Lock()


class SpiceError(InputError):
    """A run that could not be set up, made or read."""


def say(text):
    """Print one line whole, while other threads print theirs."""
    with PRINTING:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()


# Corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float


PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPREADS = ("typ", "bcs", "wcs")


def read_corners(path=LIMITS):
    """The specification's corners, by name, with the kit's model sections for each."""
    path = Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpiceError(f"{path}: {error}") from None
    found = {}
    for entry in limits.get("corner", []):
        try:
            name, process, vdd, temp = entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])
        except (KeyError, TypeError, ValueError) as error:
            raise SpiceError(f"{path}: a corner lacks or garbles {error}") from None
        if name in found:
            raise SpiceError(f"{path}: corner {name} given twice")
        res, cap = entry.get("res", "typ"), entry.get("cap", "typ")
        if process not in PROCESSES or res not in SPREADS or cap not in SPREADS:
            raise SpiceError(f"{path}: corner {name} has process {process}, res {res}, cap {cap}")
        found[name] = Corner(name, f"mos_{process}", f"res_{res}", f"cap_{cap}", vdd, temp)
    if not found:
        raise SpiceError(f"{path}: no corner")
    return found


def chosen_corners(names=None, path=LIMITS):
    """The corners named, in order and once each, or every corner of the specification."""
    known = read_corners(path)
    if unknown := [name for name in names or [] if name not in known]:
        raise SpiceError(f"unknown corner {unknown[0]}; the corners are {', '.join(known)}")
    return [known[name] for name in dict.fromkeys(names or known)]


def corner_lines(corner, models):
    """The deck header of a corner: the kit's model sections, its temperature and its supply."""
    return [f'.lib "{models}/cornerMOSlv.lib" {corner.mos}',
            f'.lib "{models}/cornerRES.lib" {corner.res}',
            f'.lib "{models}/cornerCAP.lib" {corner.cap}',
            f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}"]


def tools():
    """ngspice, the kit's model folder and its OSDI files."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on the PATH")
    folder = kit.kit_root() / "libs.tech" / "ngspice"
    models, osdi = folder / "models", [folder / "osdi" / name for name in OSDI]
    for path in [models / "cornerMOSlv.lib", models / "cornerRES.lib", models / "cornerCAP.lib"] + osdi:
        if not path.is_file():
            raise SpiceError(f"kit file {path} is missing")
    return ngspice, models, osdi


# Deck templates

def fill(name, folder=BENCHES, **fields):
    """The deck of benches/NAME.sp with its $fields filled. A list fills as one line each. A field that the
    template names and is not given, or one given and not named, fails."""
    path = Path(folder) / f"{name}.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror or error}") from None
    template = string.Template(text)
    if not template.is_valid():
        raise SpiceError(f"{path}: a $ that names no field")
    named = set(template.get_identifiers())
    if missing := sorted(named - set(fields)):
        raise SpiceError(f"{path}: no value for ${missing[0]}")
    if unused := sorted(set(fields) - named):
        raise SpiceError(f"{path}: names no ${unused[0]}")
    values = {key: "\n".join(map(str, value)) if isinstance(value, (list, tuple)) else value
              for key, value in fields.items()}
    return template.substitute(values)


# Bias fixture

def reference_tail(schematic=BIAS_SCHEMATIC):
    """The conventional latch's tail, which the mirror that sets VBN copies."""
    tail = cdl.read(schematic, "mcml_latch").device("XMTAIL")
    if tail.model != "sg13_lv_nmos":
        raise SpiceError(f"{tail.name} of mcml_latch is {tail.model}, not sg13_lv_nmos")
    return tail


def mirror(tail, latches=1):
    """The diode-connected copy of a tail, sized for the tails of some latches."""
    return (f"XMREF vbn vbn vss vss {tail.model} w={tail.size('w'):g}u l={tail.size('l'):g}u ng={tail.count('ng')} "
            f"m={tail.count('m') * latches}")


def bias_mirror(latches, schematic=BIAS_SCHEMATIC):
    """The mirror that sets VBN for the tails of some latches."""
    return mirror(reference_tail(schematic), latches)


def swing(vdd):
    """An input's swing at a supply: VDD - VRB."""
    return (1 - VRB_SHARE) * vdd


def bias_lines(ports, supply="vbias"):
    """cml_bias setting VBN and VRB, with IREF and its VDD from a supply of their own; ports are cml_bias's own,
    in the order its netlist gives them."""
    nets = {"IREF": "iref", "VBN": "vbn", "VRB": "vrb", "VDD": supply, "VSS": "vss"}
    return [f"VBIAS {supply} 0 {{vdd}}",
            f"IIREF {supply} iref {IREF_CURRENT * 1e6:g}u",
            instance("XBIAS", BIAS_CELL, ports, nets)]


# Runner

def check_log(text, where=LOG):
    if not text.strip():
        raise SpiceError(f"{where}: empty log")
    if match := FAILED.search(text):
        raise SpiceError(f"{where}: {match[0].strip()}")


def run(folder, text, ngspice, osdi, deck, output, timeout=TIMEOUT):
    """Run one deck in batch mode in its own folder, with one thread, and give the path of its output. A time-out,
    an error in the log, a non-zero exit or no output fails. The folder keeps the deck and a .spiceinit with the
    OSDI loads, so `ngspice -b DECK` there runs it again by hand."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (LOG, output):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    (folder / deck).write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / LOG, "w") as log:
        try:
            completed = subprocess.run([ngspice, "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       env=environment, timeout=timeout, check=False)
        except subprocess.TimeoutExpired:
            raise SpiceError(f"{folder}: ngspice ran past the {timeout} s crash guard") from None
    check_log((folder / LOG).read_text(), folder / LOG)
    if completed.returncode:
        raise SpiceError(f"ngspice exited with {completed.returncode}, see {folder / LOG}")
    if not (folder / output).is_file():
        raise SpiceError(f"{folder / output}: ngspice wrote no output")
    return folder / output


# Runs under signoff

def signoff_run(environment):
    """(corner, vdd, header lines, netlists, folder) of one run of a [[bench]] command under `signoff run` or
    `signoff sim`."""
    names = ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    if missing := [name for name in names if not environment.get(name)]:
        raise SpiceError(f"signoff did not set {', '.join(missing)}")
    try:
        vdd = float(environment["SIGNOFF_VDD"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD is {environment['SIGNOFF_VDD']!r}") from None
    netlists = [Path(path).resolve() for path in environment["SIGNOFF_NETLIST"].split()]
    header = [f'.include "{Path(environment["SIGNOFF_HEADER"]).resolve()}"']
    return environment["SIGNOFF_CORNER"], vdd, header, netlists, Path(environment["SIGNOFF_DIR"]).resolve()


# Extracted netlists

def signoff_extract(cells, config=CONFIG):
    """The netlists that `signoff extract` writes for some cells, fresh."""
    if shutil.which("signoff") is None:
        raise SpiceError("signoff is not on the PATH, and the netlists come from `signoff extract`")
    paths = [EXTRACTED / f"{cell}.spice" for cell in cells]
    for path in paths:
        path.unlink(missing_ok=True)
    command = ["signoff", "extract", config, *cells]
    say(f"axmel: {' '.join(command)}")
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT, check=False)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{' '.join(command)} ran past the {TIMEOUT} s crash guard") from None
    if completed.returncode:
        last = (completed.stdout + completed.stderr).strip().splitlines()[-1:] or ["no output"]
        raise SpiceError(f"{' '.join(command)} exited with {completed.returncode}: {last[0]}")
    if missing := [str(path) for path in paths if not path.is_file()]:
        raise SpiceError(f"{' '.join(command)} wrote no {' '.join(missing)}")
    return tuple(path.resolve() for path in paths)


def subcircuit_lines(paths, cell):
    """The lines of a subcircuit from .subckt to .ends, continuations joined, from the first netlist that has it."""
    for path in paths:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise SpiceError(f"{path}: {error.strerror or error}") from None
        lines = re.sub(r"\n\+", " ", text).splitlines()
        for start, line in enumerate(lines):
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                for end in range(start + 1, len(lines)):
                    if lines[end].split()[:1] and lines[end].split()[0].lower() == ".ends":
                        return lines[start:end + 1]
                raise SpiceError(f"{path}: .subckt {cell} has no .ends")
    raise SpiceError(f"no .subckt {cell} in {' '.join(str(path) for path in paths)}")


def subcircuit_ports(paths, cell):
    """The ports of a subcircuit as the netlists define it, in order."""
    return [word for word in subcircuit_lines(paths, cell)[0].split()[2:] if "=" not in word]


def instance(name, cell, ports, nets):
    """An X line that places a cell with its ports matched by name; every port needs a net and every net a port."""
    if sorted(port.upper() for port in ports) != sorted(nets):
        raise SpiceError(f"{cell} has ports {' '.join(ports)}, expected {' '.join(nets)}")
    return f"{name} {' '.join(nets[port.upper()] for port in ports)} {cell}"


# Output readers

def parse(text, names, where="output"):
    """{reading: value} from ngspice's print lines; every name must be there, finite and read once."""
    readings = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        name, equals, word = line.strip().partition(" = ")
        try:
            value = float(word)
        except ValueError:
            value = None
        if not equals or " " in name or value is None:
            raise SpiceError(f"{where}:{number}: unparsed line: {line!r}")
        if not math.isfinite(value):
            raise SpiceError(f"{where}:{number}: {name} is {word}")
        if name in readings:
            raise SpiceError(f"{where}:{number}: {name} read twice")
        readings[name] = value
    if not readings:
        raise SpiceError(f"{where}: no readings")
    if missing := [name for name in names if name not in readings]:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise SpiceError(f"{where}: no reading of {missing[0]}{more}")
    return readings


def read_waves(path, names, scale="time"):
    """{vector: values} from the table that wrdata writes, with a header line of the scale and vector names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror or error}") from None
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise SpiceError(f"{path}: empty")

    # Catch a last line cut within a number, which would still read as one
    if not text.endswith("\n"):
        raise SpiceError(f"{path}:{len(lines)}: cut off: {lines[-1]!r}")

    header = lines[0].split()
    if header != [scale] + list(names):
        raise SpiceError(f"{path}:1: vectors {' '.join(header)}, expected {scale} {' '.join(names)}")
    columns = [[] for _ in header]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            values = []
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise SpiceError(f"{path}:{number}: unparsed line: {line!r}")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise SpiceError(f"{path}: no waveform")
    return dict(zip(header, columns))


# Measurements

# Times within a femtosecond of a waveform's end are its end, since ns in a deck turn into s in the output
ROUNDING = 1e-15


class MeasureError(SpiceError):
    """A waveform that lacks what a measurement needs."""


def at_time(times, values, moment):
    """The waveform at moment, interpolated. A moment outside the waveform is an error."""
    if len(times) < 2 or not times[0] - ROUNDING <= moment <= times[-1] + ROUNDING:
        raise MeasureError(f"{moment * 1e9:.4f} ns lies outside the waveform")
    moment = min(max(moment, times[0]), times[-1])
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= moment:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = (moment - times[low]) / span if span > 0 else 1.0
    return values[low] + share * (values[high] - values[low])


def crossings(times, values, start, end):
    """[(time, rising)] of each sign change of a sampled waveform from start to end, interpolated."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if (before > 0) == (after > 0):
            continue
        moment = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
        if start <= moment < end:
            found.append((moment, after > 0))
    return found


def last_crossing(times, values, level, rising, start, end):
    """The last time from start to end at which the waveform crosses level in its direction."""
    found = None
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            moment = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= moment <= end:
                found = moment
    if found is None:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.4f} V "
                           f"from {start * 1e9:.4f} to {end * 1e9:.4f} ns")
    return found


def integral(times, values, start, end):
    """The trapezoid integral of a sampled waveform from start to end, interpolated at both ends."""
    def at(moment):
        index = min(max(bisect.bisect_right(times, moment), 1), len(times) - 1)
        before, after = times[index - 1], times[index]
        share = (moment - before) / (after - before) if after > before else 0.0
        return values[index - 1] + share * (values[index] - values[index - 1])

    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, end)
    points = [(start, at(start))] + [(times[i], values[i]) for i in range(first, last)] + [(end, at(end))]
    return sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(points, points[1:]))


def greatest(values):
    """The greatest of some values. None at all, or one that is no number, is an error."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the greatest of")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise MeasureError(f"not a number among {values}")
    return max(values)
