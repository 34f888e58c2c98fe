"""Latch sizing sweep"""

import argparse
import concurrent.futures
import itertools
import re
import sys
import time
from pathlib import Path

from axmel import cdl, margins, rate, spice

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "sweep"

# Candidate sizes in um: clock switches, data pair, hold pair, and the tail as (W, L)
SWITCHES = (6, 8, 10, 12, 16)
PAIRS = (4.5, 5.4, 7.2)
HOLDS = (4.5, 6.0, 8.1)
TAILS = ((20, 0.5), (10, 0.25))
# Tallest finger each row of the slice takes, in um, and the tail row's finger count, even for the split
# latch's two tails
TALLEST = {"XMDATA": 2.7, "XMHOLD": 2.7, "XMCLK": 2.0}
TAIL_FINGERS = 10
RATE_CORNERS = ("typ", "slow")


def fingers(width, tallest):
    """The fewest fingers of at most the tallest height, on the 1 nm grid."""
    count = 1
    while width / count > tallest + 1e-9 or abs(round(width / count, 3) * count - width) > 1e-6:
        count += 1
    return count


def schematic(text, clock, pair, hold, tail):
    """The conventional latch's CDL with new sizes."""
    sizes = {"XMDATA": (pair, 0.13), "XMHOLD": (hold, 0.13), "XMCLK": (clock, 0.13), "XMTAIL": tail}

    def resize(match):
        prefix = re.match(r"XMDATA|XMHOLD|XMCLK|XMTAIL", match[1])[0]
        width, length = sizes[prefix]
        count = TAIL_FINGERS if prefix == "XMTAIL" else fingers(width, TALLEST[prefix])
        return f"{match[1]} w={width:g}u l={length:g}u ng={count} m=1"

    text, count = re.subn(r"^(XM(?:DATA|HOLD|CLK|TAIL)\w*\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos)\s+w=.*$", resize,
                          text, flags=re.MULTILINE)
    if count != 7:
        raise SystemExit(f"latch_sweep: resized {count} devices of mcml_latch, expected 7")
    return text


def bias_schematic(text, clock, pair, tail):
    """cml_bias's CDL with its replica resized as the candidate latch."""
    sizes = {"XMDATA": (pair, 0.13), "XMCLK": (clock, 0.13), "XMTAIL": tail}

    def resize(match):
        width, length = sizes[match[2]]
        count = TAIL_FINGERS if match[2] == "XMTAIL" else fingers(width, TALLEST[match[2]])
        return f"{match[1]} w={width:g}u l={length:g}u ng={count} m=1"

    text, count = re.subn(r"^((XMDATA|XMCLK|XMTAIL)\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos)\s+w=.*$", resize, text,
                          flags=re.MULTILINE)
    if count != 3:
        raise SystemExit(f"latch_sweep: resized {count} devices of cml_bias's replica, expected 3")
    return text


def evaluate(candidate, tools, corners):
    clock, pair, hold, tail = candidate
    name = f"c{clock:g}_d{pair:g}_h{hold:g}_t{tail[0]:g}x{tail[1]:g}"
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "mcml_latch.cdl"
    path.write_text(schematic((cdl.CELLS / "mcml_latch.cdl").read_text(), *candidate))
    bias = folder / "cml_bias.cdl"
    bias.write_text(bias_schematic((cdl.CELLS / "cml_bias.cdl").read_text(), clock, pair, tail))
    row = {"name": name, "candidate": candidate}

    # Margins at every corner, with cml_bias's replica resized as this latch
    least = []
    for corner in corners.values():
        bench = margins.plan("mcml_latch", corner, folder, bias_schematic=bias)
        result = margins.simulate(bench, folder / "margins" / corner.name, *tools)
        if result.error:
            row["margins"] = f"error at {corner.name}"
            break
        least.append((result.saturation[0], result.off[0]))
    else:
        row["margins"] = (min(value[0] for value in least), min(value[1] for value in least))

    # Top clock of the two-latch divider
    ngspice, models, osdi = tools
    for corner in RATE_CORNERS:
        found = corners[corner]
        setting = rate.Setting(corner, found.vdd, spice.corner_lines(found, models), {"latch": [path, bias]},
                               folder, ngspice, osdi)
        row[corner] = rate.measure(rate.UNITS["latch"], setting)
    return row


def line(row):
    clock, pair, hold, tail = row["candidate"]
    text = f"{clock:5g} {pair:5g} {hold:5g} {tail[0]:5g}/{tail[1]:<5g}"
    if isinstance(row["margins"], str):
        text += f" {row['margins']:>15}"
    else:
        saturation, off = row["margins"]
        mark = "" if saturation >= margins.SATURATION and off >= margins.OFF else " miss"
        text += f" {saturation * 1e3:6.1f} {off * 1e3:6.1f}{mark:5}"
    typ = row["typ"]
    if typ.error or row["slow"].error:
        return text + "  rate error: " + (typ.error or row["slow"].error)
    run, vdd = typ.top.run, spice.read_corners()["typ"].vdd
    return (text + f" {typ.top.ghz:7.3f} {row['slow'].top.ghz:7.3f} {run.supply_ma * vdd:6.3f} {run.clock_ff / 2:6.1f}"
            f" {typ.top.ghz / (run.supply_ma * vdd):7.2f} {typ.top.ghz / ((run.supply_ma + run.driver_ma) * vdd):7.2f}")


def main():
    parser = argparse.ArgumentParser(description="sweep mcml_latch sizes: margins and divider top clock")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="candidates at a time")
    jobs = parser.parse_args().jobs
    tools, corners = spice.tools(), spice.read_corners()
    candidates = list(itertools.product(SWITCHES, PAIRS, HOLDS, TAILS))
    print(f"latch_sweep: {len(candidates)} candidates on {jobs} workers", flush=True)
    start = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda candidate: evaluate(candidate, tools, corners), candidates))

    # Best toggle rate per mW with the driver's share first
    def score(row):
        typ = row["typ"]
        if typ.error or isinstance(row["margins"], str):
            return 0.0
        return typ.top.ghz / (typ.top.run.supply_ma + typ.top.run.driver_ma)

    print("\nclock  pair  hold  tail        sat mV off mV      typ GHz slowGHz    mW  CK fF  GHz/mW  +driver")
    for row in sorted(rows, key=score, reverse=True):
        print(line(row))
    print(f"latch_sweep: done in {time.monotonic() - start:.0f} s. Margins are the least over "
          f"{', '.join(corners)}; mW and GHz/mW are at typ for the divider of two latches, CK fF per latch.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
