#!/usr/bin/env python3
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from analysis import capture, record, spectrum, trim as transistor_trim  # noqa: E402
from model import integrator, modulator, noise, trim  # noqa: E402
from tools import post_comparators  # noqa: E402

CYCLES = 2 ** 17
TONE_BIN = 167
LEVEL_DBFS = -10
OSR = 64
RATE = 5.12e6
BAND = (20.0, RATE / (2 * OSR))
SEED = 130
PRESET = 4
SAMPLING_PF = 1.0
# Both poles are fitted over the 32 normal cycles that the trim bench itself fits, which its
# 140 cycles leave room for with counts up to about seven above the nominal 26
FIT_CYCLES = 32
STORED_TEMP = 27
STORED_SUPPLY = 1.8

# Discharge deck layout, from its control sources
PLUS_COUNT = range(15, 55)
MINUS_COUNT = range(58, 98)
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.IGNORECASE)


# DECKS
def compose(body, folder, header, netlist, name):
    lines = (ROOT / body).read_text().splitlines()
    text = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:], ""])
    deck = folder / f"{name}.spice"
    deck.write_text(text.replace("$ROOT", str(ROOT)))
    return deck


def stored_header(header, folder):
    """The corner's header at the temperature and supplies of the production trim."""
    text = Path(header).read_text()
    replaced, count = re.subn(r"(?m)^\.temp .*$", f".temp {STORED_TEMP}", text)
    for name in ("vdd", "vddd"):
        replaced, found = re.subn(rf"(?m)^\.param {name}=.*$", f".param {name}={STORED_SUPPLY}",
                                  replaced)
        count += found
    if count != 3:
        raise SystemExit(f"{header}: expected one .temp, vdd and vddd line, found {count}")
    path = folder / "header_stored.spice"
    path.write_text(replaced)
    return path


def figures(text, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise SystemExit(f"{source}: no figures printed")
    return found


def simulate(deck, folder):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = folder / f"{deck.stem}.log"
    log.write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|"
                                                 r"timestep too small", result.stdout + result.stderr)
    if failed:
        raise SystemExit(f"{deck.name} failed, see {log}")
    return result.stdout


def post(script, folder):
    result = subprocess.run([sys.executable, str(ROOT / script), str(folder)], capture_output=True,
                            text=True, env={**os.environ, "SIGNOFF_DIR": str(folder)})
    (folder / f"{Path(script).stem}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{script} on {folder} failed: {result.stderr.strip()[-400:]}")
    return figures(result.stdout, script)


def run(body, name, header, netlist, work):
    folder = work / name
    folder.mkdir(parents=True, exist_ok=True)
    deck = compose(body, folder, header, netlist, name)
    return folder, simulate(deck, folder)


# FITS
def discharges(folder):
    columns = capture.read(folder / "discharge.txt")
    cycles = capture.Cycles(columns)
    held = cycles.difference("o1p", "o1n", record.TRIM_STROBE_OFFSET)
    taps = float(np.mean(cycles.difference("t7", "t1", record.TRIM_STROBE_OFFSET)))
    runs = {}
    for sign, span in (("plus", PLUS_COUNT), ("minus", MINUS_COUNT)):
        samples = held[span.start:span.stop]
        if samples.size != len(span):
            raise SystemExit(f"{folder}: the discharge record ends early")
        runs[sign] = (samples[0], integrator.fit_decay(samples))
    return runs, taps


def comparator_thresholds(folder, supply, logic_supply):
    """Flash trip points, and the trim comparator's trip points less its taps, in volts."""
    columns = capture.read(folder / "thresholds.txt")
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise SystemExit(f"{folder}: {name} holds non-finite samples")
    cycles = capture.Cycles(columns)
    needed = post_comparators.FIRST_CYCLE + max(7 * post_comparators.FLASH_STROBES,
                                                2 * post_comparators.TRIM_STROBES)
    if cycles.count < needed:
        raise SystemExit(f"{folder}: record holds {cycles.count} cycles, the ramps need {needed}")
    flash = post_comparators.flash_thresholds(cycles, "m", supply)
    plus, minus = post_comparators.trim_thresholds(cycles, "mid", logic_supply)
    taps = post_comparators.average(columns, "taps")
    return flash, {"plus": plus - taps, "minus": minus + taps}


def predicted_counts(runs, taps, thresholds):
    counts = {}
    for sign, polarity in (("plus", 1), ("minus", -1)):
        precharge, decay = runs[sign]
        level = polarity * taps + thresholds[sign]
        counts[sign] = trim.discharge_count(precharge, decay, level, PRESET)
    return counts


