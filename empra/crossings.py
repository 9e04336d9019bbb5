# Crossing runs of the shortest benches

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LIMITS = "signoff/empra.limits.toml"
OUT = "build/crossings"
JOBS = 2


def command(config, bench, corner, out):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", f"{out}/{corner}/{bench}"]


def figures(text, bench, corner):
    """{name: value} from the summary line that signoff sim prints, with None for a figure that failed."""
    found = re.search(rf"(?m)^{re.escape(bench)} {re.escape(corner)}: (.*)$", text)
    if not found:
        return None
    values = {}
    for pair in found[1].split(", "):
        name, equals, value = pair.partition("=")
        if not equals or not re.fullmatch(r"\w+", name.strip()):
            return None
        try:
            values[name.strip()] = float(value)
        except ValueError:
            values[name.strip()] = None
    return values or None


def limits(path):
    """{bench.figure: (low, high, stretch)} from the specification's rows."""
    rows = {}
    for row in tomllib.loads(Path(path).read_text()).get("spec", []):
        low, high, stretch = rows.get(row["figure"], (None, None, True))
        if row.get("min") is not None:
            low = row["min"] if low is None else max(low, row["min"])
        if row.get("max") is not None:
            high = row["max"] if high is None else min(high, row["max"])
        rows[row["figure"]] = (low, high, stretch and row.get("stretch", False))
    return rows


def judge(value, limit):
    """'' where the value meets its limit or has none, else how it misses."""
    if limit is None:
        return ""
    low, high, stretch = limit
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed, stretch" if stretch else "MISSED"
    return ""


def bound(limit):
    low, high, stretch = limit
    text = f"{low:g} to {high:g}" if low is not None and high is not None else (f"{low:g} or more" if low is not None else f"{high:g} or less")
    return text + " (stretch)" * stretch


def run(config, bench, corner, out):
    line = command(config, bench, corner, out)
    print(f"starting {bench} at {corner}", flush=True)
    log = ROOT / out / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        print(f"FAILED {bench} at {corner}: {error}", flush=True)
        return {"command": " ".join(line), "values": {}, "error": str(error), "netlist": None}
    text = done.stdout + done.stderr
    log.write_text(" ".join(line) + "\n" + text)
    values = figures(done.stdout, bench, corner)
    netlist = re.search(r"Not a sign-off\. (.*?); runs in", text)
    result = {"command": " ".join(line), "values": values or {}, "error": None, "netlist": netlist and netlist[1]}
    if done.returncode or values is None:
        reason = next((said for said in text.splitlines() if said.startswith(f"{bench} {corner}:")), "")
        result["error"] = reason.partition(": ")[2] or f"signoff sim exited with {done.returncode}"
        print(f"FAILED {bench} at {corner}: {result['error']}", flush=True)
        return result
    failed = [name for name, value in values.items() if value is None]
    print(f"finished {bench} at {corner}" + (f", with no value for {', '.join(failed)}" if failed else ""), flush=True)
    return result


def table(results, benches, corners, rows):
    """The markdown table of every figure at every crossing, and a count of failures and misses."""
    lines = ["| Figure | Specification | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    failures = misses = 0
    for bench in benches:
        names = list(dict.fromkeys(name for corner in corners for name in results[bench, corner]["values"]))
        for name in names or ["(no figure)"]:
            figure = f"{bench}.{name}"
            limit = rows.get(figure)
            cells = []
            for corner in corners:
                result = results[bench, corner]
                value = result["values"].get(name)
                if result["error"] or value is None:
                    failures += 1
                    cells.append("**FAILED**")
                    continue
                verdict = judge(value, limit)
                misses += verdict == "MISSED"
                cells.append(f"**{value:.4g} ({verdict})**" if verdict else f"{value:.4g}")
            lines.append(f"| {figure} | {bound(limit) if limit else ''} | " + " | ".join(cells) + " |")
    return lines, failures, misses


def netlists(results, setup):
    """Which cells the runs simulated as schematics and which as extracted layouts, from what signoff sim said."""
    said = {result["netlist"] for result in results.values() if result["netlist"]}
    if not said:
        return "The netlists are unknown, since no run finished."
    if not all(text.startswith("Schematic of ") for text in said):
        return " ".join(f"{text}." for text in sorted(said))
    cells = setup.get("library", {}).get("cells", []) + [cell["name"] for cell in setup.get("cell", [])]
    schematic = {cell.strip() for text in said for cell in text.removeprefix("Schematic of ").split(",")}
    extracted = [cell for cell in dict.fromkeys(cells) if cell not in schematic]
    return " ".join(f"{text}." for text in sorted(said)) + (f" Extracted layout of {', '.join(extracted)}." if extracted else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run each bench of the crossings configuration at each of its corners.")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--jobs", type=int, default=JOBS)
    arguments = parser.parse_args(argv)

    # read the crossings and the rows
    setup = tomllib.loads((ROOT / arguments.config).read_text())
    corners = [corner["name"] for corner in setup.get("corner", [])]
    benches = [bench["name"] for bench in setup.get("bench", [])]
    if not corners or not benches:
        print(f"error: {arguments.config} lists no corner or no bench", file=sys.stderr)
        return 1
    rows = limits(ROOT / arguments.limits)

    # run every pair, two at a time
    pairs = [(bench, corner) for corner in corners for bench in benches]
    print(f"running {len(benches)} benches at {len(corners)} crossings, {arguments.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pair: pool.submit(run, arguments.config, *pair, arguments.out) for pair in pairs}
    results = {pair: future.result() for pair, future in futures.items()}

    # write the table and the commands
    lines, failures, misses = table(results, benches, corners, rows)
    runs = ["", "| Crossing | Bench | Command | Outcome |", "|---|---|---|---|"]
    runs += [f"| {corner} | {bench} | `{results[bench, corner]['command']}` | {results[bench, corner]['error'] or 'ran'} |"
             for bench, corner in pairs]
    caption = ["Crossing runs without mismatch samples. " + netlists(results, setup), ""]
    output = ROOT / arguments.out / "table.md"
    output.write_text("\n".join(caption + lines + runs) + "\n")
    print(f"wrote {output}: {failures} failed entries, {misses} binding figures out of the specification's limits")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
