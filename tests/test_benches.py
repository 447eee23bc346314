# ----------------------------------------------------------------------------
# test_benches.py    Traps in the text of the bench decks
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
ALTERPARAM = re.compile(r"^\s*alterparam\s+(\w+)\s*=\s*(.*?)\s*$", re.M)


def single_token_values(text):
    """Names whose alterparam value is more than one token; ngspice keeps only the first."""
    return [name for name, value in ALTERPARAM.findall(text) if len(value.split()) != 1]


def test_alterparam_of_an_expression_is_found():
    assert single_token_values("alterparam vdiff = $side * 17.6m\nalterparam q = $charge\n") == ["vdiff"]


@pytest.mark.parametrize("deck", sorted(BENCHES.glob("*.sp")), ids=lambda path: path.name)
def test_every_alterparam_sets_one_token(deck):
    assert single_token_values(deck.read_text()) == []
