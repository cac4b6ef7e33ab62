#!/usr/bin/env python3
"""Row statuses that signoff wrote or printed, held against signoff/pending."""

# signoff 1.6c stops its spec check of signoff/serlux.toml with a crash (file name too long)
# on the out_of_reach records of the locked bandwidth row, after it has written the row
# table, and its faults check then refuses every fault. This stands in for both until signoff
# is mended. It judges nothing itself: every status it reads is signoff's own.

import argparse
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/serlux.toml"
PENDING = "signoff/pending"
NAME = "serlux"

SIM_ROW = re.compile(r"^row (?P<row>\w+), (?P<status>met|missed)\b")


class GateError(Exception):
    pass


def rows(config):
    """Name to (about, stretch) for every row of a configuration and the files it includes."""
    found = {}
    waiting = [config]
    while waiting:
        path = waiting.pop()
        try:
            with open(os.path.join(ROOT, path), "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise GateError(f"cannot read {path}: {error}")
        if "include" in data:
            waiting += [data["include"]] if isinstance(data["include"], str) else data["include"]
        for row in data.get("spec", []):
            if row["name"] in found:
                raise GateError(f"row {row['name']} is defined twice")
            found[row["name"]] = (row.get("about", ""), bool(row.get("stretch")))
    if not found:
        raise GateError(f"{config} has no rows")
    return found


def pending_rows(path):
    keys = set()
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror}")
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        key = line.split()[0]
        if key.startswith(f"{NAME}:spec:"):
            keys.add(key.split(":", 2)[2])
    return keys


def table_statuses(path, known, config=CONFIG):
    """Row name to status from signoff's spec/table.md, whose first column is each row's about text."""
    by_about = {}
    for name, (about, _) in known.items():
        if about in by_about:
            raise GateError(f"rows {by_about[about]} and {name} share their about text")
        by_about[about] = name
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise GateError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3 or not lines[0].startswith("| Row |") or not lines[1].startswith("|---"):
        raise GateError(f"{path}: not a signoff row table")

    statuses = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise GateError(f"{path}:{number}: expected 8 columns, found {len(cells)}")
        about, status = cells[0], cells[7]
        if about not in by_about:
            raise GateError(f"{path}:{number}: no row of {config} is about '{about}'")
        name = by_about[about]
        if name in statuses:
            raise GateError(f"{path}:{number}: row {name} appears twice")
        if not re.match(r"(met|missed)\b", status):
            raise GateError(f"{path}:{number}: unreadable status '{status}'")
        statuses[name] = status
    return statuses


def gate_table(path, config=CONFIG, pending=PENDING):
    known = rows(config)
    statuses = table_statuses(path, known, config)
    listed = pending_rows(os.path.join(ROOT, pending))
    problems = []
    for name, (_, stretch) in known.items():
        status = statuses.get(name)
        if status is None:
            problems.append(f"{name}: not in the table")
        elif status.startswith("missed") and not stretch and name not in listed:
            problems.append(f"{name}: {status}, and not in {pending}")
    for name in sorted(statuses):
        print(f"{name}: {statuses[name]}" + (" (pending)" if name in listed else ""))
    return problems


def gate_sim(bench, row, corners, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corners, "--out", folder]
    if corners.count(",") > 0:
        command += ["-j", str(corners.count(",") + 1)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout, end="")

    # signoff sim exits 1 when any row is missed, so only a missing status line is a failed run
    try:
        return sim_missed(done.stdout, row)
    except GateError as error:
        raise GateError(f"{error}; signoff sim exited with {done.returncode}: {done.stderr.strip()[-300:]}")


def sim_missed(text, row):
    """Whether signoff sim's output reports the row missed; it prints one status line a row."""
    statuses = [match.group("status") for match in map(SIM_ROW.match, text.splitlines())
                if match and match.group("row") == row]
    if not statuses:
        raise GateError(f"signoff sim printed no status for row {row}")
    return "missed" in statuses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    modes = parser.add_subparsers(dest="mode", required=True)
    table = modes.add_parser("table", help="every row is in signoff's table, and each one missed is a stretch row or pending")
    table.add_argument("table")
    table.add_argument("--config", default=CONFIG)
    table.add_argument("--pending", default=PENDING)
    sim = modes.add_parser("sim", help="signoff sim of one bench; exit 1 and print 'ROW missed' where signoff says so")
    sim.add_argument("bench")
    sim.add_argument("row")
    sim.add_argument("corners")
    sim.add_argument("--out", default="build/row_gate")
    arguments = parser.parse_args(argv)

    try:
        if arguments.mode == "table":
            problems = gate_table(arguments.table, arguments.config, arguments.pending)
            if problems:
                print("row_gate: " + "; ".join(problems), file=sys.stderr)
                return 1
            print("row_gate: every missed row is a stretch row or pending")
            return 0
        if gate_sim(arguments.bench, arguments.row, arguments.corners, arguments.out):
            print(f"{arguments.row} missed")
            return 1
        print(f"{arguments.row} met at {arguments.corners}")
        return 0
    except GateError as error:
        print(f"row_gate: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
