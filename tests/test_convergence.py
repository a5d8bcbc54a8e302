import pytest

import tools_path  # noqa: F401
import convergence

DECK = """.option seed=1 reltol=1e-3
let cycles = 1150
tran $&step $&stop 0 0.5n
"""


def test_step_variant_tightens_only_the_limit():
    text = convergence.edit_deck(DECK, "step", 200)
    assert "tran $&step $&stop 0 0.25n" in text
    assert "let cycles = 200" in text
    assert "reltol=1e-3" in text


def test_reltol_variant_tightens_only_the_tolerance():
    text = convergence.edit_deck(DECK, "reltol", 180)
    assert "reltol=1e-4" in text
    assert "tran $&step $&stop 0 0.5n" in text


PACED = """.option seed=1 reltol=1e-3
BPACEA pacea 0 V = (1 - v(trim_done) / {vddd}) * sin(2 * pi * 280e6 * time)
BPACEB paceb 0 V = (1 - v(trim_done) / {vddd}) * sin(2 * pi * 280e6 * time + 2 * pi / 3)
BPACEC pacec 0 V = (1 - v(trim_done) / {vddd}) * sin(2 * pi * 280e6 * time + 4 * pi / 3)
CPACEA pacea 0 1p
let cycles = 1136
tran $&step $&stop 0 1n
"""


def test_uniform_variant_drops_the_pacer_and_halves_the_limit():
    text = convergence.edit_deck(PACED, "uniform", 320)
    assert "tran $&step $&stop 0 0.5n" in text
    assert text.count("\n* BPACE") == 3 and "\nCPACEA pacea 0 1p" in text
    assert "let cycles = 320" in text
    # A deck with a pacer source missing, or without its 1 ns limit, fails
    with pytest.raises(ValueError):
        convergence.edit_deck(PACED.replace("BPACEB", "* BPACEB"), "uniform", 320)
    with pytest.raises(ValueError):
        convergence.edit_deck(DECK, "uniform", 320)


def test_a_deck_without_the_setting_fails():
    with pytest.raises(ValueError):
        convergence.edit_deck(DECK.replace("0 0.5n", "0 2n"), "step", 200)
    with pytest.raises(ValueError):
        convergence.edit_deck(DECK, "gear", 200)


def test_review_cases_each_change_one_source():
    import review_runs
    deck = ("VVCM vcm_pin 0 0.9\nVINP inp_pin 0 SIN(0.9 {amplitude} {tone})\n"
            "VINN inn_pin 0 SIN(0.9 {-amplitude} {tone})\n")
    high = review_runs.edit_deck(deck, review_runs.CASES["R3, VCM 20 mV above the ladder midpoint"])
    assert "VVCM vcm_pin 0 0.920" in high and "SIN(0.9 {amplitude}" in high
    plus = review_runs.edit_deck(deck, review_runs.CASES["R9, DC input +0.5 Vref"])
    # +0.5 Vref differential is +0.25 V: 0.125 V on each side
    assert "VINP inp_pin 0 DC 1.0250" in plus and "VINN inn_pin 0 DC 0.7750" in plus
    minus = review_runs.edit_deck(deck, review_runs.CASES["R9, DC input -0.5 Vref"])
    assert "VINP inp_pin 0 DC 0.7750" in minus and "VINN inn_pin 0 DC 1.0250" in minus
    with pytest.raises(ValueError):
        review_runs.edit_deck(deck.replace("VVCM", "VREF"), review_runs.CASES["R3, VCM 20 mV below the ladder midpoint"])
