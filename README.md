# KOWL

KOWL is a 6-bit MOS-only M-2M ladder current DAC for IHP SG13G2. It sets the
trip current of the supply-droop detectors in a processor's core-voltage
domain. A 10 uA reference is divided by a ladder of equal sg13_lv NMOS units
whose gates sit at one voltage, and code/64 of it is sourced from IOUT. It runs
from 1.08 to 1.32 V over -40 to 125 C and uses sg13_lv devices only. The units
are sized by the UICM mismatch equation, fitted to the kit's own Monte Carlo.

```
            VDD ──┬──────────────────────┬──────────────────┐
                  │                      │                  │
                 MPD (diode)       Min ──┴── Mout    cascoded PMOS mirror
                  │                      │ MI          │
 IREF ─► bias ─ VG, LIFT           MND  MNC ◄── GC ──┐  └──► IOUT ─► detector input
          │                         │    │           │
          │       D[5:0], EN ─► logic    │          OTA (folded cascode,
          │                  │ S, SB     │           │   PMOS input)
          └──────────────► ladder ── IOUTL ──────────┤ −
                          (M-2M, 6 bits) DUMPL ──────┘ +
```

The OTA holds IOUTL at DUMPL through MNC, so both ladder outputs sit at one
potential and the division holds at every code. DUMPL sinks through MND into
MPD, and MI is mirrored to IOUT. The bias block makes VG from a cascoded
replica of two ladder units fed by IREF, and the cascode and OTA biases from
VG. EN low parks every steering pair on DUMPL and turns the bias, OTA and
mirror off.

## Results

All figures are from the schematic (hand-written subcircuits with junction
areas and estimated wire loads; no layout is drawn yet), in the run
`signoff run signoff/kowl.toml`. The mismatch rows have 30 samples with fixed
seeds at the typical corner.

| Row | Limit | Worst | Where |
|---|---|---|---|
| DNL, every code, -40 and 125 C, 1.08 and 1.32 V | 0.5 LSB | 0.102 LSB | fast, 125 C, 1.32 V |
| DNL, worst of 30 mismatch samples | 0.5 LSB (stretch 0.25) | 0.225 LSB | typical |
| INL, worst of 30 mismatch samples | 0.75 LSB | 0.263 LSB | typical |
| Full-scale gain error against 63/64 of IREF | 3 % | 1.61 % | fast |
| Full-scale change, 1.08 to 1.32 V | 1 LSB | 0.106 LSB | fast |
| Compliance at code 63, 0.3 V to VDD - 0.3 V | 0.25 LSB | 0.144 LSB | slow, 1.08 V, -40 C |
| Supply current, IREF excluded | 70 uA | 32.6 uA | typical |
| Settling, code 0 to 63, to 0.5 LSB | 5 us | 0.91 us | fast |
| Phase margin of the output loop | 55 deg min | 76.4 deg | fast |
| Code walk with enable, typical | 0.5 LSB | 0.049 LSB | typical |
| Code walk with enable, every corner | 0.75 LSB | 0.100 LSB | fast |
| IOUTL to DUMPL | 5 mV | 0.146 mV | fast |
| Model DNL against the transistors | 0.1 LSB | not built | |

The datasheet (doc/datasheet.rst) carries the other figures, the power-down
currents and the compliance range at each corner. doc/notes.rst records how
the unit was chosen, the mismatch run against the UICM prediction, and each
design failure met so far. doc/design_review.rst keeps the review of the
plan. What is not built or not met yet is listed in signoff/pending.

## Running it

On a fresh machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
signoff on the path:

```
.ci/run      # installs what it uses, then runs the tests and signoff (make test)
make main    # linearity bench at typical: prints dnl_lsb, inl_lsb and gain_error_pct
```

`make test` checks that the generated netlists match their generators, runs
the Python tests, and runs `signoff run` on every configuration in signoff/.
Two runs of `.ci/run` on a clean clone with an empty HOME took 7 min 1 s and
8 min 5 s on 8 cores, of which the signoff run took 6 min 45 s and 7 min 52 s.

Design runs that CI does not make are Makefile targets too: `make
ladder-sweep` (the ladder alone over length and inversion level), and the
block benches in benches/blocks/.

## Sign-off

signoff is a tool the project needs. It is installed on the machine and is
not part of this repository. It runs the benches at every corner, holds each
figure to the specification and prints a verdict on its last line. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a block, and kowl.sp wiring them; kowl_ladder.sp is typed out by gen_ladder.py |
| benches/ | row benches (plain ngspice decks) and block benches in benches/blocks/ |
| model/ | DNL, INL, gain, phase margin, settling and code-walk measurements |
| design/ | gm/ID and inversion-level tables, the UICM fit and the mismatch predictor |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | Python tests, with their inputs in tests/cases/ |
| doc/ | datasheet, design notes, review table and plots (doc/plots.py) |
