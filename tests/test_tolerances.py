# ==============================================================================
# test_tolerances.py             explicit absolute tolerances in the tests
# ==============================================================================

import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent

# pytest.approx keeps 1e-12 and numpy 1e-8 unless told otherwise, which
# swallows a jitter in seconds or a noise density whole
CHECKED = sorted(path.name for path in TESTS.glob("test_*.py"))
KEYWORD = {"approx": "abs", "allclose": "atol", "isclose": "atol", "assert_allclose": "atol"}


def loose_calls(source):
    """(line, name) of every tolerance call without its absolute keyword."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        name = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", None)
        if name not in KEYWORD:
            continue
        keywords = {k.arg for k in node.keywords}
        if KEYWORD[name] not in keywords:
            found.append((node.lineno, name))
    return sorted(found)


@pytest.mark.parametrize("name", CHECKED)
def test_every_tolerance_names_its_absolute_floor(name):
    assert loose_calls((TESTS / name).read_text()) == []


def test_the_check_finds_a_default_floor():
    source = ("import numpy as np, pytest\n"
              "assert 1e-13 == pytest.approx(2e-13, rel=1e-9)\n"
              "assert np.allclose([1e-9], [2e-9], rtol=1e-6)\n"
              "assert 1e-13 == pytest.approx(1e-13, rel=1e-9, abs=0)\n"
              "assert np.isclose(1e-9, 1e-9, rtol=1e-6, atol=0)\n")
    assert loose_calls(source) == [(2, "approx"), (3, "allclose")]
    assert not (1e-13 == pytest.approx(2e-13, rel=1e-9, abs=0))
