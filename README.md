# KOWL

KOWL is a 6-bit MOS-only M-2M ladder current DAC for IHP SG13G2. It sets the
trip current of the supply-droop detectors in a processor's core-voltage
domain. A 10 uA reference is divided by a ladder of equal sg13_lv NMOS units
whose gates sit at one voltage, and code/64 of it is sourced from IOUT. It runs
from 1.08 to 1.32 V over -40 to 125 C and uses sg13_lv devices only. The units
are sized by the UICM mismatch equation, fitted to the kit's own Monte Carlo.

```
            VDD ──┬──────────────────────┬──────────────────────┐
                  │                      │                      │
                 MPD (diode)       Min ──┤     Mout ◄── MG    cascoded PMOS mirror,
                  │                      │ MI ─ hold switch ─ rppd ─ MG (filter)
                  │                      │      Moutc ◄── booster (regulated cascode)
 IREF ─► bias ─ VG, LIFT           MND  MNC ◄── GC ──┐      └──► IOUT ─► detector input
   replica, VG driver (OTA)         │    │           │
          │   D[5:0], EN ─► logic (bit gates, update hold one-shot ─► TRACK)
          │                  │ S, SB     │          OTA (folded cascode,
          └──────────────► ladder ── IOUTL ──────────┤ −     PMOS input)
                          (M-2M, 6 bits) DUMPL ──────┘ +
```

The OTA holds IOUTL at DUMPL through MNC, so both ladder outputs sit at one
potential and the division holds at every code. DUMPL sinks through MND into
MPD, and MI is mirrored to IOUT. The bias block holds a cascoded replica of two
ladder units at IREF: an OTA senses the current that the replica does not
take, across a resistor from the IREF pin to VG, and drives the VG bus with
up to 24 uA, so the bus recovers quickly after the steering gates take their
charge. The cascode and OTA biases come from VG. A booster holds the output
pair's drain at the input pair's, which multiplies the output resistance by
its loop gain. Mout's gate MG follows MI through a 60 kohm filter whose
capacitance all goes to VDD, so a supply edge leaves Mout's VSG in place. Any
edge of D starts a one-shot that opens a switch between MI and the filter for
about 1.5 us, so the spikes that the steering pairs put on MI at a carry never
reach IOUT. EN low parks every steering pair on DUMPL and turns the bias, OTA
and mirror off.

## Results

