"""Second simulation of mcml_msff's setup"""

import concurrent.futures
import os
import re
import subprocess
from pathlib import Path

import pytest

from axmel import liberty, spice

ROOT = Path(__file__).resolve().parent.parent
DECK = Path(__file__).parent / "cases" / "msff_setup_second.sp"
LIBRARY = ROOT / "lib" / f"{liberty.library_name('typ', 1.2, 25)}.lib"
HIGH = 1.2
LOW = spice.VRB_SHARE * HIGH
CLOCK_NS = 2.5
RELAXED_NS = 1.0
BRACKET_NS = (0.080, 0.280)
STEPS = 7
PUSH = 0.10
SETTLED = 0.10
AGREEMENT = 0.05
NAMES = ("tck", "tdata", "tq", "tqb", "tm", "tmb", "qend", "qbend", "mend", "mbend")


def liberty_setup(rising):
    """The committed typical Liberty's setup of D at 20 ps on both pins, in ns."""
    cell = liberty.read(LIBRARY).one("cell", "mcml_msff")
    pin = cell.one("pin", "D")
    timing = next(group for group in pin.all("timing") if group.attributes.get("timing_type") == "setup_rising")
    return timing.one("rise_constraint" if rising else "fall_constraint").numbers("values")[0]


def liberty_load():
    """The committed typical Liberty's max_capacitance of mcml_msff's Q, in fF."""
    cell = liberty.read(LIBRARY).one("cell", "mcml_msff")
    return cell.one("pin", "Q").numbers("max_capacitance")[0] * 1e3


def simulate(folder, netlist, rising, setup_ns, middle, load_ff):
    """One race in its own folder; its measurements by name, in seconds and volts."""
    ngspice, models, osdi = spice.tools()
    low, high = (LOW, HIGH) if rising else (HIGH, LOW)
    edges = {"q_edge": "rise", "qb_edge": "fall", "m_edge": "rise", "mb_edge": "fall"}
    if not rising:
        edges = {key: "fall" if value == "rise" else "rise" for key, value in edges.items()}
    text = DECK.read_text().format(models=models, netlist=netlist[0], bias_netlist=netlist[1], setup_ns=setup_ns,
                                   d_at_ns=CLOCK_NS - setup_ns, d_from=low, d_to=high, middle=f"{middle:.5f}",
                                   low=f"{LOW:.4f}", input_middle=f"{(LOW + HIGH) / 2:.4f}", load_ff=f"{load_ff:g}",
                                   **edges)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(f"osdi '{path}'\n" for path in osdi))
    (folder / "race.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", "race.sp"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    found = dict(re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", done.stdout, re.M))
    missing = [name for name in NAMES if name not in found]
    assert done.returncode == 0 and not missing, f"{folder}: ngspice {done.returncode}, missing {missing}"
    return {name: float(found[name]) for name in NAMES}


def delays(run):
    return {"q": run["tq"] - run["tck"], "qb": run["tqb"] - run["tck"],
            "m": run["tm"] - run["tdata"], "mb": run["tmb"] - run["tdata"]}


def setup_edge(folder, netlist, rising, load_ff):
    """The least setup that keeps every output's end and push-out within the characteriser's rule, by
    bisection."""
    first = simulate(folder / "levels", netlist, rising, RELAXED_NS, 1.0, load_ff)
    middle = (first["qend"] + first["qbend"]) / 2
    swing = abs(first["qend"] - first["qbend"])
    relaxed = simulate(folder / "relaxed", netlist, rising, RELAXED_NS, middle, load_ff)
    allowed = delays(relaxed)

    def passes(setup_ns):
        run = simulate(folder / f"race_{setup_ns * 1e3:.3f}", netlist, rising, setup_ns, middle, load_ff)
        ends = all(abs(run[f"{pin}end"] - relaxed[f"{pin}end"]) <= SETTLED * swing for pin in ("q", "qb", "m", "mb"))
        return ends and all(delay <= (1 + PUSH) * allowed[pin] for pin, delay in delays(run).items())

    low, high = BRACKET_NS
    assert not passes(low) and passes(high), f"the bracket {BRACKET_NS} ns does not hold the edge"
    for _ in range(STEPS):
        middle_ns = (low + high) / 2
        if passes(middle_ns):
            high = middle_ns
        else:
            low = middle_ns
    return high, allowed


def test_setup_agrees_with_a_second_simulation(tmp_path):
    load_ff = liberty_load()
    print(f"mcml_msff's setup at 20 ps and {load_ff:g} fF, the Liberty's max_capacitance: the committed typical "
          "Liberty against decks written apart")
    netlist = spice.signoff_extract(["mcml_msff", "cml_bias"])
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = dict(zip((True, False), pool.map(
            lambda rising: setup_edge(tmp_path / str(rising), netlist, rising, load_ff), (True, False))))
    for rising, (second, allowed) in found.items():
        stated = liberty_setup(rising)
        print(f"  D {'rising' if rising else 'falling'}: Liberty {stated * 1e3:.1f} ps, second simulation "
              f"{second * 1e3:.1f} ps; relaxed delays "
              + ", ".join(f"{pin} {value * 1e12:.1f} ps" for pin, value in allowed.items()))
        assert stated == pytest.approx(second, rel=AGREEMENT)
