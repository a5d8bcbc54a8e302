#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$")
NEEDED = ("transistor_beta_fit", "transistor_beta_estimate", "beta_estimate", "beta1", "beta2")


def read(log):
    found = {}
    for line in Path(log).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in NEEDED if name not in found]
    if missing:
        raise SystemExit(f"{log}: no {', '.join(missing)}")
    return found


def main(image, logs):
    runs = {Path(log).parent.name: read(log) for log in logs}
    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=100)
    names = list(runs)
    place = range(len(names))
    series = (("transistor_beta_fit", "β1, 32-cycle fit of the trim bench", "o"),
              ("beta1", "β1, model's 32-cycle fit", "v"),
              ("beta2", "β2, model's 32-cycle fit", "s"),
              ("transistor_beta_estimate", "β̂ of the transistor counts", "x"),
              ("beta_estimate", "β̂ of the model's counts", "+"))
    for key, label, marker in series:
        axis.plot(place, [1e3 * runs[name][key] for name in names], marker, label=label)
    axis.set_xticks(list(place))
    axis.set_xticklabels(names)
    axis.set_ylabel("Pole error (×10⁻³)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
