import re
import subprocess
import sys
from pathlib import Path

TIMEOUT_S = 600
FIGURE = re.compile(r"(failures|unknown_outputs) = (\d+)")


def figures(output):
    """Failures and unknown outputs that one testbench printed, each exactly once."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match is None:
            continue
        if match[1] in found:
            raise ValueError(f"{match[1]} printed twice")
        found[match[1]] = int(match[2])
    if set(found) != {"failures", "unknown_outputs"}:
        raise ValueError("no failures and unknown_outputs lines")
    return found["failures"], found["unknown_outputs"]


def judge(code, output):
    """(failures, unknown outputs, remark) of one run. A run that ends badly with no failure of
    its own, or prints no figures, counts as one failure."""
    try:
        failures, unknowns = figures(output)
    except ValueError as error:
        return 1, 0, f"not run to the end ({error}, exit code {code})"
    if code != 0 and failures == 0 and unknowns == 0:
        return 1, 0, f"exit code {code} with no failure printed"
    return failures, unknowns, ""


def run(testbench, log_folder, command=("vvp", "-n")):
    """Runs one compiled testbench, keeps its output in LOG_FOLDER and judges it."""
    name = Path(testbench).stem
    try:
        result = subprocess.run([*command, str(testbench)], capture_output=True, text=True,
                                timeout=TIMEOUT_S)
        code, output = result.returncode, result.stdout + result.stderr
    except (OSError, subprocess.TimeoutExpired) as error:
        code, output = None, str(error)
    (Path(log_folder) / f"{name}.log").write_text(output)
    return (name, *judge(code, output))


def main(arguments):
    """Exits 1 when a testbench did not run to its figures, and with --strict also on any
    failure or unknown output. Sign-off judges the printed figures, so there a testbench
    that ran and found failures still exits 0."""
    strict = bool(arguments) and arguments[0] == "--strict"
    arguments = arguments[1:] if strict else arguments
    if len(arguments) < 2:
        raise SystemExit("usage: logic_bench.py [--strict] LOG_FOLDER TESTBENCH.vvp ...")
    log_folder = Path(arguments[0])
    log_folder.mkdir(parents=True, exist_ok=True)
    results = [run(testbench, log_folder) for testbench in arguments[1:]]
    for name, failures, unknowns, remark in results:
        line = f"{name}: {failures} failures, {unknowns} unknown outputs"
        print(f"{line}, {remark}" if remark else line)
    total_failures = sum(result[1] for result in results)
    total_unknowns = sum(result[2] for result in results)
    print(f"failures = {total_failures}")
    print(f"unknown_outputs = {total_unknowns}")
    not_run = any(result[3] for result in results)
    return 1 if not_run or (strict and (total_failures or total_unknowns)) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
