import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import rule_cases  # noqa: E402

RULES = ROOT / "layout" / "rules.py"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return rule_cases.cases(tmp_path_factory.mktemp("rule_cases"))


def measure(path):
    return subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)


CASES = [
    "tie_19um", "tie_21um", "no_tie",
    *[f"{layer}_{suffix}" for layer in rule_cases.WIDE for suffix in ("at", "under")],
    "metal1_0p3_wide", "metal2_short_run",
    "no_activ", "no_metal", "slanted_metal2", "garbled", "missing",
]


@pytest.mark.parametrize("name", CASES)
def test_case(drawn, name):
    path, expected = drawn[name]
    result = measure(path)
    assert result.returncode == expected, result.stdout + result.stderr


def test_violations_name_their_rule(drawn):
    assert "LU.b" in measure(drawn["tie_21um"][0]).stdout
    assert "TopMetal2: space under 5 um" in measure(drawn["topmetal2_under"][0]).stdout
    assert "Metal4: space under 0.24 um" in measure(drawn["metal4_under"][0]).stdout


def test_every_case_is_run(drawn):
    assert sorted(drawn) == sorted(CASES)
