import pytest

import tools_path  # noqa: F401
import convergence

DECK = """.option seed=1 reltol=1e-3
let cycles = 1150
tran $&step $&stop 0 2n
"""


def test_step_variant_tightens_only_the_limit():
    text = convergence.edit_deck(DECK, "step", 200)
    assert "tran $&step $&stop 0 0.5n" in text
    assert "let cycles = 200" in text
    assert "reltol=1e-3" in text


def test_reltol_variant_tightens_only_the_tolerance():
    text = convergence.edit_deck(DECK, "reltol", 180)
    assert "reltol=1e-4" in text
    assert "tran $&step $&stop 0 2n" in text


def test_a_deck_without_the_setting_fails():
    with pytest.raises(ValueError):
        convergence.edit_deck(DECK.replace("0 2n", "0 50n"), "step", 200)
    with pytest.raises(ValueError):
        convergence.edit_deck(DECK, "gear", 200)
