from pathlib import Path

import pytest

import tools_path  # noqa: F401
import model_bench
from model import integrator

HEADER = """* tt
.include /kit/models.spice
.option seed=1 reltol=1e-3
.temp -40
.param vdd=1.62
.param vddd=1.62
"""


def test_stored_header_moves_temperature_and_supplies_only(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    stored = model_bench.stored_header(header, tmp_path).read_text()
    assert ".temp 27" in stored and ".param vdd=1.8" in stored and ".param vddd=1.8" in stored
    assert ".include /kit/models.spice" in stored and "-40" not in stored


def test_stored_header_refuses_a_header_without_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp -40\n", ""))
    with pytest.raises(SystemExit):
        model_bench.stored_header(header, tmp_path)


def test_figures_are_read_and_other_lines_ignored():
    found = model_bench.figures("note\nctrl_v = 6.77E-01\ndc_gain = 46.4\nError: x\n", "deck")
    assert found == {"ctrl_v": pytest.approx(0.677), "dc_gain": pytest.approx(46.4)}


def test_a_log_without_figures_fails():
    with pytest.raises(SystemExit):
        model_bench.figures("Error: measure failed\n", "deck")


def test_the_transistor_trim_keeps_the_trim_bench_length(tmp_path):
    deck = model_bench.compose("benches/trim.spice", tmp_path, "h.spice", "c.spice", "trim")
    own = (model_bench.ROOT / "benches/trim.spice").read_text()
    assert "let cycles = 140" in own and "let cycles = 140" in deck.read_text()


def test_compose_puts_header_and_netlist_after_the_title(tmp_path):
    deck = model_bench.compose("benches/model/discharge.spice", tmp_path, "h.spice", "c.spice", "d")
    lines = Path(deck).read_text().splitlines()
    assert lines[1:3] == [".include h.spice", ".include c.spice"]


@pytest.mark.parametrize("sign", [1, -1])
def test_predicted_counts_add_the_comparator_error_to_the_taps(sign):
    decay = integrator.Integrator(0.01, 0.0)
    runs = {"plus": (0.5, decay), "minus": (-0.5, decay)}
    # 0.5 (0.99)^k lies above 0.38 up to k = 27 and above 0.37 up to k = 29
    shifted = {"plus": 0.005, "minus": -0.005} if sign > 0 else {"plus": -0.005, "minus": 0.005}
    counts = model_bench.predicted_counts(runs, 0.375, shifted)
    expected = 32 if sign > 0 else 34
    assert counts == {"plus": expected, "minus": expected}


def block_runs(tmp_path, monkeypatch, refusal=None, header_text=HEADER):
    calls = []
    monkeypatch.setattr(model_bench, "run", lambda body, name, *rest: calls.append(name))

    def thresholds(folder, supply, logic_supply):
        if refusal is not None:
            raise SystemExit(refusal)
        return None, {}

    monkeypatch.setattr(model_bench, "comparator_thresholds", thresholds)
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return calls, lambda: model_bench.simulate_blocks(tmp_path, header, "cells.spice", 1.8, 1.8)


def test_block_runs_go_one_at_a_time_with_the_trim_last(tmp_path, monkeypatch):
    calls, simulate = block_runs(tmp_path, monkeypatch)
    seconds, stored = simulate()
    assert calls[0] == "thresholds" and calls[-1] == "trim" and len(calls) == 6
    assert set(seconds) == set(calls) and stored == "discharge_stored"
    assert (tmp_path / "cpu_seconds.json").exists()


def test_a_corner_at_the_production_trim_runs_its_discharge_once(tmp_path, monkeypatch):
    typical = HEADER.replace("-40", "27").replace("1.62", "1.8")
    calls, simulate = block_runs(tmp_path, monkeypatch, header_text=typical)
    _, stored = simulate()
    assert stored == "discharge" and "discharge_stored" not in calls and len(calls) == 5


def test_a_comparator_fault_stops_the_bench_before_the_longer_runs(tmp_path, monkeypatch):
    calls, simulate = block_runs(tmp_path, monkeypatch, "comparator 0 of flash m: no trip")
    with pytest.raises(SystemExit):
        simulate()
    assert calls == ["thresholds"]


def source_lines(text, name):
    """A source's element line from its values on, with its continuation lines."""
    lines = text[text.index(f"\n{name} ") + 1:].split("\n")
    length = 1 + next(k for k, line in enumerate(lines[1:]) if not line.startswith("+"))
    first = lines[0]
    return [first[first.index("(") if "(" in first else len(name):], *lines[1:length]]


def test_the_thresholds_deck_keeps_the_ramps_of_the_comparators_bench():
    own = (model_bench.ROOT / "benches/model/thresholds.spice").read_text()
    shared = (model_bench.ROOT / "benches/comparators.spice").read_text()
    for name in ("vxp", "vxn", "vinp_mid", "vinn_mid", "vsgn", "vcomb", "vstrobe_flash",
                 "vstrobe_trim", "vp1", "vp2", "r_xp", "c_xp"):
        assert source_lines(own, name) == source_lines(shared, name), name
    assert "\ntran 6.103515625n 18.36u 0 5n\n" in own and "\ntran 6.103515625n 18.36u 0 5n\n" in shared
