"""The stability bench wires its own copy of the top, with the loop opened at GC for the Tian
probe. These tests hold that copy to circuits/kowl.sp, so a slip in the top reaches the
phase_margin row."""

from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "kowl.sp"
BENCH = ROOT / "benches" / "stability.sp"

# The bench's OTA drives gc_drv, and the probe closes the loop from there to gc.
PROBE = {"xota": {"gc": "gc_drv"}}
BENCH_ONLY = {"xwire"}  # the detector input's wire, as in every row bench


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def top_instances(text):
    """Instance lines of subckt kowl as {name: (nodes, model and parameters)}, nets as the
    bench names them (lower case, VSS as ground)."""
    inside = False
    instances = {}
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == "kowl":
            inside = True
        elif words[0] == ".ends" and inside:
            return instances
        elif inside and words[0].startswith("x"):
            instances[words[0]] = split_instance(words)
    raise ValueError("no complete subckt kowl in the top netlist")


def bench_instances(text):
    instances = {}
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0].startswith("x") and words[0] not in BENCH_ONLY and (
                "cparasitic" in words or any(word.startswith("kowl_") for word in words)):
            instances[words[0]] = split_instance(words)
    return instances


def split_instance(words):
    """Nodes up to the model name, which is the first word after the nodes that is a
    subcircuit of the design or a kit element."""
    for index, word in enumerate(words[1:], start=1):
        if word.startswith("kowl_") or word == "cparasitic":
            nodes = ["0" if node == "vss" else node for node in words[1:index]]
            return nodes, words[index:]
    raise ValueError(f"no model name in: {' '.join(words)}")


def differences(top_text, bench_text):
    top = top_instances(top_text)
    bench = bench_instances(bench_text)
    found = [f"{name} is in the bench only" for name in bench if name not in top]
    for name, (nodes, model) in top.items():
        if name not in bench:
            found.append(f"{name} is missing from the bench")
            continue
        expected = [PROBE.get(name, {}).get(node, node) for node in nodes]
        if bench[name] != (expected, model):
            found.append(f"{name}: top {' '.join(expected + model)}, bench {' '.join(bench[name][0] + bench[name][1])}")
    return found


def test_bench_copy_matches_top():
    assert differences(TOP.read_text(), BENCH.read_text()) == []


def test_exchanged_ota_inputs_in_top_are_found():
    top = TOP.read_text()
    slipped = top.replace("Xota DUMPL IOUTL GC", "Xota IOUTL DUMPL GC")
    assert slipped != top
    found = differences(slipped, BENCH.read_text())
    assert len(found) == 1 and found[0].startswith("xota")


def test_changed_wire_load_is_found():
    top = TOP.read_text()
    slipped = top.replace("Xwioutl IOUTL VSS cparasitic c=30f", "Xwioutl IOUTL VSS cparasitic c=3f")
    assert slipped != top
    assert [line.split(":")[0] for line in differences(slipped, BENCH.read_text())] == ["xwioutl"]


def test_instance_missing_from_bench_is_found():
    bench = BENCH.read_text()
    cut = "\n".join(line for line in bench.splitlines() if not line.lower().startswith("xwlift"))
    assert differences(TOP.read_text(), cut) == ["xwlift is missing from the bench"]


def test_extra_load_in_bench_is_found():
    bench = BENCH.read_text() + "Xwextra gc 0 cparasitic c=50f\n"
    assert differences(TOP.read_text(), bench) == ["xwextra is in the bench only"]


def test_top_without_subckt_fails():
    with pytest.raises(ValueError):
        differences(".subckt other A B\n.ends other\n", BENCH.read_text())