The ladder is drawn (layout/kowl_ladder.py) and every bench of
signoff/kowl.toml simulates Magic's extraction of it; the bias, logic, OTA and
mirror are schematics with junction areas and estimated wire loads. (signoff's
table calls such a run "schematic", since not every block is drawn; the run
folders' cells.spice say "kowl_ladder, extracted by Magic".) The figures below
come from the clean-clone CI run of `signoff run signoff/kowl.toml` and
`signoff run signoff/kowl_ladder.toml`. doc/datasheet.rst gives every figure
with its corner and the run that made it.

| Row | Limit | Worst | Where |
|---|---|---|---|
| DNL, every code, -40 and 125 C, 1.08 and 1.32 V | 0.5 LSB | 0.093 LSB | slow, 125 C, 1.32 V |
| DNL, worst of 30 mismatch samples | 0.5 LSB (stretch 0.25, not met) | 0.299 LSB | typical |
| INL, worst of 30 mismatch samples | 0.75 LSB | 0.216 LSB | typical |
| Full-scale gain error against 63/64 of IREF | 3 % | 0.96 % | slow |
| Full-scale change, 1.08 to 1.32 V | 1 LSB | 0.104 LSB | fast |
| Compliance at code 63, 0.3 V to VDD - 0.3 V | 0.25 LSB | 0.0019 LSB | slow, 1.08 V, -40 C |
| The same at every corner (own row) | 0.25 LSB | 0.0097 LSB | fast |
| Supply current, IREF excluded | 70 uA | 60.4 uA | typical, code 63 |
| Settling, code 0 to 63, to 0.5 LSB, update hold included | 5 us | 2.49 us | slow |
| Settling of the carries 63-32, 32-31, 31-32 (own rows) | 5 us | 1.93 us | fast |
| Glitch beyond the step at 31-32, 32-31, 63-32, 32-63, 63-0, 0-63 (own rows) | 2 LSB | 1.05 LSB | slow, 63 to 32 |
| IOUT through a 240 mV, 10 ns supply edge, codes 32 and 63, both ways (own rows) | 2 LSB | 1.00 LSB | slow, code 63, falling |
| Filter time constant (own row) | 0.1 to 0.2 us | 0.111 to 0.189 us | fast, slow |
| Overshoot after EN rises (own row) | 10 % | 0.63 % | fast |
| Settling after EN rises (own row) | 5 us | 3.43 us | slow |
| Overshoot after a 1 us VDD ramp, IREF on 20 us before (own row) | 10 % | 0.72 % | fast |
| Settling after a 1 us VDD ramp, IREF on 20 us before (own row) | 5 us | 4.11 us | slow |
| Phase margin of the output loop | 55 deg min | 76.3 deg | fast |
| Phase margin of the VG driver, bus as drawn and 184 pF added (own rows) | 55 deg min | 58.3 deg, 78.8 deg | slow |
| Phase margin of the output booster (own row) | 55 deg min | 74.1 deg | fast |
| Staircase fallbacks past its first point, and at its first point (own rows) | 0 | 0 | every point and sample |
| Code walk with enable, typical | 0.5 LSB | 0.181 LSB | typical |
| Code walk with enable, every corner | 0.75 LSB | 0.224 LSB | slow |
| IOUTL to DUMPL | 5 mV | 0.15 mV | fast |
| Ladder alone, extracted, every code (kowl_ladder.toml) | 0.5 LSB | 0.188 LSB | slow |
| Model DNL against the transistors | 0.1 LSB | 0.017 LSB | slow |
| Model DNL, own row | 0.5 LSB | 0.101 LSB | fast |
| Model against the transistors, 5 mismatch samples (own row) | 0.1 LSB | 0.049 LSB | typical |

The power-up rows hold with IREF flowing for 20 us before VDD rises, as in
the enable bench. When IREF starts together with the supply ramp or later,
the peak after the ramp is several percent of full scale at fast, and the
settling fails its 5 us own row at slow (KOWL datasheet, Enable and
power-up).

In the clean-clone CI run every row of kowl.toml was met (spec 40 of 40).
Four of the five planted faults were caught. The swapped OTA inputs were
not: the faulted stability bench found no operating point at typical, so
the row errored there instead of failing, while slow and fast printed a
margin of -180 deg at every code. That fault is listed on signoff/pending, so
kowl.toml ends SIGNOFF OPEN. The DNL stretch is missed in this run's draw
(0.299 LSB, sample 26) and gates nothing.

The drawn ladder is 272.3 by 42.2 um (11,500 um2), DRC clean and LVS matched;
its picture is doc/plots/ladder_layout.png. The switch PMOS wells sit on VG.
doc/notes.rst records the layout, the mismatch comparison, the crossings run and each
design failure; doc/design_review.rst keeps the review cases and their runs.
The Verilog-A model (model/kowl.va) is fitted at each corner from block runs
by the model bench; doc/notes.rst keeps its 500-sample mismatch and sine
records, made by `make model-mismatch` and `make model-sine`.

## Running it

On a fresh machine with ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` and
signoff on the path:

```
.ci/run      # installs what it uses, then runs the tests and signoff (make test)
make main    # linearity bench at typical: prints dnl_lsb, inl_lsb and gain_error_pct
```

`make test` checks that the generated netlists match their generators, runs
the Python tests, and runs `signoff run` on every configuration in signoff/.
`.ci/run` installs python3-venv and puts a virtual environment under build/
first on PATH for the tests and the benches' post steps, so it runs with the
machine's plain PATH too. A clean-clone `.ci/run` with an empty HOME and
/usr/bin first on PATH took 64 min 35 s on 8 cores, far over the 30-minute
aim: signoff on kowl.toml took 1700 s for the rows and 2107 s for the five
planted faults. The 64-code staircase costs 2.2 to 2.6 s of CPU a code
(doc/notes.rst, Staircase), and the runs of the bit-4 DNL fault ran one
after another. That run ended SIGNOFF OPEN on kowl.toml, whose one open item
is the swapped-OTA fault on signoff/pending, and SIGNOFF PASS on
kowl_ladder.toml.

`make main` builds the netlists, the layout and the model and runs the
linearity bench at typical, 27 C (two supply points side by side). It took
91.1 s on an idle machine before the update hold and was not timed again;
each staircase run now costs about twice the CPU (doc/notes.rst, Staircase).

Design runs that CI does not make are Makefile targets too: `make
staircase-check` (each code of the staircase against its own operating point), `make
ladder-sweep` (the ladder alone over length and inversion level), `make
crossings` (block and loop benches at the crossings of the ranges), `make
layout` and `make rules`, `make model-mismatch` and `make model-sine` (the
model's records, from a model bench run's cards), and the block benches in
benches/blocks/.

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
| layout/ | the ladder's gdstk script and the own rule script (LU.b, wide-metal spacing) |
| benches/ | row benches (plain ngspice decks) and block benches in benches/blocks/ |
| model/ | the Verilog-A model, its bench, fit and records |
| measure/ | the benches' measurements: DNL, INL, gain, phase margin, settling, carries, enable, droop and the code walk |
| design/ | gm/ID and inversion-level tables, the UICM fit and the mismatch predictor |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | Python tests, with their inputs in tests/cases/ |
| doc/ | datasheet, design notes, review table and plots (doc/plots.py) |
