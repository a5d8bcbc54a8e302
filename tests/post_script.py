"""Runs one of the benches' post-processing scripts on a folder, as signoff does, and reads
the `name = value` lines that it prints."""
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_post(script, folder, seed="", supply=1.8):
    """Exit code, printed figures and standard error of tools/SCRIPT on FOLDER.

    seed=None leaves SIGNOFF_SEED out of the environment, as a bench without mismatch has it."""
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(supply), "PATH": "/usr/bin:/bin"}
    if seed is not None:
        environment["SIGNOFF_SEED"] = seed
    result = subprocess.run([sys.executable, str(ROOT / "tools" / script)], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    return result.returncode, figures, result.stderr
