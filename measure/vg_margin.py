#!/usr/bin/env python3

import argparse

import loopgain
import wrdata


def renamed(results, load):
    """pm_deg becomes pm_220p_deg, and so on for every figure of the loaded bus."""
    figures = {}
    for name, value in results.items():
        stem, unit = name.rsplit("_", 1)
        figures[f"{stem}_{load}_{unit}" if load else name] = value
    return figures


def main():
    parser = argparse.ArgumentParser(
        description="Phase margin of the VG driver loop from two Tian probe runs, the bus as drawn "
        "(pm_deg) and with the 8-bit ladder's gates added (pm_220p_deg)."
    )
    parser.add_argument("bus", help="wrdata file of the probe with the bus as drawn")
    parser.add_argument("heavy", help="wrdata file of the probe with the bus at about 220 pF")
    arguments = parser.parse_args()

    def measure_both():
        blocks = []
        for path, load in ((arguments.bus, ""), (arguments.heavy, "220p")):
            results, notes = loopgain.measure(path)
            blocks.append((renamed(results, load), [f"loop {path}"] + notes))
        return blocks

    wrdata.run(measure_both)


if __name__ == "__main__":
    main()
