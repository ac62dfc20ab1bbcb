"""Run times of the benches from a signoff output folder"""

import argparse
import re
import sys
from pathlib import Path

from measure import rawfile

TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)(?:\s+(\S+))?", re.IGNORECASE | re.MULTILINE)
STOP = re.compile(r"^\s*stop\s+when", re.IGNORECASE | re.MULTILINE)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def seconds(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise ValueError(f"not a time: {text!r}")
    return float(match.group(1)) * UNITS[match.group(2)]


def simulated_us(deck, run=None):
    """Simulated microseconds of the deck's transient, or None for a deck that stops early or has none.

    An end that the deck computes ($&name) is read from the last time point of the run's binary raw file.
    """
    found = TRAN.findall(deck)
    if not found or STOP.search(deck):
        return None
    end = found[-1][1]
    if not end.startswith("$&"):
        return seconds(end) * 1e6
    written = sorted(Path(run).glob("*.raw")) if run is not None else []
    if not written:
        raise ValueError(f"the transient ends at {end}, and the run wrote no raw file to read that from")
    return float(rawfile.signal(rawfile.read(written[0]), "time")[-1]) * 1e6


def runs(folder):
    for command in sorted(Path(folder).glob("spec/*/*/run.log.cmd")):
        run = command.parent
        log = run / "run.log"
        deck = run / "run.sp"
        if not log.is_file() or not deck.is_file():
            continue
        wall = log.stat().st_mtime - command.stat().st_mtime
        yield run.parent.name, run.name, wall, simulated_us(deck.read_text(), run)


def table(folder):
    lines = ["| Bench | Run | Wall s | Simulated us | s per us |", "|---|---|---|---|---|"]
    for bench, run, wall, simulated in runs(folder):
        rate = f"{wall / simulated:.0f}" if simulated else "stops early"
        shown = f"{simulated:g}" if simulated else "until its stop condition"
        lines.append(f"| {bench} | {run} | {wall:.0f} | {shown} | {rate} |")
    if len(lines) == 2:
        raise SystemExit(f"no runs under {folder}/spec")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="a signoff output folder, such as build/signoff/frontend")
    arguments = parser.parse_args()
    print(f"reading runs under {arguments.folder}", file=sys.stderr)
    print(table(arguments.folder))


if __name__ == "__main__":
    main()
