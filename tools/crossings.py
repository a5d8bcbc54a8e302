#!/usr/bin/env python3
"""Block benches at the crossings of the supply, temperature and process ranges (make crossings).

    python3 tools/crossings.py run OUT [JOBS]    simulate every crossing and bench into OUT, then write the record
    python3 tools/crossings.py record OUT        write doc/crossings.md again from the runs in OUT
"""
import json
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


# VERDICTS
# signoff sim prints its own verdict for every row, for example
# "row settling_time, met on the schematic: 42.48 ns (at most 80) at slow_cold"
VERDICT_LINE = re.compile(r"^row (\w+), (met|missed)\b[^:]*: (.+?) \((at (?:most|least) [^)]*)\) at (\w+)")


def verdicts(text, names, crossing):
    """signoff sim's verdict on each named row at the crossing: name, value, limit, met.

    A row that signoff did not report at this crossing counts as missed.
    """
    found = {}
    for line in text.splitlines():
        match = VERDICT_LINE.match(line.strip())
        if match and match.group(5) == crossing:
            found[match.group(1)] = (match.group(3), match.group(4), match.group(2) == "met")
    return [(name, *found.get(name, ("not reported", "", False))) for name in names]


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


def results(out, crossings, rows):
    """Table lines of every crossing and bench, failures included, and the CPU seconds in all."""
    lines = []
    total = 0.0
    commits = set()
    for crossing in crossings:
        for bench in BENCHES:
            names = [row["name"] for row in bench_rows(rows, bench)]
            if not names:
                raise ValueError(f"bench {bench} has no row with a limit")
            record = run_folder(out, crossing, bench).with_suffix(".json")
            log = run_folder(out, crossing, bench).with_suffix(".log")
            if not record.exists():
                lines += [(crossing, bench, name, "not run", "", False, "") for name in names]
                continue
            state = json.loads(record.read_text())
            total += state["cpu_seconds"]
            commits.add(state.get("commit", "unknown"))
            seconds = f"{state['cpu_seconds']:.0f}"
            if log.exists():
                judged = verdicts(log.read_text(errors="replace"), names, crossing)
            else:
                judged = [(name, "no log", "", False) for name in names]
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
        f"crossing with `signoff sim {CONFIG} BENCH --corner NAME --samples 0`, with the OTA and CMFB "
        "extracted from their layout in build/layout and every other block on its schematic with "
        f"estimated wire loads, by `make crossings` from commit {' and '.join(commits) or 'none'}. "
        "Each value, limit and verdict is the one that `signoff sim` printed for the row. A bench that "
        "did not run, or a row that signoff did not report, counts as missed. The whole-circuit "
        "benches (modulator, trim) were not run.",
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
