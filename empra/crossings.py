# Crossing table for the document

import argparse
import csv
import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BEGIN = "<!-- begin: written by python3 -m empra.crossings from the run's spec/table.md and spec/values.csv; do not edit by hand -->"
END = "<!-- end: written by python3 -m empra.crossings -->"
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class RunError(ValueError):
    pass


def read_table(path):
    """Rows of signoff's spec/table.md, as dictionaries under its own column names."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file, so the run wrote no table")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or _cells(lines[0]) != COLUMNS:
        raise RunError(f"{path}: not signoff's table (the header should be {' | '.join(COLUMNS)})")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = _cells(line)
        if len(cells) != len(COLUMNS):
            raise RunError(f"{path}, line {number}: {len(cells)} cells where the header has {len(COLUMNS)}")
        rows.append(dict(zip(COLUMNS, cells)))
    return rows


def _cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_values(path):
    """{row: [(where, value, unit)]} from signoff's spec/values.csv, in the file's order."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file, so the run wrote no values")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise RunError(f"{path}: not signoff's values (the header should be row,where,value,unit,netlist)")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise RunError(f"{path}, line {number}: {len(line)} fields where the header has 5")
        try:
            value = float(line[2])
        except ValueError:
            raise RunError(f"{path}, line {number}: the value {line[2]!r} is not a number") from None
        values.setdefault(line[0], []).append((line[1], value, line[3]))
    return values


def match(rows, values):
    """Pair each table row that has a figure with its values, which signoff writes in the same order."""
    names = iter(values)
    paired = []
    for row in rows:
        if not row["Worst"]:
            paired.append((row, []))
            continue
        name = next(names, None)
        found = values.get(name, [])
        numbers = [value for _, value, _ in found]
        if not numbers or f"{min(numbers):.5g}" != row["Least"] or f"{max(numbers):.5g}" != row["Greatest"]:
            raise RunError(f"the table's row {row['Row']!r} (from {row['Least']} to {row['Greatest']}) has no matching values in values.csv")
        paired.append((row, found))
    if left := list(names):
        raise RunError(f"values.csv holds rows that the table does not: {', '.join(left)}")
    return paired


def corners(paired):
    """The run's places in the order of first appearance."""
    return list(dict.fromkeys(where for _, found in paired for where, _, _ in found))


def markdown(paired):
    """The document's table: each row's limit, value at each place and status, as signoff gave them."""
    places = corners(paired)
    lines = ["| Row | Specification | " + " | ".join(places) + " | Status |", "|---|---|" + "---|" * len(places) + "---|"]
    for row, found in paired:
        cells = []
        for place in places:
            numbers = [f"{value:.4g}" for where, value, _ in found if where == place]
            cells.append(" / ".join(numbers))
        unit = f" ({row['Unit']})" if row["Unit"] else ""
        name = (row["Row"] + unit).replace("|", r"\|")
        lines.append(f"| {name} | {row['Limit']} | " + " | ".join(cells) + f" | {row['Status']} |")
    return lines


def verdict(log):
    """The verdict line that ends signoff's output."""
    path = Path(log)
    if not path.is_file():
        raise RunError(f"{path}: no such file, so the run's output was not kept")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b.*", lines[-1]):
        raise RunError(f"{path}: the last line is no verdict, so the run did not finish")
    return lines[-1]


def cost(path):
    """Wall and CPU minutes from /usr/bin/time -f '%e %U %S'."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file, so the run's time was not kept")
    words = path.read_text().split()[-3:]
    try:
        wall, user, system = map(float, words)
    except ValueError:
        raise RunError(f"{path}: expected wall, user and system seconds, found {' '.join(words)!r}") from None
    return wall / 60, (user + system) / 60


def tree():
    """The commit, and whether the working tree differs from it."""
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        commit = git("rev-parse", "--short", "HEAD")
        changed = bool(git("status", "--porcelain", "--untracked-files=no"))
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"git cannot name the commit: {error}") from None
    return f"the working tree on commit {commit}, with uncommitted changes" if changed else f"commit {commit}"


def section(run, log, timing, command, source):
    paired = match(read_table(run / "spec" / "table.md"), read_values(run / "spec" / "values.csv"))
    wall, cpu = cost(timing)
    date = datetime.datetime.fromtimestamp((run / "spec" / "values.csv").stat().st_mtime, datetime.timezone.utc)
    lines = [BEGIN, "", f"Run: `{command}` on {source}, {date:%Y-%m-%d}, {wall:.0f} min wall and {cpu:.0f} min of CPU. "
             f"The run ended `{verdict(log)}`.", ""]
    return lines + markdown(paired) + ["", END]


def rewrite(document, lines):
    """Replace the written section of the document, between its markers."""
    text = Path(document).read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RunError(f"{document}: the document needs one pair of the section's markers")
    head, rest = text.split(BEGIN)
    tail = rest.split(END)[1]
    Path(document).write_text(head + "\n".join(lines) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Copy signoff's table of the crossing run into the document.")
    parser.add_argument("document")
    parser.add_argument("--run", default="build/crossings", help="the run's out folder")
    parser.add_argument("--log", default="build/crossings.log", help="signoff's output")
    parser.add_argument("--time", default="build/crossings.time", help="/usr/bin/time's output")
    parser.add_argument("--command", required=True, help="the command that made the run")
    arguments = parser.parse_args(argv)
    print(f"reading the crossing run in {arguments.run}")
    try:
        lines = section(Path(arguments.run), arguments.log, arguments.time, arguments.command, tree())
        rewrite(arguments.document, lines)
    except (RunError, OSError) as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1
    print(f"wrote the crossing table into {arguments.document}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
