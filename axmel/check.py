"""Signoff's drc and lvs on the library, narrowed to some cells"""

import json
import shutil
import subprocess
from pathlib import Path

from axmel import InputError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mcml.toml"
REPORT = ROOT / "build" / "signoff" / "mcml" / "report.json"


class CheckError(InputError):
    """Signoff could not judge the cells."""


def library_cells(gds):
    """Names of the library's cells that a GDS file holds, at any level."""
    from axmel.cells import GENERATORS

    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{gds}: unreadable ({error})") from None
    found = sorted(cell.name for cell in layout.each_cell() if cell.name in GENERATORS)
    if not found:
        raise CheckError(f"{gds}: holds no cell of the library")
    return found


def run_signoff(check):
    if shutil.which("signoff") is None:
        raise CheckError("signoff is not on the PATH")
    REPORT.unlink(missing_ok=True)
    print(f"axmel: signoff run {CONFIG} --only {check}", flush=True)
    subprocess.run(["signoff", "run", CONFIG, "--only", check], cwd=ROOT, check=False)


def items(report, check, names):
    """[(status, name, text)] of a check's items for some cells, from a report.json."""
    try:
        checks = json.loads(Path(report).read_text())["checks"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CheckError(f"{report}: no readable report ({error})") from None
    if check not in checks:
        raise CheckError(f"{report}: no {check} section")
    found = []
    for item in checks[check].get("items", []):
        name = item.get("name", "")
        if name.split("/")[0] in names:
            found.append((item.get("status", "unknown"), name, item.get("text", "")))
    if missing := [name for name in names if not any(found_name.split("/")[0] == name for _, found_name, _ in found)]:
        raise CheckError(f"{check} judged no item of {', '.join(missing)}")
    return found


def report_cells(check, names):
    run_signoff(check)
    found = items(REPORT, check, names)
    for status, name, text in found:
        print(f"{status:6} {check} {name}: {text}")
    failed = [name for status, name, _ in found if status != "pass"]
    print(f"axmel: {check} {'failed for ' + ', '.join(failed) if failed else 'passed'} ({len(found)} items)")
    return 1 if failed else 0


def drc(gds):
    return report_cells("drc", library_cells(gds))


def lvs(cell):
    return report_cells("lvs", [cell])
