import ast
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent


def approx_without_abs(source: str, name: str = "<source>") -> list[int]:
    # pytest.approx keeps an absolute floor of 1e-12 unless abs is given, which passes
    # any time under 1 ps and any capacitance under 1 pF, so every call must set abs
    lines = []
    for node in ast.walk(ast.parse(source, name)):
        if not isinstance(node, ast.Call):
            continue
        function = node.func
        called = function.attr if isinstance(function, ast.Attribute) else getattr(function, "id", None)
        if called == "approx" and not any(keyword.arg == "abs" for keyword in node.keywords):
            lines.append(node.lineno)
    return lines


# TEST FILES

def test_every_approx_gives_abs():
    paths = sorted(TESTS.glob("test_*.py"))
    assert len(paths) > 20 and sum(path.read_text().count("approx(") for path in paths) > 50
    misses = [f"{path.relative_to(TESTS.parent)}:{line}" for path in paths
              for line in approx_without_abs(path.read_text(), str(path))]
    assert misses == [], "pytest.approx without abs at " + ", ".join(misses)


# THE CHECK ITSELF

def test_calls_without_abs_are_found():
    source = ("import pytest\nfrom pytest import approx\n\n"
              "assert 1e-10 == pytest.approx(1e-10, rel=1e-3)\n"
              "assert 2.0 == approx(2.0)\n")
    assert approx_without_abs(source) == [4, 5]


def test_calls_with_abs_pass():
    source = ("assert 1e-10 == pytest.approx(1e-10, rel=1e-3, abs=0)\n"
              "assert 2.0 == approx(2.0, abs=1e-9)\n"
              "assert x == pytest.approx(\n    3e-15,\n    rel=1e-9,\n    abs=0,\n)\n")
    assert approx_without_abs(source) == []


def test_garbled_file_fails():
    with pytest.raises(SyntaxError):
        approx_without_abs("assert x == pytest.approx(3e-15, rel=1e-9\n")
