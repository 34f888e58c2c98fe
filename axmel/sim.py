"""Benches through signoff sim"""

import shutil
import subprocess
import tomllib
from pathlib import Path

from axmel import InputError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mcml.toml"
PENDING = ROOT / "signoff" / "pending"


class SimError(InputError):
    """A bench run that can't be set up."""


def benches_of(cell, config=ROOT / CONFIG):
    """The [[bench]] entries of the configuration that hold the cell, by name."""
    config = Path(config)
    try:
        entries = tomllib.loads(config.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimError(f"{config}: {error}") from None
    found = []
    for entry in entries:
        if "name" not in entry:
            raise SimError(f"{config}: a [[bench]] has no name")
        held = entry.get("cell", [])
        if cell in ([held] if isinstance(held, str) else held):
            found.append(entry["name"])
    return found


def command(cell, corners, schematic=False, config=ROOT / CONFIG):
    """The signoff sim command line for the cell's benches."""
    benches = benches_of(cell, config)
    if not benches:
        raise SimError(f"no [[bench]] of {CONFIG} holds {cell}")
    line = ["signoff", "sim", CONFIG, *benches, "--out", f"build/sim/{cell}"]
    if corners:
        line += ["--corner", ",".join(dict.fromkeys(corners))]
    if schematic:
        line.append("--schematic")
    return line


def main(cell, corners=None, schematic=False):
    line = command(cell, corners, schematic)
    if shutil.which("signoff") is None:
        raise SimError("signoff is not on the PATH")
    print(f"axmel: {' '.join(line)}", flush=True)
    return subprocess.run(line, cwd=ROOT, check=False).returncode


def pending_row(key, path=PENDING):
    """The reason of one row of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SimError(f"{path}: {error.strerror or error}") from None
    for line in lines:
        name, _, reason = line.partition(" ")
        if name == key:
            return reason.strip()
    raise SimError(f"{path} has no row {key}")


def not_built(name):
    """A command of the architecture that is not built yet: say so with its pending row, and fail."""
    key = f"axmel:command:{name}"
    raise InputError(f"axmel {name} is not built yet; signoff/pending lists it as {key}: {pending_row(key)}")
