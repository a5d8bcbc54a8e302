#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and process ranges (make crossings).

    python3 tools/crossings.py run OUT [JOBS]    simulate every crossing and bench into OUT, then write the record
    python3 tools/crossings.py record OUT        write doc/crossings.md again from the runs in OUT
"""
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
CI_CONFIG = "signoff/modulator.toml"
REPORT = ROOT / "doc" / "crossings.md"

# Slowest first, so that the comparators do not start last
BENCHES = ("comparators", "integrator_step", "startup", "sequencer_cosim", "ota_gain", "loop_stability")

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
MEASURE_TAIL = re.compile(r"\s+[A-Za-z_]\w*\s*=.*$")  # targ=, trig=, at=, from= after a meas value


# CONFIGURATION
def load(path, seen=()):
    """The corners and rows of a configuration file and of every file it includes."""
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = list(table.get("corner", []))
    rows = list(table.get("spec", []))
    includes = table.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load(name, seen + (path,))
        corners += more_corners
        rows += more_rows
    return corners, rows


def crossings_and_rows():
    """The corners that the crossings file adds to those of CI, with every row."""
    corners, rows = load(CONFIG)
    ci_names = {corner["name"] for corner in load(CI_CONFIG)[0]}
    crossings = [corner for corner in corners if corner["name"] not in ci_names]
    if not crossings:
        raise ValueError(f"{CONFIG} defines no crossing")
    return crossings, rows


def settings(corner):
    return (corner["process"], corner["vdd"], corner.get("params", {}).get("vddd"), corner["temp"],
            corner.get("res"), corner.get("cap"))


def repeats(corners, ci_corners):
    """Crossings with the very settings of a corner of CI, by crossing name."""
    known = {settings(corner): corner["name"] for corner in ci_corners}
    return {corner["name"]: known[settings(corner)] for corner in corners if settings(corner) in known}


def bench_rows(rows, bench):
    """Rows on one bench's figures that carry a limit."""
    return [row for row in rows
            if row["figure"].split(".", 1)[0] == bench and ("min" in row or "max" in row)]


# FIGURES
def printed(text):
    """Every value printed as `name = value`, by name, in the order printed."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(MEASURE_TAIL.sub("", match.group(2)))
    return values


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"garbled value {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"garbled value {text!r}")
    return value


def worst(values, row):
    """The value nearest to failing the row, or furthest past its limit."""
    if not values:
        raise ValueError(f"no value for {row['figure']}")
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if low is not None:
        return min(values)
    if high is not None:
        return max(values)
    raise ValueError(f"row {row['name']} has no limit")


def meets(value, row):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return " and ".join(parts)


def judge(rows, text):
    """One line per row: name, value as written, limit, and whether it was met.

    A figure that was not printed, or printed as something other than a finite number, counts
    as missed.
    """
    found = printed(text)
    lines = []
    for row in rows:
        name = row["figure"].split(".", 1)[1]
        try:
            value = worst([number(item) for item in found.get(name, [])], row)
        except ValueError as error:
            text_value = "not printed" if name not in found else str(error)
            lines.append((row["name"], text_value, limit_text(row), False))
            continue
        lines.append((row["name"], f"{value:.4g}", limit_text(row), meets(value, row)))
    return lines


# RUNS
def commit():
    """The commit that a run starts from, marked where the tree differs from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    return (head.stdout.strip() or "unknown") + (" with uncommitted changes" if changes.stdout.strip() else "")


def run_folder(out, crossing, bench):
    return Path(out) / crossing / bench


def simulate(out, crossing, bench):
    """One `signoff sim` run, with its exit status and CPU time beside its folder."""
    folder = run_folder(out, crossing, bench)
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "--samples", "0",
               "-j", "1", "--out", str(folder)]
    with open(folder.with_suffix(".log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)

        # wait4 gives the CPU time of this run alone, ngspice and post scripts included, while
        # other runs go on in parallel
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    state = {"exit": process.returncode, "cpu_seconds": round(seconds, 1), "commit": commit()}
    folder.with_suffix(".json").write_text(json.dumps(state))
    print(f"{crossing} {bench}: exit {process.returncode}, {seconds:.0f} CPU-s", flush=True)


def bench_output(out, crossing, bench):
    """What the bench's deck and post script printed, or None where the run left no log."""
    folder = run_folder(out, crossing, bench) / "spec" / bench / crossing
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).exists()]
    if not logs:
        return None
    return "\n".join(path.read_text(errors="replace") for path in logs)


