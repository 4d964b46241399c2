"""The booster bench opens the loop in a generated copy of the mirror. These tests hold the copy
to circuits/kowl_mirror.sp, so the bench measures the circuit that the rows simulate."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import gen_booster  # noqa: E402

MIRROR = (ROOT / "circuits" / "kowl_mirror.sp").read_text()
TOP = (ROOT / "circuits" / "kowl.sp").read_text()


def test_copy_differs_only_at_the_opened_gate():
    original = gen_booster.subcircuit(MIRROR, "kowl_mirror")
    probed = gen_booster.probed_mirror(MIRROR)
    assert len(probed) == len(original)
    changed = [(before, after) for before, after in zip(original[1:-1], probed[1:-1]) if before != after]
    assert changed == [(
        next(line for line in original if line.lower().startswith("xb2 ")),
        next(line for line in probed if line.lower().startswith("xb2 ")),
    )]
    assert changed[0][1].split()[2] == "XOP"
    assert probed[0].split()[2:] == original[0].split()[2:] + ["XO", "XOP"]
    assert probed[0].split()[1] == "kowl_mirror_probe"


def test_top_places_the_copy_with_the_probe_ports():
    probed = gen_booster.probed_top(TOP)
    mirrors = [line for line in probed if line.split()[-1] == "kowl_mirror_probe"]
    assert len(mirrors) == 1
    assert mirrors[0].split()[-3:-1] == ["XO", "XOP"]
    assert not any(line.split()[-1] == "kowl_mirror" for line in probed)


def test_mirror_without_the_device_fails():
    cut = "\n".join(line for line in MIRROR.splitlines() if not line.lower().startswith("xb2 "))
    with pytest.raises(ValueError):
        gen_booster.probed_mirror(cut)


def test_device_on_another_gate_fails():
    moved = MIRROR.replace("Xb2 BF2 XO BT", "Xb2 BF2 XI BT")
    assert moved != MIRROR
    with pytest.raises(ValueError):
        gen_booster.probed_mirror(moved)


def test_top_without_the_mirror_fails():
    cut = "\n".join(line for line in TOP.splitlines() if not line.lower().startswith("xmirror"))
    with pytest.raises(ValueError):
        gen_booster.probed_top(cut)
