"""The VG stability bench wires its own copy of the top, with the bias block's VG pin opened for
the Tian probe while its VGSENSE pin stays on the bus. These tests hold that copy to
circuits/kowl.sp."""

from pathlib import Path

import test_stability_wiring as wiring

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "kowl.sp"
BENCH = ROOT / "benches" / "vg_stability.sp"

DRIVER_PIN = 1  # position of VG among the bias block's pins; the probe joins vg_drv to the bus


def differences(top_text, bench_text):
    top = wiring.top_instances(top_text)
    bench = wiring.bench_instances(bench_text)
    found = [f"{name} is in the bench only" for name in bench if name not in top]
    for name, (nodes, model) in top.items():
        if name not in bench:
            found.append(f"{name} is missing from the bench")
            continue
        expected = list(nodes)
        if name == "xbias":
            expected[DRIVER_PIN] = "vg_drv"
        if bench[name] != (expected, model):
            found.append(f"{name}: top {' '.join(expected + model)}, bench {' '.join(bench[name][0] + bench[name][1])}")
    return found


def test_bench_copy_matches_top():
    assert differences(TOP.read_text(), BENCH.read_text()) == []


def test_sense_pin_left_off_the_bus_is_found():
    top = TOP.read_text()
    slipped = top.replace("Xbias IREF VG VG VCN", "Xbias IREF VG VGS VCN")
    assert slipped != top
    found = differences(slipped, BENCH.read_text())
    assert len(found) == 1 and found[0].startswith("xbias")


def test_ladder_on_the_driver_side_is_found():
    bench = BENCH.read_text().replace("Xladder vg s0", "Xladder vg_drv s0")
    found = differences(TOP.read_text(), bench)
    assert len(found) == 1 and found[0].startswith("xladder")
