import sys

import pytest

import tools_path  # noqa: F401
import logic_bench

LOG = """beta 0.0125: N_PLUS 27 (27), N_MINUS 27 (27), TRIM_FAIL 0
100: FAIL N_PLUS = 28, expected 27
failures = {failures}
unknown_outputs = {unknowns}
"""


def test_figures_of_a_log():
    assert logic_bench.figures(LOG.format(failures=3, unknowns=0)) == (3, 0)
    assert logic_bench.figures(LOG.format(failures=0, unknowns=12)) == (0, 12)


@pytest.mark.parametrize("output", [
    "",
    "failures = 0\n",
    "failures = 0\nunknown_outputs = many\n",
    "failures = 0\nunknown_outputs = 0\nfailures = 1\n",
])
def test_missing_or_garbled_figures_fail(output):
    with pytest.raises(ValueError):
        logic_bench.figures(output)


def test_a_run_that_ends_badly_counts_as_a_failure():
    assert logic_bench.judge(0, LOG.format(failures=0, unknowns=0)) == (0, 0, "")
    assert logic_bench.judge(1, LOG.format(failures=2, unknowns=5))[:2] == (2, 5)
    assert logic_bench.judge(1, LOG.format(failures=0, unknowns=0))[:2] == (1, 0)
    assert logic_bench.judge(None, "")[:2] == (1, 0)
    assert logic_bench.judge(0, "crashed\n")[:2] == (1, 0)


def script(folder, name, text):
    path = folder / f"{name}.py"
    path.write_text(text)
    return path


def test_run_keeps_the_log(tmp_path):
    testbench = script(tmp_path, "fake_tb", "print('failures = 4')\nprint('unknown_outputs = 1')\n")
    name, failures, unknowns, _ = logic_bench.run(testbench, tmp_path, command=(sys.executable,))
    assert (name, failures, unknowns) == ("fake_tb", 4, 1)
    assert "failures = 4" in (tmp_path / "fake_tb.log").read_text()
    crashed = script(tmp_path, "crash_tb", "raise SystemExit(3)\n")
    assert logic_bench.run(crashed, tmp_path, command=(sys.executable,))[1:3] == (1, 0)


def test_totals_and_exit(tmp_path, monkeypatch, capsys):
    results = {"first": ("first", 2, 0, ""), "second": ("second", 0, 3, "")}
    for order in (["first", "second"], ["second", "first"]):
        monkeypatch.setattr(logic_bench, "run", lambda testbench, folder: results[str(testbench)])
        assert logic_bench.main(["--strict", str(tmp_path), *order]) == 1
        printed = capsys.readouterr().out.splitlines()
        assert printed[-2:] == ["failures = 2", "unknown_outputs = 3"]
        assert logic_bench.main([str(tmp_path), *order]) == 0
        assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 2", "unknown_outputs = 3"]


def test_clean_totals_pass(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic_bench, "run", lambda testbench, folder: (str(testbench), 0, 0, ""))
    assert logic_bench.main([str(tmp_path), "one", "two"]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["failures = 0", "unknown_outputs = 0"]


@pytest.mark.parametrize("flags", [[], ["--strict"]])
def test_missing_testbench_fails(tmp_path, capsys, flags):
    assert logic_bench.main([*flags, str(tmp_path), str(tmp_path / "absent.vvp")]) == 1
    assert capsys.readouterr().out.splitlines()[-2] == "failures = 1"