def normal_operation(folder, supply, curvature):
    """Both integrators fitted on the transistor trim run's normal cycles."""
    cycles = capture.Cycles(capture.read(folder / "capture.txt"))
    try:
        start, _ = record.normal_start(cycles, supply)
    except ValueError as error:
        raise SystemExit(f"{folder}: no normal operation to fit, {error}")
    length = FIT_CYCLES
    if start + length > cycles.count:
        raise SystemExit(f"capture holds {cycles.count} cycles, the pole fit needs {start + length}")
    held1 = cycles.difference("o1p", "o1n", record.HELD_OFFSET, start, length)
    held2 = cycles.difference("xp", "xn", record.HELD_OFFSET, start, length)
    inputs = cycles.difference("inp", "inn", record.HELD_OFFSET, start, length)
    dac = (2.0 * cycles.logic("v1", record.DECISION_OFFSET, start, length, supply) - 1) * modulator.VREF
    first = integrator.fit_pole(held1, inputs - dac, curvature)
    second = integrator.fit_pole(held2, held1 - dac, curvature)
    return first, second, length


def transistor_figures(folder, supply):
    """Counts of the transistor trim read from its record, and the trim bench's own figures.

    The trim bench's checks refuse a discharge whose step near its tap is too small to judge
    one compare, as a trim far off its nominal counts gives. Its counts are still read, so that
    they print against the model's, and the figures of the checks are then left out.
    """
    cycles = capture.Cycles(capture.read(folder / "capture.txt"))
    found = {"n_plus": record.count_value(cycles, "np", supply),
             "n_minus": record.count_value(cycles, "nm", supply)}
    try:
        found.update(post("tools/post_trim.py", folder))
    except SystemExit as error:
        print(f"the trim bench's figures are left out: {error}", file=sys.stderr)
    return found


def ota_noise(folder, step_folder, temperature):
    """The OTA's white noise is sampled at the end of phase 2 with the noise bandwidth 1/(4 tau)
    of the integrator's own settling, and its flicker reaches the input at a gain of one."""
    table = capture.read(folder / "noise.txt")
    white, flicker, exponent = noise.fit_spectrum(table["frequency"], table["inoise_spectrum"])
    step = np.loadtxt(step_folder / "step.txt", ndmin=2)
    tau = noise.settling_tau(step[:, 0], step[:, 1])
    sampled_white = white / (4 * tau)
    ktc = noise.ktc_variance(SAMPLING_PF * 1e-12, temperature)
    return {"white": white, "flicker": flicker, "exponent": exponent, "sampled_white": sampled_white,
            "ktc": ktc, "tau": tau}


def dbfs(power):
    return 10 * np.log10(power / (modulator.VREF ** 2 / 2))


# LOOP
def noise_records(parts, seed):
    records = []
    for index in range(2):
        white = noise.white_sequence(CYCLES, parts["ktc"] + parts["sampled_white"], seed + 2 * index)
        pink = noise.flicker_sequence(CYCLES, RATE, parts["flicker"], parts["exponent"],
                                      seed + 2 * index + 1)
        records.append(white + pink)
    return records


def loop_with_noise(inputs, first, second, flash, parts, seed=SEED):
    noise_first, noise_second = noise_records(parts, seed)
    v1, v3, _ = modulator.run(inputs, first, second, flash, noise_first, noise_second)
    return v1, v3


def sndr(output):
    return spectrum.sndr_db(output, TONE_BIN, OSR, window="blackmanharris")


def children_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def simulate_blocks(work, header, netlist, supply, logic_supply):
    """Every block run of the model bench, one at a time, each in a folder of its own under work.
    Returns the CPU seconds of each run and the folder of the production trim's discharge."""
    runs = [("thresholds", "benches/model/thresholds.spice", header),
            ("discharge", "benches/model/discharge.spice", header)]

    # A corner at 27 C and 1.8 V has already run the production trim's discharge
    stored = stored_header(header, work)
    stored_name = "discharge" if stored.read_text() == Path(header).read_text() else "discharge_stored"
    if stored_name != "discharge":
        runs.append(("discharge_stored", "benches/model/discharge.spice", stored))

    runs += [("ota_noise", "benches/model/ota_noise.spice", header),
             ("integrator_step", "benches/integrator_step.spice", header),
             ("trim", "benches/trim.spice", header)]
    seconds = {}
    for name, body, run_header in runs:
        before = children_cpu_seconds()
        run(body, name, run_header, netlist, work)
        seconds[name] = children_cpu_seconds() - before
        print(f"{name} took {seconds[name]:.1f} CPU-s", file=sys.stderr, flush=True)

        # A wrong ladder or comparator stops the bench here, before the longer runs
        if name == "thresholds":
            comparator_thresholds(work / name, supply, logic_supply)
    (work / "cpu_seconds.json").write_text(json.dumps(seconds, indent=2) + "\n")
    return seconds, stored_name


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    supply = float(os.environ["SIGNOFF_VDD"])
    logic_supply = float(os.environ.get("SIGNOFF_VDDD", supply))
    _, stored_name = simulate_blocks(work, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                     supply, logic_supply)
    report(work, supply, logic_supply, float(os.environ["SIGNOFF_TEMP"]), stored_name)