def results(out, crossings, rows):
    """Table lines of every crossing and bench, failures included, and the CPU seconds in all."""
    lines = []
    total = 0.0
    commits = set()
    for crossing in crossings:
        for bench in BENCHES:
            own = bench_rows(rows, bench)
            if not own:
                raise ValueError(f"bench {bench} has no row with a limit")
            record = run_folder(out, crossing, bench).with_suffix(".json")
            if not record.exists():
                lines += [(crossing, bench, name, "not run", limit, False, "")
                          for name, _, limit, _ in judge(own, "")]
                continue
            state = json.loads(record.read_text())
            total += state["cpu_seconds"]
            commits.add(state.get("commit", "unknown"))
            seconds = f"{state['cpu_seconds']:.0f}"
            text = bench_output(out, crossing, bench)
            judged = judge(own, text or "")
            if text is None:
                judged = [(name, "no log", limit, False) for name, _, limit, _ in judged]
            lines += [(crossing, bench, *line, seconds) for line in judged]

            # signoff sim also exits 1 on a missed row, so only an exit that no miss explains is added
            if state["exit"] != 0 and all(line[3] for line in judged):
                lines.append((crossing, bench, "run", f"exit {state['exit']}", "exit 0", False, seconds))
    return lines, total, sorted(commits)


# RECORD
def write_record(corners, lines, total, commits):
    missed = [line for line in lines if not line[5]]
    same = repeats(corners, load(CI_CONFIG)[0])
    text = [
        "# Block benches at the crossings of the ranges",
        "",
        "Generated by tools/crossings.py (make crossings); do not edit by hand.",
        "",
        "The corners of CI hold each process corner at one end of the supply and temperature ranges, "
        "with the resistors and capacitors following the transistors. The crossings below pair the ends "
        "of the ranges in the other ways that the specification allows: slow transistors cold, fast "
        "transistors hot at the low supply, and resistors and capacitors at the opposite end from the "
        "transistors. Each block's shortest bench ran once at each "
        f"crossing with `signoff sim {CONFIG} BENCH --corner NAME --samples 0`, on the schematics "
        f"with estimated wire loads, by `make crossings` from commit {' and '.join(commits) or 'none'}. "
        "Each figure is the worst value that the bench printed under the name of a row, held to that "
        "row's limit. A bench that did not run, or a figure that was not printed or is not a number, "
        "counts as missed. The whole-circuit benches (modulator, trim) were not run.",
        "",
        "| crossing | process | VDDA, VDDD (V) | temperature (C) | resistors, capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        supply = corner.get("params", {}).get("vddd", corner["vdd"])
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g}, {supply:g} "
                    f"| {corner['temp']:g} | {corner.get('res', 'typical')}, {corner.get('cap', 'typical')} |")
    for crossing, corner in same.items():
        text += ["", f"The crossing {crossing} has the settings of the CI corner {corner}, so its runs repeat "
                     "that corner's block benches in this record."]
    text += [
        "",
        "## Results",
        "",
        "| crossing | bench | row | value | limit | result | CPU s |",
        "|---|---|---|---|---|---|---|",
    ]
    for crossing, bench, row, value, limit, met, seconds in lines:
        text.append(f"| {crossing} | {bench} | {row} | {value} | {limit} | {'met' if met else 'missed'} | {seconds} |")
    text += [
        "",
        f"The runs took {total / 60:.1f} CPU-minutes in all. "
        + (f"{len(missed)} of the {len(lines)} figures missed." if missed
           else f"Every one of the {len(lines)} figures met its row."),
        "",
    ]
    REPORT.write_text("\n".join(text))
    return missed


def record(out):
    corners, rows = crossings_and_rows()
    lines, total, commits = results(out, [corner["name"] for corner in corners], rows)
    missed = write_record(corners, lines, total, commits)
    print(f"wrote {REPORT.relative_to(ROOT)}: {len(lines)} figures, {len(missed)} missed, "
          f"{total / 60:.1f} CPU-minutes")
    return missed


def run(out, jobs):
    corners, _ = crossings_and_rows()
    pairs = [(corner["name"], bench) for bench in BENCHES for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for future in [pool.submit(simulate, out, crossing, bench) for crossing, bench in pairs]:
            future.result()
    return record(out)


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in ("run", "record"):
        raise SystemExit(__doc__)
    out = Path(arguments[1]).resolve()
    if arguments[0] == "run":
        missed = run(out, int(arguments[2]) if len(arguments) > 2 else 3)
    else:
        missed = record(out)
    if missed:
        raise SystemExit(f"{len(missed)} figures missed their rows at the crossings (doc/crossings.md)")


if __name__ == "__main__":
    main(sys.argv[1:])
