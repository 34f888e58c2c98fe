"""Signoff on some cells"""

import json
import shutil
import subprocess
from pathlib import Path

from axmel import InputError, kit

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mcml.toml"
REPORT = ROOT / "build" / "signoff" / "mcml" / "report.json"
# Folder of the cells that `axmel check drc` judges, relative to the project
CHECKED = "build/check/gds"


class CheckError(InputError):
    """Signoff could not judge the cells."""


def split(gds, folder):
    """Write each library cell that a GDS file holds, at any level, with its subcells to folder/CELL.gds, and
    give their names. Files left in the folder by an earlier run are removed first."""
    from axmel.cells import GENERATORS

    import klayout.db as db

    layout = kit.read_gds(gds, CheckError)
    found = sorted(cell.name for cell in layout.each_cell() if cell.name in GENERATORS)
    if not found:
        raise CheckError(f"{gds}: holds no cell of the library")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.gds"):
        old.unlink()
    for name in found:
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.clear_cells()
        options.add_cell(layout.cell(name).cell_index())
        layout.write(str(folder / f"{name}.gds"), options)
    return found


def run_signoff(check, variables=None):
    if shutil.which("signoff") is None:
        raise CheckError("signoff is not on the PATH")
    REPORT.unlink(missing_ok=True)
    command = ["signoff", "run", CONFIG, "--only", check]
    for key, value in (variables or {}).items():
        command += ["-D", f"{key}={value}"]
    print(f"axmel: {' '.join(command)}", flush=True)
    subprocess.run(command, cwd=ROOT, check=False)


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


def report_cells(check, names, variables=None):
    run_signoff(check, variables)
    found = items(REPORT, check, names)
    for status, name, text in found:
        print(f"{status:6} {check} {name}: {text}")
    failed = [name for status, name, _ in found if status != "pass"]
    print(f"axmel: {check} {'failed for ' + ', '.join(failed) if failed else 'passed'} ({len(found)} items)")
    return 1 if failed else 0


def drc(gds):
    """Signoff's drc on exactly the cells of a GDS file, through the layout folder that the configuration takes
    from its variable gds."""
    names = split(gds, ROOT / CHECKED)
    return report_cells("drc", names, {"gds": CHECKED})


def lvs(cell):
    return report_cells("lvs", [cell])
