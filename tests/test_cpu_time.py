import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = ROOT / "tools" / "cpu_time.py"


def run(*command):
    return subprocess.run([sys.executable, str(SCRIPT), *command], capture_output=True, text=True)


def test_counts_the_cpu_of_a_busy_child():
    result = run("Busy", sys.executable, "-c", "import time\nend = time.process_time() + 1.0\n"
                 "while time.process_time() < end: pass")
    assert result.returncode == 0
    line = result.stdout.strip().splitlines()[-1]
    seconds = float(line.split("CPU-minutes (")[1].split(" s)")[0])
    assert 0.9 <= seconds <= 3.0


def test_an_idle_child_costs_no_cpu():
    result = run("Idle", sys.executable, "-c", "import time; time.sleep(1.0)")
    line = result.stdout.strip().splitlines()[-1]
    assert float(line.split("CPU-minutes (")[1].split(" s)")[0]) < 0.6
    assert float(line.split("minutes (")[2].split(" s)")[0]) >= 1


def test_passes_the_exit_status_on():
    assert run("Fail", sys.executable, "-c", "raise SystemExit(3)").returncode == 3


def test_refuses_a_missing_command():
    assert run("Nothing").returncode != 0