def report(work, supply, logic_supply, temperature, stored_name):
    runs, taps = discharges(work / "discharge")
    flash, thresholds = comparator_thresholds(work / "thresholds", supply, logic_supply)
    parts = ota_noise(work / "ota_noise", work / "integrator_step", temperature)
    amplifier = figures((work / "ota_noise" / "ota_noise.log").read_text(), "ota_noise")
    stored_runs, stored_taps = discharges(work / stored_name)
    trim_folder = work / "trim"
    transistor = transistor_figures(trim_folder, supply)

    # MODEL PARAMETERS
    counts = predicted_counts(runs, taps, thresholds)
    stored_counts = predicted_counts(stored_runs, stored_taps, thresholds)
    curvature = 0.5 * (runs["plus"][1].curvature + runs["minus"][1].curvature)
    first, second, fitted = normal_operation(trim_folder, supply, curvature)
    estimate = transistor_trim.beta_from_counts(counts["plus"], counts["minus"])
    stored_estimate = transistor_trim.beta_from_counts(stored_counts["plus"], stored_counts["minus"])

    parameters = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature_c": temperature,
        "first": asdict(first), "second": asdict(second), "flash_thresholds_v": flash.tolist(),
        "noise": parts, "counts": counts, "stored_counts": stored_counts,
        "transistor_counts": {"plus": transistor["n_plus"], "minus": transistor["n_minus"]},
        "source": "written by tools/model_bench.py from the block runs in this folder",
    }
    (work / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # LOOP, WITH NOISE AND NOISE-FREE
    inputs = modulator.tone(CYCLES, TONE_BIN, LEVEL_DBFS)
    v1, v3 = loop_with_noise(inputs, first, second, flash, parts)
    quiet_v1, quiet_v3, quiet_x = modulator.run(inputs, first, second, flash)
    leakage = {beta: sndr(modulator.leakage_output(quiet_v1, quiet_x, beta))
               for beta in (0.0, estimate, stored_estimate)}

    band = noise.band_power(parts["white"], parts["flicker"], parts["exponent"], *BAND)
    print(f"n_plus = {counts['plus']}")
    print(f"n_minus = {counts['minus']}")
    print(f"transistor_n_plus = {transistor['n_plus']:.0f}")
    print(f"transistor_n_minus = {transistor['n_minus']:.0f}")
    print(f"count_error_plus = {abs(counts['plus'] - transistor['n_plus']):.0f}")
    print(f"count_error_minus = {abs(counts['minus'] - transistor['n_minus']):.0f}")
    for name in ("strobe_low_changes", "trim_decision_errors"):
        if name in transistor:
            print(f"transistor_{name} = {transistor[name]:.0f}")
    print(f"precharge_plus_v = {runs['plus'][0]:.4f}")
    print(f"precharge_minus_v = {runs['minus'][0]:.4f}")
    print(f"discharge_beta_plus = {runs['plus'][1].beta0:.6f}")
    print(f"discharge_beta_minus = {runs['minus'][1].beta0:.6f}")
    print(f"curvature_per_v2 = {curvature:.4f}")
    print(f"tap_difference_mv = {1e3 * taps:.3f}")
    print(f"beta_estimate = {estimate:.6f}")
    print(f"beta1 = {first.beta0:.6f}")
    print(f"beta2 = {second.beta0:.6f}")
    print(f"beta_ratio = {second.beta0 / first.beta0:.4f}")
    print(f"gain1 = {first.gain:.5f}")
    print(f"gain2 = {second.gain:.5f}")
    print(f"fit_cycles = {fitted}")
    for name in ("beta_fit", "beta_estimate"):
        if name in transistor:
            print(f"transistor_{name} = {transistor[name]:.6f}")
    print(f"ota_gain_db = {20 * np.log10(amplifier['dc_gain']):.2f}")
    print(f"settling_tau_ns = {1e9 * parts['tau']:.3f}")
    print(f"ktc_dbfs = {dbfs(parts['ktc'] / OSR):.2f}")
    print(f"ota_white_dbfs = {dbfs(parts['sampled_white'] / OSR):.2f}")
    print(f"ota_band_dbfs = {dbfs(band):.2f}")
    print(f"sndr_v1_db = {sndr(v1):.2f}")
    print(f"sndr_untrimmed_db = {sndr(modulator.corrected(v1, v3, 0.0)):.2f}")
    print(f"sndr_trimmed_db = {sndr(modulator.corrected(v1, v3, estimate)):.2f}")
    print(f"sndr_noise_free_trimmed_db = {sndr(modulator.corrected(quiet_v1, quiet_v3, estimate)):.2f}")
    print(f"leakage_drop_db = {leakage[estimate] - leakage[0.0]:.2f}")
    print(f"stored_n_plus = {stored_counts['plus']}")
    print(f"stored_n_minus = {stored_counts['minus']}")
    print(f"stored_beta_estimate = {stored_estimate:.6f}")
    print(f"sndr_stored_trim_db = {sndr(modulator.corrected(v1, v3, stored_estimate)):.2f}")
    print(f"leakage_drop_stored_trim_db = {leakage[stored_estimate] - leakage[0.0]:.2f}")


if __name__ == "__main__":
    main()
