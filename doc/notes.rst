Design notes
============

What was run, what it gave, and each design failure met on the way with its
cause and fix. Every figure names the run that made it. "Schematic" means the
hand-written subcircuits in circuits/ with the kit's models, no extraction.
"Extracted ladder" means Magic's extraction of the drawn ladder (capacitance
only) with every other block as its schematic, which is what every bench of
signoff/kowl.toml simulates since the ladder was drawn. Figures of the first
cut, taken before the ladder was drawn, say so.

Choice of the unit
------------------

Length and inversion level (DR-2)
   Run: ``make ladder-sweep`` (benches/blocks/ladder_sweep.py), the ladder
   alone without mismatch, outputs held at one potential, replica and LIFT
   ideal, VX = LIFT + Ut (sqrt(1 + i_f) + 3) + 50 mV, at tt 27 C, ss 1.08 V
   -40 C, ff 1.32 V 125 C, tt -40 C and tt 125 C. Worst systematic DNL over
   those five cases:

   ======  =====  ===================
   L (um)  i_f    DNL (LSB), schematic
   ======  =====  ===================
   4       30     up to 0.31
   8       30     0.115 to 0.222
   8       60     0.035 to 0.129
   ======  =====  ===================

   L = 8 um at i_f = 60 is the only choice of those three that holds the
   architecture's 0.15 LSB budget in every case, so the unit is L = 8 um,
   two fingers, and its width sets i_f near 60 at 10 uA.

Area (DR-1)
   Run: ``python3 design/predictor.py`` with the fit of
   ``python3 design/mismatch_fit.py`` (single-device Monte Carlo of the kit,
   fixed seeds). Fit: NMOS N_oi = 1.385e13 cm^-2, B^2 = -2.09e-4 um^2 (the
   kit's mismatch is a pure threshold shift, so the B term comes out
   slightly negative and is kept as fitted), PMOS N_oi = 5.76e12 cm^-2;
   the implied A_VT is 3.91 mV um (NMOS) and 2.21 mV um (PMOS). At
   L = 8 um the drawn unit (W = 14.4 um, 115 um^2, i_f = 54) is predicted at
   a DNL sigma of 0.084 LSB at the MSB step and an INL sigma of 0.048 LSB
   (``python3 design/predictor.py --length 8 --inversion 54.3``); 81 um^2
   would have met the 0.10 LSB budget of the architecture.
   The predictor's own check (``python3 design/ladder_mc.py``, 240 kit
   ladders at L = 8 um, i_f = 30) gave 0.0823 LSB against 0.0806 LSB
   predicted.

Mismatch run of the whole DAC against the prediction
   See `Mismatch result`_ below.

Bias levels (DR-3)
   Run: ``cd benches/blocks && ngspice -b bias.sp``. VX - LIFT is 0.243 to
   0.271 V at -40 C, 0.297 to 0.331 V at 25 C and 0.388 to 0.434 V at 125 C
   over the codes, so it grows with temperature as the ladder's saturation
   voltage does. The VX code span is 28 to 45 mV.

Ladder layout
-------------

``layout/kowl_ladder.py`` (``make layout``) draws the ladder from the sizes
in ``circuits/gen_ladder.py``, so netlist and layout can't drift apart. The
unit is the kit's two-finger nmos PCell (14.4/8 um), made once and placed 30
times in two rows of 15 at an 18 um pitch, with a dummy at each row end.
Each bit has its steering pair in one column and its series and shunt units
in the column mirrored about the centre, and the two termination units sit
in the centre column, so every bit's centroid is at the array's centre:

========  ===============================================================
Row A     dum std1 shu4 std0 shu5 std2 shu3 ter2 std3 shu2 std5 shu0 std4 shu1 dum
Channel   17 Metal2 straps, IOUTL to DUMPL
Row B     dum sti1 ser4 sti0 ser5 sti2 ser3 ter1 sti3 ser2 sti5 ser0 sti4 ser1 dum
Switches  six blocks of six devices under the steering columns, with the S and SB pins
========  ===============================================================

Row A is row B turned by 180 degrees. The unit is symmetric, so every device
keeps the same orientation and the same neighbours. Each slot leaves room
for a unit 10% wider.

- Substrate ties: a P+ tie row runs along the outer side of each row, and
  the two are joined in Metal1 at both ends. The farthest N+ area is 8.7 um
  from a tie (``make rules``), against 20 um for LU.b.
- Straps: IOUTL, DUMPL, LIFT and VG are Metal2 straps 0.6 um wide, the
  internal nodes 0.3 um, all spaced 0.36 um (0.24 um is needed beside
  Metal2 wider than 0.39 um). No strap carries more than 10 uA, so the
  width is set by a drop under 0.5 mV along the array, not by current
  density. The steering gates are reached through Metal3.
- ``signoff run signoff/kowl_ladder.toml``: area 11,680 um2 (272.3 by
  42.9 um) as first drawn, 11,500 um2 (272.3 by 42.2 um) since the switch
  wells moved to VG, DRC zero errors, LVS matched, 773 fF of extracted
  wiring as first drawn, 742 fF now with about 290 fF on VG (VG
  306 fF, IOUTL 26, DUMPL 42, LIFT 4, internal nodes 10 to 51 fF, against
  the first cut's estimate of 120 fF on VG and 60 fF on the others). On the
  extracted ladder alone, outputs at 0.45 V, ladder_dnl is 0.082 LSB at
  typical, 0.188 LSB slow and 0.114 LSB fast, against 0.5. The schematic
  gives the same figures to 1e-5 LSB, as a DC sweep with capacitance-only
  extraction should. The whole run takes about 30 s.
- ``layout/rules.py`` is stricter than the kit's deck on LU.b: it asks every
  part of every N+ area outside NWell to be in reach, where the deck flags
  only transistor areas with no part in reach. It measures spacing between
  separate shapes only, not notches within one shape, and refuses slanted
  edges. On its test cases the kit's deck agrees with it (M1.e, M2.e, M1.f
  and TM2.bR fire on the cases 10 nm under the rule and nothing fires at
  it).
- With the series unit of bit 4 widened 10% in the layout script and the
  generator alike (a scratch copy), DRC and LVS stayed clean, the
  extraction held the 7.92 um fingers and ladder_dnl rose to 1.54 to 1.65
  LSB, so the next planted fault reaches the row through the layout.
- The planted fault tests/faults/bit4_series_wide.patch does the same in
  a patched copy with ``make -B netlists layout``: the whole DAC's
  cells.spice holds the two 7.92 um fingers of Xser4, and ``signoff sim
  signoff/kowl.toml linearity --corner typ_1p20V_27C --samples 0`` gives
  DNL 1.57 to 1.83 LSB over the four supply and temperature points.

Mismatch result
---------------

First cut, schematic ladder: ``signoff run signoff/kowl.toml`` (rows
dnl_mismatch and inl_mismatch), 30 samples with the tool's fixed seeds at
typ_1p20V_27C, every device of the DAC mismatched, spread taken by
``python3 design/mc_compare.py build/signoff/kowl/spec/linearity``:

==============================  ==========  =========  =================
Quantity                        Simulated   Predicted  Ratio
==============================  ==========  =========  =================
DNL sigma at the MSB step       0.092 LSB   0.084 LSB  1.09
INL sigma, worst code (32)      0.091 LSB   0.048 LSB  1.89
Worst DNL of 30 samples         0.225 LSB
Worst INL of 30 samples         0.263 LSB
==============================  ==========  =========  =================

The DNL agreed with the UICM prediction; the INL was twice the ladder's own
(the kit Monte Carlo of 240 ladders, ``python3 design/ladder_mc.py --length 8
--inversion 54.3``, gives 0.049 LSB at code 32).

Cause of the INL excess (review case CR-6). In a scratch copy a 0 V source
between the ladder and IOUTL recorded the ladder's own current beside IOUT in
the same 30 samples (``signoff sim signoff/kowl.toml linearity --corner
typ_1p20V_27C --samples 30``). The ladder current gave 0.052 LSB of INL sigma
and IOUT 0.090 LSB, so the excess lies between IOUTL and IOUT, in the output
mirror. A threshold mismatch between Min and Mout scales IOUT by a share that
follows gm/ID, and gm/ID changes from near weak inversion at code 0 to i_f
about 4 at full scale, so the error bends with code. With Min, Mout and MPD
at four times the area (96/2 um, same W/L) the same probe gave 0.060 LSB for
IOUT against 0.052 LSB for the ladder. 192/1 um gave 0.066 LSB but raised the
code-0 output at fast_1p32V_125C from 16 to 82 nA and the gain error there
to 2.03 %, so 96/2 um was kept.

A second draw of samples with the ladder extracted and the 96/2 um mirror
(``signoff sim signoff/kowl.toml linearity --corner typ_1p20V_27C --samples
30 --seed 7``, before the steering-ready change, which does not act at DC):
worst DNL 0.225 LSB (stretch 0.25 met), worst INL 0.208 LSB, DNL sigma at the
MSB step 0.109 LSB against 0.084 predicted, INL sigma 0.068 LSB against
0.048. CI's own draw on the final circuits (the clean-clone ``.ci/run``,
``python3 design/mc_compare.py build/signoff/kowl/spec/linearity``): worst
DNL 0.242 LSB (stretch 0.25 met, by 0.008), worst INL 0.196 LSB, DNL sigma
at the MSB step 0.077 LSB against 0.084 predicted, INL sigma 0.054 LSB
against 0.048. Both draws are with the ladder extracted. Note that Magic extracts each finger of a
unit as its own device, so each finger draws its own mismatch; for the
kit's per-device sigma this is equivalent to one draw of the whole unit.

Behavioural model
-----------------

model/kowl.va gives IOUT = G IREF sum(b_k w_k) + I_leak through one pole.
The model bench (``model/model_bench.py``, the command bench ``model`` of
signoff/kowl.toml) fits it at each corner from three block runs and then
compares it with the whole DAC's own 64-code sweep, which never enters the
fit:

- Ladder run (benches/model/ladder.sp): the extracted ladder with the real
  bias block, code 0, each bit alone and code 63. DUMPL hangs from a copy of
  MND and the bleed, so it follows the code as in the DAC, and IOUTL is held
  at DUMPL's level. Gives w_k, the ladder's current over IREF, IOUTL at code
  0 and the IREF pin's resistance.
- Mirror run (benches/model/mirror.sp): bias, OTA and mirror with the
  ladder's currents drawn by the bench at five shares of full scale. Gives
  the mirror's gain and its own code-0 output.
- Step run (benches/model/step.sp): code 0 to 63 on the whole DAC. tau is
  the time from the code edge to 63 % of the step.

``signoff sim signoff/kowl.toml model --samples 0`` (ladder extracted, about
1.5 to 2 CPU-minutes a corner, most of it the whole DAC's sweep):

=====================  =============  ===============  ===============
Figure                 typ_1p20V_27C  slow_1p08V_m40C  fast_1p32V_125C
=====================  =============  ===============  ===============
DNL difference, LSB    0.011 (32)     0.014 (1)        0.031 (1)
Model DNL, LSB         0.048          0.027            0.105
Transistor DNL, LSB    0.054          0.040            0.102
Model INL, LSB         0.037          0.025            0.069
Model gain error, %    0.65           0.85             1.16
w5, w4                 0.50052        0.49990          0.50101
                       0.25028        0.25027          0.25036
G                      1.0056         1.0077           1.0097
I_leak, nA             5.54           5.12             15.26
tau, ns                54             154              74
=====================  =============  ===============  ===============

Notes on the fit:

- The worst differences at slow and fast sit at code 1, where the model's
  code-0 current decides the step.
- The sum of the single-bit steps is 0.13 to 0.14 LSB short of the code-63
  step, because the ladder's total rises about 0.3 % as DUMPL rises with
  code. That costs the model 0.05 to 0.1 % of gain, not DNL.
- The DAC's step has a fast part (about 74 % within 60 ns at typical) and a
  tail of several hundred ns, so the one pole at the 63 % point settles to
  0.5 LSB in about 0.26 us against 0.8 to 1 us for the transistors. The
  model is not meant for settling figures.

Under mismatch the three runs place the blocks in the order of the DAC's top
with the ladder first (the mirror run parks a ladder of its own on DUMPL's
level), so a sample draws the same devices in each. The code-0 output then
agrees within 0.01 nA in every sample, where it differed by up to 17 nA with
the mirror run's blocks alone. Own row model_agreement_mismatch, 5 samples at
typical (``signoff sim signoff/kowl.toml model --samples 5 --corner
typ_1p20V_27C``): 0.014 to 0.050 LSB. The rest is the output mirror's gain
bending with code (review case CR-6), which per-bit weights cannot carry.

The bit-4 fault moves the model too. In the patched copy (the fault's
build, ``make -B netlists layout model``) the model bench at typical gives
model DNL 1.688 LSB against 1.697 on the transistors, w4 0.2572 and w5
0.4868, and a DNL difference of 0.010 LSB. So the fault entry on model_dnl
is caught only because the model reads its ladder run.

Records of the model
--------------------

Both records take the cards kowl_fit.mod that the model bench writes into
each corner's run folder, and, for the DAC's spread, the 30-sample folders
of the linearity row. The figures below come from the clean-clone CI run
of the design with the update hold and filter:

::

    make model-mismatch MODEL_PARAMS=<CI run>/spec/model MISMATCH_RUNS=<CI run>/spec/linearity
    make model-sine MODEL_PARAMS=<CI run>/spec/model

500-sample mismatch run at typical (model figures, ``model/model_mismatch.py``,
seed 1). Each sample draws the six weights about the typical card, once with
the sigma of the UICM predictor (unit errors drawn independently and mapped
through the ladder's sensitivities) and once with the covariance of the
weights fitted to the 30 transistor samples.

==================================  =========  =======
Figure                              Predictor  DAC run
==================================  =========  =======
Sigma DNL, MSB step, LSB            0.081      0.114
3 sigma DNL, LSB                    0.242      0.342
Worst DNL of 500, LSB               0.314      0.486
DNL yield at 0.5 LSB                100 %      100 %
Stretch yield at 0.25 LSB           99.8 %     96.4 %
Sigma INL, worst code, LSB          0.040      0.057
Worst INL of 500, LSB               0.157      0.250
INL yield at 0.75 LSB               100 %      100 %
30-sample run within 0.25 LSB DNL   94.2 %     33.3 %
==================================  =========  =======

This draw of the 30 transistor samples has an MSB weight sigma of 0.178 %
against the predictor's 0.126 % (0.112 LSB of DNL sigma at the MSB step
against 0.084), where the earlier design's CI draw had 0.074 LSB and the
seed-7 draw 0.109 LSB. Each sigma from 30 samples is uncertain by about
13 %, so this draw sits high rather than showing a new error source, but
it was not traced further. The limits keep their margin, and the stretch
row is now missed in CI's draw (0.299 LSB), as the model predicts for two
draws in three with this spread.

The earlier design's record, for comparison: DAC run sigma DNL 0.074 LSB,
stretch yield 98.8 %, 30-sample stretch 69.6 %.

The model's INL sigma (0.057 LSB) is below the transistors' (0.068 LSB),
because the mirror's bending is not in per-bit weights.

Sine record as in section 4.2 of "Design and Linearity Analysis of a M-2M DAC
for Very Low Supply Voltage" (model figures, ``model/model_sine.py``): an
ideal 6-bit quantiser, 7 cycles in 255 samples at 10 kHz (274.5 Hz), codes
through 1 us edges, IOUT sampled 1 us before each edge.

=================  ========  =========  =======  =========
Corner             SFDR dBc  SINAD dB   THD dBc  ENOB bits
=================  ========  =========  =======  =========
typ_1p20V_27C      49.61     38.04      -53.21   6.03
slow_1p08V_m40C    49.59     38.02      -53.07   6.02
fast_1p32V_125C    49.62     38.04      -53.08   6.03
Ideal weights      49.61     38.02      -53.11   6.02
=================  ========  =========  =======  =========

At every corner the spectrum is that of the quantiser, because the ladder's
errors are a small part of an LSB. The paper reports 44 dB between the
signal and the third harmonic and an ENOB of 7 bits for its standard-device
DAC (5.7 bits for the low-threshold one). Its 7 bits follow from that 44 dB
as (SFDR - 1.76)/6.02; the same reading of our 49.6 dB gives 7.9 bits, while
ENOB from SINAD cannot pass 6.02 bits for a 6-bit code. This test is
insensitive to DNL at the limit: a card with 0.5 LSB of DNL at the MSB step
keeps SFDR at 49.6 dBc and lowers SINAD to 37.45 dB (ENOB 5.93). The cards
of the design with the update hold give the same record as the earlier
design's within 0.02 dB, because the hold and filter act only between codes.

Planted faults
--------------

Each fault is a patch under tests/faults/ that signoff applies to a copy
before it reruns the named check. The last clean-clone CI run, with the
update hold and filter, gave:

=======================  =====================  ============================================
Fault                    Check                  Caught by (CI run)
=======================  =====================  ============================================
ota_inputs_swapped       spec:phase_margin      not caught: no operating point at typical
logic_bit0_swapped       spec:function_typical  1.55 LSB at typical
bit4_series_wide         spec:dnl               1.56 to 1.86 LSB at all 12 points
bit4_series_wide_model   spec:model_dnl         model DNL 1.56 to 1.84 LSB at the 3 corners
ladder_drain_off_strap   lvs (kowl_ladder)      IOUTL lacks one drain, one net unmatched
hold_capacitor_typo      spec:glitch_32_31      2.87 LSB at slow, 2 of 3 corners over
=======================  =====================  ============================================

The swapped OTA inputs printed pm_deg -180 at every code at slow and fast,
but at typical the faulted stability bench found no operating point, so the
row errored and signoff does not count it as caught. Before the update hold
it was caught at every corner. It stands on signoff/pending as a listed
miss.

Crossings
---------

Run: ``make crossings`` (``benches/crossings.py``, schematic, the
configuration's simulator options), each block bench and the loop benches at
six crossings. Every run converged and every figure meets its row. Worst
figures per crossing:

======================  =========  ==========  ===========  =========  =========
Crossing                DNL (LSB)  Gain (%)    PM (deg)     Settle us  Ladder DNL
======================  =========  ==========  ===========  =========  =========
ss, 1.08 V, -40 C       0.040      0.74        79.4         0.77       0.188
ss, 1.08 V, 125 C       0.094      0.69        79.5         0.74       0.104
ff, 1.08 V, 125 C       0.093      0.99        76.8         0.79       0.113
ff, 1.32 V, -40 C       0.026      0.73        76.6         0.73       0.285
ss, rc bcs, 1.08 V,     0.040      0.75        77.7         0.58       0.261
-40 C
ff, rc wcs, 1.32 V,     0.104      1.09        78.8         0.89       0.114
125 C
======================  =========  ==========  ===========  =========  =========

DNL and gain are of the whole DAC (linearity bench), PM the worst of codes 0,
1, 32 and 63 (stability bench), "Ladder DNL" the ladder alone with both
outputs held at 0.45 V (benches/ladder.sp). The ladder alone reads worse
when cold, because the DAC holds its outputs near LIFT + 0.25 V at -40 C and
the bench holds them higher. The bias block bench gives VX - LIFT of 0.24 to
0.27 V at -40 C and 0.38 to 0.44 V at 125 C, and the OTA block bench 70 to
81 deg. The first run was made before the steering-ready change of the
logic; the run on the final circuits (1.5 min on 8 cores) repeated every
figure of the table.

VG driver
---------

The bias block drives the gate bus VG with a current-mirror OTA (design
review DR-15, review case RS-5). IREF enters the pin, where the replica
takes it through its cascode Xrepc, and Xrx (56 kohm, rppd) joins the pin
to VG. Whatever the replica does not take flows in Xrx. The OTA has its
non-inverting input at the pin and its inverting input at the VG pin, and
it pushes six times its pair's difference current into the bus. At balance
the pin sits within about 1 mV of VG, so the replica carries IREF while
Xrepc on VCN holds its drain at the ladder's output level. The replica,
master and sensor gates sit on VGSENSE, which the top ties to VG, so the
loop can be opened between the driver and every gate on the bus.

- Output stage. The output is the drain pair of two 6:1 mirrors (Xdop
  cascoded on VCP, Xdon on ncas), so the OTA sources or sinks up to 24 uA
  and the bus stays the loop's only low pole. A heavier bus then only adds
  phase margin. We did not use a follower, because an NMOS source follower
  or a flipped voltage follower puts its input a gate-source voltage above
  VG, about 1.2 V at slow_1p08V_m40C. A two-stage amplifier with Miller
  compensation would need some 20 uA in its output device alone to keep
  its output pole above the crossover with 220 pF.
- Loop. The loop's transconductance is the replica's gm times 1 + Go Rx,
  with Go the OTA's. Both gm fall with temperature, so it is about 1.8
  times larger at slow than at fast. The drawn bus acts as about 11 pF on
  the loop, since the ladder's internal nodes follow its gates, so alone it
  would cross near 3 MHz at slow. There the pin's capacitance behind Xrx
  (the reference's 1 pF included) costs most of the margin. Xcvg, a
  500/10 um NMOS gate on VG (about 58 pF), holds the crossing below 1 MHz.
  Its 5000 um2 of gate is about 40 % of the drawn ladder's area, and it
  shares the charge that the steering gates draw.
- Accuracy. Any systematic output current of the OTA flows in Xrx and is
  taken from the replica. Xdm and Xdop have their drains at one level on
  VCP, so their errors cancel, and ncas puts Xdon's drain at Xdn's (two
  diodes at the densities of Xdn and Xdonc on 1 uA). The pin sits 0.11,
  0.013 and 1.53 mV above VG at typical, slow and fast, 2 to 30 nA in
  Xrx.
- Power-down. EN low turns off the tail (VBN), both PMOS mirrors (Xdqa, Xdqb
  and VCP), the NMOS mirror (Xdqn) and ncas (VBP), and Xrx alone holds VG at
  the pin.
- Supply off. Xunp, Xunn and Xcnu hold VCN at VSS while VDD is 0, so the
  pin stays put before a supply ramp (failure 27).
- Stability bench. benches/vg_stability.sp wires the blocks as the top does
  at code 32, with a Tian probe between the bias block's VG pin (vg_drv) and
  the bus, once as drawn and once with 184 pF added. measure/vg_margin.py
  prints pm_deg and pm_220p_deg with measure/loopgain.py's method, and the
  unity-gain frequency of each.

Figures from ``signoff sim signoff/kowl.toml BENCH --corner CORNER
--samples 0 -j 1`` on the final circuit, ladder extracted, other blocks as
schematics. The time constant is 1/(2 pi f) of the heavy bus's unity-gain
frequency.

================================  ============  =============  ===============  ===============
Figure                            Limit or aim  typ_1p20V_27C  slow_1p08V_m40C  fast_1p32V_125C
================================  ============  =============  ===============  ===============
vg_phase_margin, deg              55 min        62.3           59.2             69.3
vg_phase_margin_220p, deg         55 min        80.6           79.2             83.9
Unity gain, bus as drawn                        0.81 MHz       0.97 MHz         0.57 MHz
Unity gain, 184 pF added          160 kHz aim   249 kHz        301 kHz          171 kHz
Time constant, 184 pF added       1 us aim      0.64 us        0.53 us          0.93 us
glitch_63_32, LSB                 2             0.53           0.014            0.96
glitch_63_0, LSB                  2             0.085          0.15             0.003
VG dip, 63 to 32 and 63 to 0, mV                6.5, 7.6       4.1, 4.8         7.9, 10.0
enable_peak, ramp_peak, %         10            0.12, 0.15     0.002, 0.002     0.91, 3.77
enable_settle, ramp_settle, us    5             2.44, 2.92     3.39, 4.08       2.15, 2.38
settling, us                      5             0.81           0.95             0.85
phase_margin, deg                 55 min        78.0 to 81.3   79.2 to 82.1     76.3 to 80.0
function, LSB                     0.75          0.18           0.22             0.10
supply_shift, LSB                 1             0.065          0.078            0.100
supply_current, uA                70            54.3
IDD with EN low, uA                             0.018          0.0012           1.24
dnl, worst of four points, LSB    0.5           0.092, 2 of 4  0.095, 3 of 4    0.097
gain_error, %                     3             0.79           not measured     0.43
fallbacks at the corner                         63             not measured     32
Pin above VG, mV                                0.11           0.013            1.53
================================  ============  =============  ===============  ===============

The linearity bench lost its operating point at three of its twelve
sweeps (failure 26): typical at -40 C, 1.08 V and at 125 C, 1.32 V, and
slow at -40 C, 1.08 V, which is also the slow corner's own run, so
gain_error is not measured at slow. The measured points gave dnl 0.026 and
0.092 LSB at typical, 0.027 to 0.095 at slow and 0.026 to 0.097 at fast.
A scratch copy of each lost sweep with a fresh operating point at every
code in place of the sweep converged at all 64 codes for the two typical
ones (dnl 0.036 and 0.096 LSB, gain error 0.97 and 0.66 %), and failed at
code 3 for the slow one. Fallbacks dropped from 63 to 31 and 32 at four
points (typical -40 C, 1.32 V and 125 C, 1.08 V, slow and fast 125 C,
1.32 V) and stayed at 63 elsewhere.

The driver costs supply current, 54.3 uA at typical against the 36.6 uA
of the Boosted output table below, and some start-up and step time at
slow, where that table gives 0.56 us for settling and 3.07 us for
ramp_settle (0.95 and 4.08 us now), since the OTA has to charge the
reservoir. Those two figures were not rerun on the merged design. The
function bench on the merged design gave IDD with EN low of 0.017 and
1.17 uA at typical and fast, so the new branches add 0.07 uA of leakage at
125 C. Its walk error did not move (0.18 and 0.10 LSB).

The pin offset is from an operating point at code 32 (scratch copy of the
stability deck). A scratch deck of the bias block alone with a two-unit
stack at VG and LIFT, its drain held through a copy of MND on VCN (the
locked replica_error row of kowl_bias, which no configuration runs yet),
gives 0.016, -0.063 and 0.001 % against 0.066, -0.090 and 0.377 % for the
2 uA driver. benches/blocks/bias.sp was run by hand with ngspice at
typical and ran through. It prints levels, not the replica error.

The carries bench before (the 2 uA driver, merged design) and after, same
ladder extraction:

===============  ======================  ======================  ======================
Step             Excursion, LSB          VG dip, mV              Settling, us
                 typ / slow / fast       typ / slow / fast       typ / slow / fast
===============  ======================  ======================  ======================
63 to 32 before  3.93 / 2.23 / 4.83      40.1 / 41.7 / 52.2      0.75 / 1.15 / 0.86
63 to 32 after   0.53 / 0.014 / 0.96     6.5 / 4.1 / 7.9         0.45 / 0.60 / 0.46
32 to 31 before  8.28 / 19.02 / 5.53     55.9 / 65.4 / 66.6      0.77 / 1.47 / 0.98
32 to 31 after   6.25 / 3.72 / 6.37      7.6 / 4.8 / 9.9         0.48 / 0.81 / 0.57
31 to 32 before  14.04 / 23.54 / 8.60    56.3 / 65.8 / 67.4      0.78 / 1.43 / 0.93
31 to 32 after   4.18 / 10.22 / 1.29     7.6 / 4.8 / 10.0        0.44 / 0.74 / 0.48
32 to 63 before  4.18 / 4.13 / 2.71      39.6 / 41.2 / 51.3      0.78 / 1.28 / 1.01
32 to 63 after   1.66 / 1.89 / 2.56      6.5 / 4.1 / 8.0         0.44 / 0.81 / 0.51
63 to 0 before   3.15 / 2.00 / 1.93      57.5 / 66.4 / 68.7      0.59 / 0.75 / 0.61
63 to 0 after    0.085 / 0.15 / 0.003    7.6 / 4.8 / 10.0        0.58 / 0.74 / 0.62
===============  ======================  ======================  ======================

The dip falls six- to fourteen-fold, from the reservoir's share of the
steering charge and from the OTA's 24 uA. glitch_63_32 and glitch_63_0 are
met at every corner. The one-LSB carries kept most of their glitch, which
comes from the steering pairs (failure 14), until the update hold.

Attempts, each a scratch copy of the stability deck at slow and fast
(margin of the bus as drawn, unity gain with 184 pF added):

==========================================================  ==================  ==================
Cut                                                         slow                fast
==========================================================  ==================  ==================
5:1 mirrors at L = 2 um, 4 uA, 44 kohm rhigh, 23 pF         no operating point  78.3 deg, 112 kHz
5:1 at L = 4 um (PMOS 4/4 um), 44 kohm rhigh, 23 pF         39.0 deg, 402 kHz   73.0 deg, 115 kHz
5:1 at L = 4 um (PMOS 2/4 um), 22 kohm rhigh, 35 pF         73.0 deg, 167 kHz   (not run)
the same, 21 kohm rppd                                      no operating point  83.0 deg, 78 kHz
the same, 32 kohm rppd                                      71.4 deg, 177 kHz   77.8 deg, 105 kHz
the same, 43 kohm rppd, ncas                                63.8 deg, 225 kHz   72.4 deg, 130 kHz
the same, 5 uA tail, 46 pF                                  71.0 deg, 184 kHz   75.8 deg, 124 kHz
51 kohm rppd, 46 pF                                         62.8 deg, 248 kHz   72.0 deg, 142 kHz
66 kohm rppd, 46 pF                                         53.9 deg, 309 kHz   65.2 deg, 176 kHz
66 kohm rppd, 58 pF (first commit, failure 26)              57.8 deg, 296 kHz   68.6 deg, 168 kHz
56 kohm rppd, 58 pF                                         63.3 deg, 257 kHz   72.7 deg, 146 kHz
43 kohm rppd, 7:1 mirrors, 58 pF                            no operating point  72.7 deg, 156 kHz
56 kohm rppd, 6:1 mirrors, 58 pF (final)                    59.2 deg, 301 kHz   69.3 deg, 171 kHz
the final with a PMOS Xcvg (about 19 pF)                     40.1 deg, 354 kHz   53.4 deg, 201 kHz
==========================================================  ==================  ==================

"No operating point" means the AC deck's operating point fell to the
transient fallback and did not finish. A 22 kohm rhigh cut with 35 pF gave
0.99 and 0.44 LSB for glitch_63_32 and glitch_63_0 at typical (carries
bench), with dips of 9.8 and 11.3 mV.

Boosted output (DR-17)
----------------------

The output cascode Moutc is a regulated cascode. A booster amplifier drives
its gate GB so that XO, the drain of Mout, follows XI, the drain of Min.
Mout then copies Min at Min's own drain voltage, and IOUT sees Moutc's
output resistance times a loop gain of about 40 dB. The kowl_mirror ports
are unchanged. Every new bias comes from VBN and every new node is held
at its off level by EN or ENB.

- Booster. A folded cascode with NMOS inputs (4/2 um, 1 uA tail), PMOS
  sources of 1 uA each and an NMOS mirror output. XI and XO sit 0.13 to
  0.19 V below VDD at full scale, which leaves no room for a PMOS pair,
  and a plain NMOS pair into a PMOS mirror would leave the pair's drains
  about 0.03 V above their sources at slow_1p08V_m40C.
- VCB. Minc and the booster's cascodes take their gate from a new 1 uA
  PMOS diode instead of VCP. It sits 0.17 V above VCP at typical, so Min
  keeps 0.13 V (slow) to 0.19 V (fast) of drain voltage and Moutc the rest
  of the 0.3 V. MPDc stays on VCP.
- Moutc is 8/1 um in one finger. It no longer needs to match Minc, and
  its drain junction sets the output resistance at fast_1p32V_125C. At
  48/1 um the IOUT slope there was 5.4 nA/V and compliance_range 0.026
  LSB.
- Compensation. Xcc (0.5 pF, GB to VDD) sets the crossover near 2 MHz,
  and Xcf (0.3 pF, GB to XO) carries the loop past Moutc at code 0, where
  Moutc runs on a few tens of nA. Xcxo is 40 fF (it was 80 fF).
- Keep-alive copy. Xkr is 0.96 of Xka, so Moutc keeps 16 to 35 nA at
  code 0 and the booster stays off its upper rail. This offset adds 0.10 to
  0.22 LSB at code 0, which the end-point DNL removes and the function
  walk and the gain error count in full.
- XO pull-down. Xxoq is one 0.3/4 um device.
- Draw. The booster and VCB take 4 uA from VDD. The supply current at
  typical rose from 32.9 to 36.6 uA.

The booster's own loop is shown by the booster bench, a Tian probe at the
gate of the booster's inverting input. The deck carries a copy of the
mirror and the top with that gate on a probe port, typed out by
benches/gen_booster.py (``make netlists``), and ``make check-netlists``
fails when the copy is stale. The copy is the mirror's schematic, so the
bench will need its own extraction once the mirror is drawn.

Results of ``signoff sim signoff/kowl.toml BENCH --samples 0`` at each
corner, ladder extracted, every other block schematic:

=====================================  ========  ========  ========  ========  ==========
Row or figure                          Limit     typ       slow      fast      Signed off
=====================================  ========  ========  ========  ========  ==========
compliance_range (own row), LSB        0.25      0.0024    0.0020    0.0098    0.52 fast
Same in LSB of 8 bits                            0.0097    0.0078    0.039     2.1 fast
IOUT slope at 0.5 V, nA/V                        0.20      0.41      1.00
booster_phase_margin (own row), deg    55 min    73.9      74.6      75.6
Booster loop gain, dB                            40 to 41  39 to 40  18 to 40
phase_margin, deg                      55 min    78.1      79.2      76.5      76.5
settling, us                           5         0.84      0.56      0.99      0.96
settling_carry_63_32, us               5         0.73      0.60      0.82      0.81
settling_carry_32_31, us               5         0.81      0.48      0.95      0.92
settling_carry_31_32, us               5         0.79      0.67      0.90      0.86
enable_peak, %                         10        0         0.11      0         0.75
enable_settle, us                      5         2.03      2.58      2.07      2.23
ramp_peak, %                           10        0         0.12      0.06      0.76
ramp_settle, us                        5         2.52      3.07      1.65      2.67
supply_shift, LSB                      1         0.054     0.069     0.058     0.078
supply_current, uA                     70        36.6      34.6      38.6      32.9 typ
dnl, worst of four points, LSB         0.5       0.097     0.095     0.101     0.102
gain_error, %                          3         0.80      1.00      0.43      1.12
function, LSB                          0.75      0.18      0.22      0.10      0.097
IOUT at code 0, nA                               28.5      35.2      15.7      15.2 fast
IOUT with EN low, nA                             0.08      0.15      1.29
Droop deviation, code 63, LSB                    5.2       5.7       4.4       6.6
=====================================  ========  ========  ========  ========  ==========

The signed-off column is the worst corner of the datasheet's tables, or of
the compliance figures under Open points before this change. The
compliance figures come from the compliance bench, which also prints the
booster's worst offset XO - XI over the sweep (1.4, 0.4 and 3.0 mV) and at
code 0 (2.8, 0.8 and 10.0 mV). At fast_1p32V_125C the booster works near
its upper edge at code 0, where its loop gain falls to 18 dB. The enable
rows settle 0.35 to 0.4 us later at slow than in the signed-off design.

The model bench (``signoff sim signoff/kowl.toml model --samples 0``) gives
G of 1.0055, 1.0073 and 1.0028 at typical, slow and fast, against 1.0056,
1.0077 and 1.0097 signed off. The ladder is unchanged, so the mirror's gain
moved by 0.01, 0.04 and 0.69 %. At fast Mout used to gain from its larger
drain voltage. model_agreement is 0.011 to 0.014 LSB. The step's time
constant tau rose from 54, 154 and 74 ns to 134, 192 and 267 ns. At code 0
GB sits about 0.2 V (typical) to 0.45 V (fast) above its full-scale level
and has to slew down, but we have not traced the step further. The
settling rows, which run to 0.5 LSB, moved by at most 0.03 us.

Under mismatch (``signoff sim signoff/kowl.toml compliance --samples 30``
at each corner, final circuit) every sample kept its booster in range.
compliance_range stayed at 0.0022 to 0.0026 LSB (typical), 0.0017 to
0.0023 (slow) and 0.0094 to 0.0101 (fast). IOUT at code 0 was at least
12.9 nA (typical), 14.1 nA (slow) and 5.3 nA (fast), with a sigma of 4.2
to 7.7 nA. The booster's offset was at most 7.2 mV over the sweep at code
63 (fast) and 14.2 mV at code 0 (fast). The five-sample run at typical alone
gave 0.0022 to 0.0025 LSB and at least 16.9 nA at code 0. Five samples of
the booster bench at typical gave 73.3 to 83.1 deg.

The booster and compliance benches were also run at four crossings of the
ranges (``--at vdd=1.08`` at fast, ``--at temp=125`` and ``--at vdd=1.32``
at slow, ``--at temp=-40`` at fast):

=============================  ===========  ================  ==============
Crossing                       Margin, deg  compliance, LSB   Least gain, dB
=============================  ===========  ================  ==============
ff, 1.08 V, 125 C              76.3         0.0097            17.0
ss, 1.08 V, 125 C              75.9         0.0124            36.1
ff, 1.32 V, -40 C              71.6         0.0015            42.4
ss, 1.32 V, -40 C              74.1         0.0016            41.5
=============================  ===========  ================  ==============

Margin and gain are the least of codes 0, 1 and 63 on the booster bench.

Update hold and output filter
-----------------------------

The one-LSB carries put a spike of 4 to 10 LSB, 20 to 100 ns wide, on MI
(failure 14), and a 240 mV, 10 ns supply edge moved IOUT by up to 6 LSB,
mostly through the 40 fF from XO to VSS. Both now stop at Mout's gate.

- Output filter. Mout's gate MG is fed from MI through a 60 kohm rppd
  (Xrf), with 1 pF of MIM beside Mout's own gate. Every capacitance of MG
  goes to VDD (Mout's gate, the MIM's bottom plate, Xrf's body, the route
  load), so MG keeps Mout's VSG through a supply edge. Xcxo is gone.
- Update hold. Any edge of D[5:0] starts a one-shot in kowl_logic (one
  edge detector a bit, each a delayed copy and two PMOS stacks that charge
  HL while D and its copy differ). HL runs down through a third of a VBN
  unit current, and while it is above the inverter's threshold TRACK and
  TRACKB open a transmission gate between MI and Xrf. MG then sits on its
  capacitance while the ladder switches. The gate closes again over about
  0.3 us through current-limited drivers, so MG joins MI through the
  filter. Half-width dummies on MR take back the switch's channel charge.
- The booster's reference XIH is held by the same lines. XI moves by up to
  0.1 V between codes 0 and 63, and with XO following it a held Mout
  changed its current by 5 % through its drain (failure 30).
- The booster's branches carry 3 uA instead of 1 uA, so GB slews down
  before IOUT rises at enable (failure 36).
- The steering switches' PMOS wells sit on VG instead of VDD (operating
  point, below).

Figures of the noise bench in the clean-clone CI run (schematic blocks,
ladder extracted). The datasheet gives the carries and droop rows at every
corner.

======================================  =============  ===============  ===============
Figure                                  typ_1p20V_27C  slow_1p08V_m40C  fast_1p32V_125C
======================================  =============  ===============  ===============
Filter time constant, us                0.130          0.189            0.111
Output noise 1 kHz to 10 MHz, LSB rms   0.069          0.072            0.068
Output noise, nA rms                    10.8           11.3             10.6
======================================  =============  ===============  ===============

The noise is that of the whole DAC at code 63 (``.noise``, its devices and
resistors, IREF's 20 Mohm source included), read at IOUT into the detector
load. The filter adds no flicker noise, because no DC flows in Xrf.

Operating point (RU-5)
   The 40 fF case of the review was taken apart on the committed design
   with scratch copies of the carries deck at slow. Scanning the end value
   of gmin stepping (``.option gshunt``) showed every node move smoothly
   down to 5.6e-8 S and then jump at once: the steering gates from 0.35 to
   0.59 V, VG, LIFT, GC, MI, XO and GB with them. A steering gate draws no
   DC current, and its only DC path to VG is a transmission gate whose NMOS
   half is below threshold at slow (VGS 0.46 V) and whose PMOS half, with
   its well on VDD, sits near threshold (VSG 0.62 V). Gmin stepping pulls
   the gates low, and the loop from the ladder current through LIFT and the
   replica to the VG driver then snaps. Holding LIFT, VG, GB, XO or MI
   removed the jump, holding GC made it worse, and Xcxo (no DC effect)
   only moved the solver's path. With the PMOS wells on VG there is no
   body effect on that half, the scan is smooth, and 16 stress runs of the
   operating point (8 solver settings, with and without Xcxo) all converged
   by dynamic gmin alone (5 of 16 fell past it before). The drawn ladder
   was changed to match: each switch block's well tie runs to the VG track,
   the VDD track of the switch row is gone, and the block is 272.3 by
   42.2 um (11,500 um2). DRC, LVS and kowl_ladder's row pass.

   The update hold brought the same kind of fault with it (failure 33). A
   scratch script ran the operating point alone (``op``, the benches'
   circuits, no solver option beyond the configuration's) of the droop,
   carries, current, linearity (15 points), settling and noise decks at
   the three corners, 30 runs in all: 1 of 30 fell back to source stepping
   at the signed-off design, 11 of 30 with the first hold, 0 of 30 with
   the hold as built. The script was not committed. The own rows
   first_point_fallbacks and first_point_fallbacks_mismatch hold the
   linearity staircase's first point at every point and sample of CI.

Staircase (DR-22, RU-6)
   benches/blocks/linearity_dc.sp finds each code's operating point on its
   own, and ``make staircase-check`` compares it with the staircase. With
   the 3 us holds the staircase missed by 2.57e-3 LSB at slow (code 48),
   so the hold grew to 3.2 us and the read sits 50 ns before the next
   edge: 2.0e-5, 3.7e-4 and 1.5e-4 LSB at typical, slow and fast (worst
   codes 32, 48 and 2), on the hold with the sink gated from VDD and
   1 ns edges. The final circuits (sink from VBN, hold about 1.5 us,
   switch wells on VG) miss the check: ``make staircase-check JOBS=2``
   gives 4.75e-3, 3.58e-3 and 8.9e-3 LSB (codes 32, 32 and 60), and the
   DNL of the DC deck is 0.0545, 0.0399 and 0.0975 LSB against the
   staircase's 0.0507, 0.0435 and 0.0925. So the linearity rows read
   within 0.005 LSB of DC, not within 1e-3. The miss is a slow tail after
   the release: a scratch copy of the staircase with 4.8 us holds read
   every code within 5e-5 LSB of the DC deck at fast and 5e-6 LSB at
   typical (slow not run). From the two holds the tail's time constant is
   about 0.3 us, so about 4.2 us a code should do (estimated, not run). That is a third more CPU on every
   staircase run, with CI already over its time aim (README), so the
   bench keeps 3.2 us and this stays open.

   The CPU a code (ngspice user time, one thread) went from 1.71 s to
   1.92 s at slow, and is 2.15 and 2.24 s at typical and fast, far from
   the 0.35 s aim. About 77 time steps a code fall in the 50 ns after an
   edge and 74 in the next microsecond, and only about 90 are set by the
   25 ns step limit. With 1 ns edges on the bits the run at typical,
   27 C, 1.08 V stopped with a time step too small at a code edge, and
   step limits of 100 and 200 ns stopped other runs at the EN buffer's or
   the IREF source's node, so the bits take 5 ns edges at a 25 ns limit.
   All 15 points of the DNL row then ran through, with 2455 s of CPU for
   the 15 runs (2.6 s a code, eight runs sharing the machine). Most of
   the cost falls at and just after each code edge, where the update hold
   switches, not where the step limit sets the step, so the 8-bit mode's
   256 codes need another way to the DC points before its CI can fit.

Design failures
---------------

1. Ladder 1.6 to 2.9% short of the replica.
   Cause: the first replica was a plain diode, its drain at VG, while the
   ladder's drains sit at VX, several hundred mV lower; the units' drain
   dependence at L = 8 um made the ladder carry less than IREF says.
   Fix: a cascoded replica; Xrepc holds the replica's drain at VX, so
   replica and ladder see the same drain voltage. Gain error at typical is
   now 0.61% (signoff run, schematic).

2. VX and the output cascode gate out of headroom at ss, 1.08 V, 125 C.
   Cause: MNC and MND were narrow, so their gate-source voltage left the
   OTA output no room above VX.
   Fix: MNC and MND 48 um / 1 um in eight fingers, and the VCN reference
   device MNR at a lower current density.

3. A dead zone at code 0: DNL -0.35 and -0.46 LSB at code 1.
   Cause: the keep-alive sink and its return were single short devices;
   30 mV of drain difference between them was 5% of 1 uA, enough to leave
   MNC without current at code 0. After cascoding both, the return still
   starved at ff and 125 C, where MI sits within 0.09 V of VDD at code 0,
   and the code-0 output error was 1.33 LSB.
   Fix: the keep-alive is not returned into MI. A matched cascoded copy
   (Xkr, Xkc) takes the same current out of XO, after the mirror, so the
   mirror still carries only the ladder current and the keep-alive never
   reaches IOUT. Code-0 error fell to 0.14 LSB at fast_1p32V_125C (function
   bench, schematic).

4. Power-down IOUT of 1.1 nA at 27 C, over the 1 nA of the port table.
   Cause: XO floated with EN low, and IOUT leaked through the two off PMOS
   output devices; the rest was the detector diode discharging as 1/t
   after EN fell.
   Fix: XO is pulled to VSS while EN is low (Xxoq), and the last EN-low
   step of the walk is 30 us long, so the detector load has settled. With EN
   low IOUT is 0.13 nA at typical and 7.7 nA at fast_1p32V_125C, IDD is
   0.013 uA at typical and 0.73 uA at fast_1p32V_125C (function bench,
   schematic).

5. A dead zone at code 1 in the mismatch run, DNL -0.25 LSB.
   Cause: with the keep-alive at 1 uA on 2.5 um / 10 um devices, the
   keep-alive and its copy at XO differ by about 12 nA sigma at code 0
   (both devices and the mirror's own mismatch). Where the copy is larger,
   IOUT clips at zero at code 0 and code 1 loses the difference. Five of 30 samples did
   so, and the worst DNL of the run, 0.251 LSB, was one of them; the stretch
   row missed by 0.001 LSB.
   Fix: the keep-alive is 0.5 uA on 2.5 um / 20 um devices, which halves
   the mirror's share and shrinks the devices' share. The code-0 spread fell
   from 11.9 to 6.4 nA sigma and the worst DNL of the run is now at the MSB
   step (0.225 LSB). The worst phase margin fell from 77.9 to 76.4 deg
   (fast_1p32V_125C, code 1). Runs: ``signoff sim signoff/kowl.toml
   linearity --corner typ_1p20V_27C --samples 30`` before and after.

6. The IREF pin charged above VDD with EN low (review case CR-1).
   Cause: VCN held the replica's cascode off, so nothing took IREF, and
   every enable at code 63 peaked at 350 to 680 % of full scale.
   Fix: Xrpd, a PMOS on the pin's own n-well with its gate at VCN, carries
   IREF into the replica while VCN is down. The pin waits at 0.47 to
   0.54 V with no supply current.

7. Enable and power-up still overshot 45 to 99 % of full scale.
   Cause: the logic steered the ladder onto IOUTL while VCN, GC and the
   mirror were still about 1 us from their levels, so IOUTL collapsed and
   was recharged through MNC and the mirror.
   Fix: the steering is held on DUMPL until GC passes about 0.35 V and a
   delay node of 0.7 pF, precharged high, is run down by two long NMOS.
   A first timer charged from VBP met the enable rows but lost the
   linearity sweep's operating point, since gmin stepping pulls a weakly
   held node to VSS; the delay node now ends at VSS. Figures from
   ``signoff sim`` of every bench at the three corners on a scratch copy
   (ladder extracted): enable and ramp peaks 0 to 0.76 %, settled within
   2.1 to 2.7 us.

8. INL of the mismatch run twice the ladder's own (review case CR-6).
   Cause and fix under Mismatch result above.

9. A 0.24 V, 10 ns supply step moved IOUT by about 15 LSB (review case
   CR-4). Cause: MI follows VDD and its capacitance to VSS takes
   C dVDD/dt from the mirror input. Fix: 80 fF from XO to VSS returns the
   same current through Moutc; the swing is now about 6 LSB, recovered in
   0.1 to 0.2 us (droop bench, three corners).

10. The crossings runner first read DNL 0.19 LSB where the sign-off run
    read 0.04 at the same corner. Cause: it ran without the
    configuration's options and the ten-digit output. Fix: it takes both
    from the configuration.

11. The OTA-input fault lost its catch at slow_1p08V_m40C. Cause: with the
    pair's gates exchanged the loop latches with GC low, and IOUTL then has
    no DC path but the off ladder switches and the mirror, so the faulted
    stability bench found no operating point at codes 1, 32 and 63 (gmin,
    source stepping and the transient fallback all failed) and the catch
    counted as a crash. Fix: the stability bench puts 10 Gohm from every
    node to ground (``.options rshunt=1e10``). The faulted copy now prints
    pm_deg = -180 at every code at slow and fast and -180 to 37.6 deg at
    typical; the healthy bench is unchanged at 76.49 to 81.69 deg
    (``signoff sim signoff/kowl.toml stability`` on a patched and a clean
    copy, ladder extracted).

12. The enable bench lost half of its mismatch samples at slow_1p08V_m40C.
    Cause: the bench's first operating point holds the ramp copy at VDD = 0
    with IREF flowing into it, which converged at slow only through
    ngspice's transient fallback, and in 4 of 8 mismatch samples not at all.
    Fix: the transient starts from 0 V on every node (``uic``), as at
    power-on; both copies reach power-down within the 20 us before their
    event. The nominal figures moved by at most 0.004 us. Under mismatch
    (``signoff sim signoff/kowl.toml enable --samples N``, ladder extracted)
    every sample converged and met the enable rows: 16 samples at typical
    (peaks 0 %, settled in 2.07 to 2.64 us), 8 at slow (peaks 0.33 to
    1.17 %, settled in 2.20 to 2.99 us) and 8 at fast (peaks 0 %, 2.15 to
    2.45 us). So the steering-ready detector holds under mismatch too.

13. Every code step glitched (review case RS-5).
    Cause: the steering gates fell through their 0.5 um pull-downs in about
    1 ns and rose through the transmission gates from VG in about 20 ns.
    The falling gates pushed their channel charge into IOUTL as a spike of
    up to 150 uA at 63 to 0 (the ladder's current into IOUTL in the scratch
    run with VG held, below), far faster than the output loop, and between the two
    edges both devices of a pair were nearly off. Holding VG with an ideal
    source at its DC value hardly changed the glitch, so most of it came
    from the steering, not from the VG dip.
    Fix: each steering line has a NOR gate of its own, with the other line
    of the pair as its second input, a 0.15/10 um PMOS limiting its rising
    edge, a 0.15/4 um NMOS limiting its falling edge and 0.3 pF on the
    line. A pair now passes through S = SB = 0, where the PMOS halves of
    both transmission gates hold both steering gates at VG, so the gate
    that turns on is up before the other falls (make before break). At
    typical the falling line takes about 0.1 us and the rising one about
    0.35 us to half the supply.

    Carries bench at typical (``signoff sim signoff/kowl.toml carries
    --corner typ_1p20V_27C --samples 0``, extracted ladder), before and
    after, and the same steps with VG held (scratch copy of the bench's
    deck with VG tied to its DC value of 0.579 V, holds of 4 us):

    ==========  ========================  ========================  ==================
    Step        Excursion (LSB),          Impulse (LSB us),         VG dip (mV),
                before / after            before / after            before / after
    ==========  ========================  ========================  ==================
    63 to 32    20.57 / 4.46              -1.05 / 8.06              101.6 / 43.9
    32 to 31    7.06 / 8.74               -2.69 / -1.76             131.0 / 60.7
    31 to 32    9.78 / 14.58              -2.54 / -3.81             132.0 / 61.0
    32 to 63    5.94 / 4.18               -4.85 / -13.82            101.4 / 43.4
    63 to 0     32.36 / 3.15              2.84 / 21.65              130.2 / 62.1
    ==========  ========================  ========================  ==================

    ==========  ========================  ========================
    VG held     Excursion (LSB),          Impulse (LSB us),
                before / after            before / after
    ==========  ========================  ========================
    63 to 32    20.08 / 0.09              1.02 / 9.29
    32 to 31    11.01 / 7.36              -0.16 / 0.76
    31 to 32    10.34 / 3.03              0.02 / -0.40
    32 to 63    7.74 / 1.53               -0.99 / -9.20
    63 to 0     31.98 / 0.01              2.83 / 20.40
    ==========  ========================  ========================

    The impulse of the large steps grows because the current now moves
    over 0.3 to 0.5 us instead of tens of ns; it stays inside the span. The
    excursion is the figure of the rows glitch_63_32, glitch_63_0,
    glitch_32_31 and glitch_31_32 (2 LSB each). With VG held the rows of
    the two large steps are met at every corner (63 to 32: 0.09, 0.02 and
    0.13 LSB, 63 to 0: 0.01, 0.01 and 0.004 LSB at typical, slow and fast).
    On the whole DAC every step still moves VG by 43 to 75 mV, which the
    replica alone restores, so no glitch row is met there yet (63 to 32:
    4.46, 2.66 and 4.80 LSB, 63 to 0: 3.15, 1.99 and 1.82 LSB, 32 to 31:
    8.74, 21.09 and 5.62 LSB, 31 to 32: 14.58, 24.48 and 8.73 LSB).
    Settling rows after the change: settling 0.84, 1.87 and 1.01 us, the
    carries 0.90 to 1.72 us, all at typical, slow and fast. With EN low
    the supply current at fast_1p32V_125C rose from 0.73 to 1.11 uA, the
    leakage of the added gates (function bench); at typical it is
    0.016 uA. The model bench's step pole rose from 54 to 423 ns at
    typical, because the current now moves with the steering edges; its
    DNL agreement is 0.011 LSB (``signoff sim signoff/kowl.toml model
    --corner typ_1p20V_27C --samples 0``).

14. The one-LSB carries keep a glitch of 1.3 to 8.5 LSB with VG held.
    Cause: the ladder itself. Run: the extracted ladder alone at typical
    with VG and LIFT held, both outputs at 0.43 V and the steering gates
    forced. At codes 31 and 32 IOUTL is 30.98 and 32.02 LSB. With both
    gates of all six pairs at VG it is 34.83 LSB, and with both 0.1 V
    below VG it is 24.7 LSB. A pair with both devices on has twice the
    conductance in its 2M leg, so the division moves. Any path from code
    31 to 32 rises towards 34.8 LSB (make before break) or falls far below
    31 LSB (break before make), unless both gates
    cross within about 40 mV of VG. The gate that turns on is charged
    through a PMOS half alone, in about 30 ns at fast and 250 ns at slow,
    so no fixed timing of S and SB hits that window at every corner.
    Attempts, each a scratch run of the carries deck with VG
    held, excursions at 32 to 31 and 31 to 32:

    - Ideal S and SB (sources in place of the logic), falling edges 1 ns,
      rising edges after 200 ns over 300 ns: 6.22 and 3.19 LSB (typical).
      After 30 ns over 30 ns: 15.78 and 11.19 LSB.
    - NOR drivers, 0.15 pF lines, no limit on the falling edge: 6.31 and
      3.05 LSB (typical), 11.96 and 17.23 (slow), 6.72 and 4.29 (fast).
      With 40 fF and 80 fF lines at typical: 19.75 and 18.75, 7.95 and
      11.62 LSB.
    - 0.3 pF lines, no limit on the falling edge: 7.60 and 3.32 (typical),
      6.55 and 6.04 (slow), 6.60 and 4.16 LSB (fast).
    - 0.3 pF lines, falling edge through 0.15/4 um (the design): 7.36 and
      3.03 (typical), 5.81 and 8.45 (slow), 6.64 and 1.32 LSB (fast).
    - The same with 0.15/10 um on the falling edge: 12.73 and 16.08 LSB
      (fast), because the other line starts to rise before the PMOS halves
      turn on.
    - 0.45 pF lines with the falling-edge limit: 7.56 and 3.69 (typical),
      6.52 and 5.75 LSB (slow).
    - NMOS gate capacitance on each line besides the falling-edge limit,
      so that the rising line lingers near the pull-down's threshold and
      the falling gate leaves VG slowly (typical): 10/2 um alone 3.64 and
      9.64 LSB, 5/2 um with 0.1 pF 2.06 and 7.17, 5/2 um with 0.2 pF 6.90
      and 3.37, 2.5/2 um with 0.3 pF 7.46 and 3.26. A later crossing helps
      one direction and costs the other.
    - A 0.2 pF delay in the cross-coupling, so that the rising line waits
      for the turning-on gate: 6.23 and 2.48 LSB at typical, but the slow
      corner found no operating point, so it was dropped.

    The spike is still there on MI. The update hold keeps it off IOUT
    (section Update hold and output filter), and glitch_32_31 and
    glitch_31_32 are met with it.

15. The Tian probe of the VG driver read positive feedback (loop gain -3 at
    1 Hz). Cause: the first cut opened the loop between the bus and the bias
    block's own gates, so the ladder stayed on the driver's side and closed a
    second loop through LIFT (the ladder's current lifts LIFT, which starves
    the replica). Fix: every gate on the bus is on the far side of the probe,
    and the probe sits at the bias block's VG pin.

16. The VG driver's systematic offset raised the gain error by 0.8 % at
    1.32 V. Cause: the plain five-transistor OTA's input pair saw drains
    0.2 V apart at 1.32 V, and in weak inversion its drain dependence put
    about 100 nA through Xrx, which the replica then lacks. Fix: NMOS
    cascodes with their gates at VG and PMOS cascodes
    on VCP, with a narrow, long input pair (4/8 um) so that it keeps 0.12 V
    across it. The gain error at 1.32 V is now within 0.07 % of the
    replica hold's.

17. Enable and power-up overshot by 10.2 % of full scale at
    slow_1p08V_m40C, over the 10 % row. Cause: with Xrx at 44 kohm the pin
    rose by 75 mV while the steering gates took their charge at release, and
    the OTA returned that excess into the bus after VG had recovered, so VG
    overshot by 9 mV. Runs of the enable bench at slow gave a peak of 10.2 %
    at 44 kohm and 3 uA, 8.8 % with a 2 uA tail, 7.3 % at 33 kohm, 7.3 % at
    22 kohm with 6 uA, 10.9 % with 1 pF across Xrx, 4.9 % at 22 kohm and
    2.6 % at 11 kohm. Fix: 22 kohm (3 uA gave 5.3 %, and the 2 uA tail of 18 keeps it lower)
    and the phase margin at 74.7 deg or more.

18. Two DC sweeps stopped partway: the linearity sweep at fast_1p32V_125C,
    -40 C, 1.08 V at code 13, and, after the NMOS cascode gates were moved
    to the pin, the model bench's whole-DAC sweep at slow_1p08V_m40C at
    code 8. Dynamic and true gmin stepping, source stepping and the
    transient operating point all failed there. The replica hold ran
    through the first, the first also ran through when started at code 12,
    and a 2 uA tail (gates at VG) ran through both, every point still by
    gmin stepping. Cause: every point relies on gmin stepping (see Open
    points), whose path a small change can break. Fix: a 2 uA tail with the
    cascode gates at VG, run through every sweep below. The cure is a sweep
    that converges point to point.

19. The booster lost its phase margin at code 0 without Xcf, and at code
    63 without Xcc. Cause: at code 0 Moutc runs on a few tens of nA, so the
    pole at XO falls below the crossover, and with Xcf alone the crossover
    rises to about 10 MHz. Figures without Xcf: 38.3, 43.3 and 51.3 deg at
    code 0 (typical, slow, fast). Without Xcc: 44.2, 45.9 and 44.0 deg at
    code 63. Fix: both, 0.5 pF to VDD and 0.3 pF to XO, which give 73.9 deg
    or more (booster bench).

20. The booster sat at the edge of its range at code 0, ff and 125 C.
    Cause: with XO held at XI, Mout no longer gains the few nA that a
    larger drain voltage gave it, so with Xkr at 0.98 of Xka Moutc carried
    7 nA there (operating point with IOUT at 0.5 V), the booster's offset
    was 12 mV and its loop gain 11 dB (booster bench, code 0). Fix: Xkr
    at 0.96 of Xka. IOUT at code 0 is now 15.7 nA at that corner and at
    least 5.3 nA in each of 30 mismatch samples, with the booster's offset
    at most 14.2 mV. The cost is the code-0 offset in the table above.

21. The linearity sweep lost its operating point at fast_1p32V_125C,
    -40 C, 1.08 V (code 3, and code 21 with Xkr at 0.98). Cause: not fully
    traced. Every point of today's sweep falls back to gmin stepping, and
    here gmin stepping, source stepping and the transient fallback all
    failed. The XO pull-down was then two 0.3/2 um NMOS in series, whose
    middle node is held only by the leakage of two off devices. A fresh
    operating point at code 3 converged. Fix: one 0.3/4 um device. The
    sweep from code 0 to 8 then converged at that point, and so did all 15
    linearity runs. Note that the sweep also converged with either
    compensation capacitor removed, so the outcome of the gmin fallback
    depends on details that have no physical meaning. Only a sweep that
    converges point to point (review case RS-3) makes it safe.

22. One 0.3/1 um XO pull-down took 12 nA of Moutc's 18 nA at code 0,
    fast_1p32V_125C (compliance bench). Fix: 0.3/4 um, which takes 3 nA
    more than the series pair.

23. The Tian probe of the new driver read positive feedback (loop gain
    -2.2 at 1 Hz) with the OTA's inverting input on VGSENSE. Cause: the pin
    follows the driver's side of the probe through Xrx, so an OTA that
    compares the pin with the bus saw its own output at its non-inverting
    input, a local positive loop that the closed top hides. Fix: the
    inverting input at the VG pin, so the OTA senses the voltage across Xrx
    alone, as the 2 uA OTA did.

24. The OTA's output mirrors put their systematic current into the bus, and
    the replica lacked it. The first cut (plain 2/2 um mirrors, 22 kohm
    rhigh) held the pin 5.6 mV above VG at typical, 253 nA or 2.5 % of
    IREF. With cascodes on VCP and VCN it was 99 nA at fast_1p32V_125C
    (44 kohm), because Xdon's drain sat 0.17 V above Xdn's, and with the
    mirrors at L = 4 um 57 nA. Fix: Xdonc's gate on ncas, one Xdn
    gate-source voltage above its own, which left 1.07 mV (24 nA) at fast
    and 0.05 mV at typical (scratch operating points at code 32).

25. With rhigh in Xrx the loop's transconductance was 590 uS at slow and
    160 uS at fast (5:1 mirrors, 4 uA tail, 44 kohm, about 23 pF on VG), so
    the bus as drawn crossed at 1.86 MHz with 39.0 deg at slow while the
    heavy bus crossed at only 115 kHz at fast. Cause: the replica's and the
    pair's gm fall with temperature, and rhigh (TC1 -2300 ppm/K) falls
    with them. Fix: rppd (TC1 +170 ppm/K), which brought the ratio to
    1.8, and a larger reservoir (Xcvg).

26. Linearity sweeps lose their operating point with the new driver, and
    this is not fixed. With 66 kohm (the first commit) the typical sweep at
    -40 C, 1.08 V stopped near code 19. With the final circuit three of the
    twelve sweeps stop: typical at -40 C, 1.08 V near code 47 and at
    125 C, 1.32 V near code 22, and slow at -40 C, 1.08 V at its first code,
    after its operating point converged. Dynamic and true gmin stepping,
    source stepping and the transient operating point all fail, the last
    with a time step too small at a kit buffer. The 2 uA driver runs the
    two -40 C, 1.08 V sweeps through (scratch copies of the same decks).
    Cause: not found. Every point relies on gmin stepping (failures 18 and
    21, Open points), and no single part of the driver decides the outcome.
    Scratch copies of the slow sweep with one change each stopped near code
    17 without Xunp, Xunn and Xcnu, at 0 with an ideal 4 uA tail, near 5
    with 1:1 output mirrors, near 8 at 21 kohm, near 41 with Xdonc on VCN,
    near 61 without Xcvg, near 10 with Xcvg as 58 pF of MIM, near 19 with a
    PMOS Xcvg and near 35 with a ratioed Xunp and Xunn. Without both Xcvg
    and the supply-off devices it passed code 60 (stopped by hand) and ran
    the typical sweep through. A fresh operating point at code 3 of the
    slow sweep fails on its own, while fresh operating points at every code
    of the two typical sweeps converge. The MOS gate of Xcvg also draws
    42 nA at typical and 261 nA at fast from VG, which the OTA supplies.

27. The enable bench's ramp copy moved its pin by 5.11 mV during the idle
    check at slow_1p08V_m40C, over the bench's 5 mV, so the enable rows
    were not measured there. Cause: with VDD at 0, Xsen (gate at VG, drain
    on the dead VDD rail) ties VXR to 0 V, so VCN discharged only through
    MNR's diode, in a logarithmic tail (0.136 V at 5 us, 0.116 V at
    20 us), and Xrpd held the pin one source-gate voltage above it. The
    check is sound: it guards the start state of the ramp. Fix: Xunp, whose
    source and n-well are the pin, pulls its drain up while VDD is 0, and
    Xcnu then holds VCN at VSS. Xunn keeps Xcnu off once VDD is up. The
    pin now drifts by 0.05 mV at slow and 1.9 mV at typical over the
    check's span.

28. Every point of the DC linearity sweep fell back to gmin stepping, and
    some sweeps lost their operating point altogether (review case RS-3,
    failures 18, 21 and 26). Cause: Newton, started from one code, cannot
    cross the next code's flip of a steering pair. The logic's iterates of
    S and SB, VG's hold and the output loop each stop it there, and the
    kit's PSP models carry no voltage limiting (the search is recorded
    under Open points). No drive, sub-step or option that leaves the
    circuit alone made the DC sweep converge. Fix: the linearity bench and
    the model bench's whole-DAC deck hold each code for 3 us in a transient
    staircase and read IOUT and IREF at the end of each hold. At typical,
    1.08 V, 27 C the final deck (``make main``) agrees with the converged
    DC sweep within 2e-6 LSB at every code, and its worst DNL within
    2e-6 LSB. The same sweep at 1.32 V lost its DC operating point at code
    21, so it has no DC reference. Through the kit
    buffers the staircase stopped with a time step too small at a buffer
    node: at 1 ns edges in 3 of 12 at-point runs with a 100 ns step and in
    1 of 30 mismatch samples with 25 ns, and at 50 ns edges in 6 of the 12
    at-point runs and 26 of the 30 mismatch samples. The bits therefore
    drive the D pins directly, with 1 ns edges and a 25 ns step, and the
    buffer stays on EN only. ``signoff sim signoff/kowl.toml linearity -j
    8`` (three corners, every at-point, 30 mismatch samples at typical,
    ladder extracted) then ran all 45 runs with no fallback: dnl 0.026 to
    0.097 LSB, gain_error 0.43 to 1.00 %, dnl_mismatch 0.173 LSB and
    inl_mismatch 0.183 LSB. It took 7 min 56 s on 8 cores, 79 s of CPU a
    run or 1.2 s a code, against the DC sweep's 55 to 228 s a run (table
    under Open points). That is still over the 0.35 s a point of design
    review DR-18, third round, and the 256-code mode will need a shorter
    hold or fewer samples.

29. A clean-clone CI run failed the planted fault bit4_series_wide, whose
    build stopped in the layout script (FileNotFoundError on
    bondpad_code_pre.py in the temporary directory). Cause: the kit's
    PCell library writes its preprocessed PCell code under fixed names in
    the temporary directory and deletes it after import, and signoff builds
    the two bit-4 faults at once, so one build deleted the other's file.
    The first CI run of the same design passed by chance. Fix: the layout
    script imports the kit library with a private temporary directory. Two
    layout builds started together then both ran through, with the same
    geometry as before.

30. The first hold moved IOUT by 3.18 LSB during the step from 63 to 0
    (typical, carries bench). Cause: with Mout's gate held, the booster
    still moved XO with XI, which falls by about 0.1 V at low current, and
    Mout sits only 0.16 V from triode, so its current rose by 5 % through
    its drain. Fix: the booster's reference XIH is held with MG. The step
    then moved by 0.05 LSB.

31. Each hold started with a step of about 0.4 LSB (typical, 31 to 32,
    waveform of a scratch run). Cause: the switch's channel charge, mostly
    the PMOS half's, left on the held node when the switch opened. Fix:
    half-width dummies driven by the opposite line.

32. The droop bench moved IOUT by 1.95 LSB at code 63 (typical; 1.96 slow,
    1.88 fast) with the switch between Xrf and MG. Cause: the switch's PMOS
    channel couples MG to TRACKB, which stays at VSS through a supply
    edge. With the switch shorted a scratch copy gave 1.08 LSB, and with
    2 pF on MG also 1.08 LSB. Fix: the switch sits on MI's side of Xrf,
    and MG has 1 pF of MIM to VDD. Then 0.79 LSB at typical.

33. With the first hold 11 of 30 bench operating points fell back to source
    stepping, and the droop bench found none at typical. Cause: the
    one-shot's timing node rested at VDD through a 0.13 uA pull-up, so
    gmin stepping held it low, opened the switch and left MG and XIH
    floating until it flipped late in the stepping. The logic's earlier
    notes had met the same trap. Fix: the timing node HL rests at VSS and
    the edges charge it. 0 of 30 then fell back.

34. At fast, 125 C, IOUT took tens of microseconds to follow a code.
    Cause: the twelve PMOS stacks of the edge detectors leaked into HL
    against the 0.15 uA sink, HL sat at 0.48 V, and TRACKB stayed high, so
    the switch stayed nearly open. Fix: the stacks are 1/0.5 um, and the
    sink and HL's capacitor grew to 0.3 uA and 0.7 pF.

35. The filter's time constant was 0.235 us at slow with 70 kohm (0.153 at
    typical, over the 0.2 us aim). Cause: rppd's 1.2 times and the switch's
    PMOS half near threshold with MI 0.55 V above VSS. Fix: 60 kohm and a
    3 um PMOS half: 0.130, 0.188 and 0.112 us.

36. Enable and ramp overshot by 12.7 and 12.6 % of full scale at slow, and
    settled in 4.03 and 4.72 us. Cause: GB starts at VDD, and with 1 uA
    branches the booster took 0.8 us to slew it down. Meanwhile Mout,
    behind the filter, charged XO to VDD, and Xcf and XO's charge left
    through Moutc once it opened. Without the filter resistor a scratch
    copy still overshot by 3.8 %, and a longer or lighter filter made it
    worse (17 to 25 %). Fix: 3 uA booster branches (no overshoot in the
    scratch enable run). 2 uA left 1.7 %.

37. The linearity staircase read DNL 0.407 LSB at slow, 125 C, 1.08 V
    (0.095 before the hold). Cause: the one-shot's sink was gated from
    VDD, so its current fell with temperature and the hold ran past the
    read at the carries. Fix: the sink is a third of a VBN unit current,
    which IREF sets. Then 0.071 LSB there.

38. The planted fault first chosen, the hold's trigger from D5 removed, was
    not caught: with it glitch_31_32 read 0.18 LSB and a step of D5 alone
    (63 to 31, added to a scratch carries bench) 5.5e-5 LSB, at typical.
    Cause: every carry that moves D5 moves the lower bits too, whose own
    edges start the same hold, and a pair that flips alone does not spike.
    Fix: the planted fault is a slip that the rows can see, the hold's
    capacitor drawn 2.16 um square instead of 21.6 um.

Open points
-----------

- The linearity staircase reads each code within 0.005 LSB of its own
  operating point on the final circuits, not within 1e-3 LSB (Staircase,
  above), and costs about 2.2 to 2.6 s of CPU a code against 0.35 s. CI
  is over its 30-minute aim because of it (README).

- The planted fault ota_inputs_swapped is not caught any more (Planted
  faults, above) and stands on signoff/pending.

- CI's draw of 30 mismatch samples misses the DNL stretch (0.299 LSB
  against 0.25 at the MSB step). The draw's MSB weight sigma is 0.178 %
  against the predictor's 0.126 %, which was not traced further.

- The enable and ramp settling at slow are 3.43 and 4.11 us, 0.04 and
  0.03 us longer than before the update hold, within the 5 us rows.

- A DC sweep of the codes still falls back to gmin stepping at every
  point, which is why the benches now hold the codes in a staircase
  (failure 28). The rest of this entry is the record of the search, made
  on the DC deck. Figures of that deck (``signoff sim
  signoff/kowl.toml linearity --corner C --samples 0 -j 1``, ladder
  extracted, every at-point of the row). Time is the wall time of one
  ngspice run of 64 codes on the shared machine, 0.9 to 3.6 s a point
  against the 0.35 s of design review DR-18:

  ===============  ==============  =========  ======  ========  ===========
  Corner           At              Fallbacks  Time s  DNL LSB   Gain err. %
  ===============  ==============  =========  ======  ========  ===========
  typ_1p20V_27C    (corner)        63         164     0.0546    0.836
  typ_1p20V_27C    -40 C, 1.08 V   63         178     0.0362    0.974
  typ_1p20V_27C    -40 C, 1.32 V   63         155     0.0259    1.115
  typ_1p20V_27C    125 C, 1.08 V   31         71      0.0920    0.616
  typ_1p20V_27C    125 C, 1.32 V   63         174     0.0965    0.763
  slow_1p08V_m40C  (corner)        63         197     0.0401    0.975
  slow_1p08V_m40C  -40 C, 1.32 V   63         167     0.0266    1.159
  slow_1p08V_m40C  125 C, 1.08 V   63         134     0.0952    0.597
  slow_1p08V_m40C  125 C, 1.32 V   31         77      0.0954    0.783
  fast_1p32V_125C  (corner)        32         56      0.1006    0.596
  fast_1p32V_125C  -40 C, 1.08 V   63         189     0.0300    0.953
  fast_1p32V_125C  -40 C, 1.32 V   63         163     0.0263    1.068
  fast_1p32V_125C  125 C, 1.08 V   63         127     0.0910    0.461
  ===============  ==============  =========  ======  ========  ===========

  The slow corner's own point is also its -40 C, 1.08 V point (228 s), and
  the fast corner's is its 125 C, 1.32 V point (55 s). Where about half of
  the steps converge (125 C), they are the steps that only raise bit 0
  (checked at typical, 125 C, 1.08 V over codes 0 to 8). The
  model bench (``signoff sim signoff/kowl.toml model --corner
  typ_1p20V_27C --samples 0``) falls back at 63 of the 63 steps of its
  whole-DAC sweep (130 s) and at 7 of the 7 steps of its ladder deck, whose
  S and SB come from kit cells without the logic or the output loop.

  Under mismatch (``signoff sim signoff/kowl.toml linearity --corner
  typ_1p20V_27C --samples 5 -j 3``) samples 1 and 2 stopped at codes 26
  and 39, where gmin stepping, source stepping and the transient operating
  point all failed, so the mismatch rows were not measured. The other three
  samples fell back at 63 of 63 steps, in 145 to 155 s.

  A deck that ramps each changing bit over eight sub-steps a code, through
  the kit buffers, and writes out the whole codes only, let all five
  samples run through (mismatch DNL 0.029 to 0.089 LSB, INL at most
  0.123 LSB). Every recorded current of samples 3 to 5 and of the four
  at-points at typical stayed within 1e-6 LSB of the step deck, and DNL
  and gain error within 1e-6 LSB and 1e-5 %. It was not kept, because the
  nominal typical point then stopped at 31.625, inside the 31 to 32 carry,
  and every run fell back 78 to 94 times over its 504 points, in 206 to
  439 s with three runs sharing the machine. Which run stops depends on the
  path of the fallbacks, not on the drive.

  A first search used scratch copies of the linearity deck at typical,
  -40 C, 1.08 V, ladder extracted, stepped codes 0 to 6 (63 codes where
  marked) with the replica hold or the VG driver in the bias block:

  ================================================================  =======  ==============
  Deck change                                                       VG hold  Steps falling
                                                                             back
  ================================================================  =======  ==============
  none                                                              both     6 of 6
  VG held by an ideal source at its operating point                 replica  63 of 63
  the same                                                          driver   6 of 6
  D pins driven by the bit sources, buffers left out                replica  6 of 6
  S and SB from ideal sources, logic left out (A)                   replica  6 of 6
  A, with IOUTL, DUMPL and GC held, OTA and mirror left out (B)     replica  6 of 6
  B, with VG held by an ideal source                                replica  0 of 6
  B, with VG held through 100 ohm                                   replica  0 of 6
  B, with VG held through 10 kohm                                   replica  1 of 6
  B                                                                 driver   6 of 6
  B, with LIFT held by an ideal source                              replica  6 of 6
  IOUTL, DUMPL and GC held, logic in place (C)                      driver   6 of 6
  C, with VG held through 10 kohm, 1 kohm or 100 ohm                driver   6 of 6
  kit buffers and the logic alone, GC held, no analog block         (none)   6 of 6
  one kit buffer, one bit's NAND and inverter, nothing else         (none)   3 of 6
  the same, the bit source ramped in quarter steps                  (none)   0 of 6
  the same, the buffer left out                                     (none)   0 of 6
  the same, the NAND replaced by an inverter                        (none)   0 of 6
  VG, IOUTL, DUMPL, GC held (0.001 ohm) at half steps only          driver   6 of 6
  the same, D pins from the bit sources                             driver   6 of 6
  rppd resistors replaced by ideal ones                             replica  6 of 6
  sparse solver in place of KLU                                     replica  6 of 6
  rshunt 1e10 or 1e8, gmin 1e-10, reltol 1e-3, abstol, vntol        driver   3 of 3
  A with itl2 100 or 200                                            replica  6 of 6
  itl2 400                                                          driver   6 of 6
  bit sources ramped over quarter codes                             replica  9 of 24 points
  every code repeated at half steps (repeats converge)              driver   6 of 6
  schematic ladder in place of the extraction                       driver   5 of 6
  ================================================================  =======  ==============

  So the belief that VG's weak hold causes the fallback (design review
  DR-18, review case RS-3) is one part of it. Three causes show, and each
  one alone makes every step fall back:

  - A kit buffer driving a bit's NAND, on a rising step. Either one alone,
    or the pair with its input ramped in quarter steps, converges.
  - VG without a linear hold. A resistor to a fixed level removes it (B),
    but neither the replica diode nor the driver does, because the driver's
    OTA saturates at its 2 uA tail during Newton's excursions.
  - The output loop: with VG held, the live OTA and mirror still fall back
    whenever a steering pair changes state.

  The first sits in the logic block and the bench's drive, the third in the
  OTA and mirror. The second would need a VG stage with a large linear
  range (a class-AB follower, for example), which trades the loop's
  bandwidth at 36 pF against its phase margin at 220 pF.

  A second search (review case RS-3) tried drives that move the bits
  through unrecorded sub-steps, and took the three causes apart. Same deck
  and point, VG driver in place, ladder extracted, codes 0 to 6 unless
  marked. "Held" means VG, GC, IOUTL and DUMPL held by ideal sources at
  their code-0 levels. A keeper is a 0.15/0.13 um NMOS that ties each
  steering driver's PMOS stack node to its own line while the NOR's input
  is high, because that node is otherwise held only by leakage.

  ==================================================================  ================
  Deck change                                                         Falling back
  ==================================================================  ================
  bits ramped linearly over each code, 8 sub-steps                    9 over 6 steps
  the same, 64 sub-steps (a bit's whole flip lies within one          every bit change
  sub-step, 17 mV at the buffer input)
  logic alone (buffers and logic, GC held), 64 sub-steps, codes       18
  0 to 15
  the same with keepers                                               0
  logic alone with keepers, 8 sub-steps or whole steps                6 of 10 changes
  the same without the kit buffers                                    0
  the same, quarter-code sub-steps, codes 0 to 15                     22
  whole DAC with keepers, 64 sub-steps                                9 over 6 steps
  whole DAC with keepers, whole steps, codes 0 to 12, 125 C           12 of 12
  the same without keepers                                            6 of 12
  keepers tied to VDD through an NMOS gated by the other line,        12 of 12
  125 C and -40 C
  held, keepers, 64 sub-steps                                         9 over 6 steps
  the same with the ladder left out                                   0
  held, ladder fed from copies of S and SB (no load on the lines)     9 over 6 steps
  the same, copies clamped to the rails                               3 over 6 steps
  held, copies as clean logic levels (tanh, 40/V), no buffers,        0 of 6
  whole steps
  clean copies, VG driver and output loop live                        6 of 6
  clean copies, VG held, output loop live                             5 of 6
  clean copies, output held, VG driver live                           6 of 6
  the same, VG held through 1 kohm, 300 ohm, 100 ohm                  6, 1, 0 of 6
  the same, 100 ohm limited (tanh) to 100 uA, 300 uA, 1 mA            6, 3, 0 of 6
  clean copies, VG through 100 ohm, output loop live                  4 of 6
  the same with GB, DUMPL or GC held                                  4, 4, 6 of 6
  logic bypassed, ideal S and SB ramped with the code, VG through     6 of 6, 0
  100 ohm, output loop live, 8 or 32 sub-steps
  the same with the VG driver, 16, 32 or 64 sub-steps                 6, 1, 0
  keepers, 8 sub-steps, itl2 100 or 300, codes 0 to 12                18, 18
  held, no buffers, whole steps, itl2 1000                            6 of 6
  whole steps, nodedamping, codes 0 to 12                             12 of 12
  keepers, 8 sub-steps, rshunt 1e12, codes 0 to 12                    18
  IREF lowered 1000 times around each bit change, 16 sub-steps        11 over 6 steps
  IREF lowered 10 or 1000 times, bits unchanged, 3 codes              0, 3
  bits changed one at a time, falling first, 125 C, codes 0 to 12     11 of 12
  ==================================================================  ================

  The three causes hold with sub-steps too, and each one alone still
  stops Newton at a steering flip:

  - The logic. Its gain puts a bit's whole flip, from D to S and SB, in
    one sweep step at any sub-step we can afford, so the ladder sees a
    whole step of its steering gates. The ladder follows a clean step, but
    not the logic's Newton iterates of S and SB. Keepers cure the logic
    alone, not the DAC, and they made the 125 C point worse, so they were
    not kept.
  - VG. With clean steering and the output held, the sweep needs VG held
    through 100 ohm or less (300 ohm left 1 step of 6), linear over about
    1 mA (300 uA left 3 of 6). The driver's 2 uA tail is far from that.
  - The output loop (OTA, mirror and booster) does not follow a whole
    flip, but it converges when the steering moves in 1/32 code or finer.

  With ideal S and SB ramped over 64 sub-steps a code, the whole DAC with
  today's VG driver and output loop converged at every point, at 16 ms a
  point, or about 1 s a code, three times the budget. The real logic cannot
  ramp its steering, and the kit's PSP models run through OSDI without
  voltage limiting (psp103.va has no $limit), so Newton must cross a whole
  flip. The deck and the circuits are unchanged. A sweep that converges
  point to point needs a VG stage as above and a steering flip that Newton
  can cross.

  The current-mirror driver, which sources or sinks 24 uA, did not remove
  the fallback: the typical run still falls back at 63 points, although
  four of the twelve sweeps now fall back at 31 or 32. Three sweeps lost
  their operating point with it (failure 26). The staircase runs all
  twelve.


- The heavy bus's crossing (DR-15) was shown with the ideal 184 pF of the
  VG stability bench. kowl8's bus is the gates of its ladder, whose
  internal nodes follow them, so it may load the loop less than 220 pF
  and cross higher. Five mismatch samples of the VG stability bench
  (``--samples 5``) gave 58.5 to 59.5 deg at slow and 61.9 to 62.6 deg at
  typical for the bus as drawn. Fast was not run with samples.
- Xcvg is a 500/10 um NMOS gate, about 40 % of the drawn ladder (11700 um2).
  A MIM capacitor of the same value (about 39000 um2) gave the same margin
  but needs room above other circuits, and did not help the sweep.
- The locked replica_error row of kowl_bias has no configuration yet. The
  scratch deck that stands in for it is described under VG driver.
- The booster's code-0 offset (16 to 35 nA) is 0.4 to 0.9 LSB in 8-bit
  terms, where a walk measured from zero at code 0 will count it.
- The closed booster loop makes the linearity sweep's gmin fallback fail
  more often. In ``signoff sim signoff/kowl.toml linearity --corner
  typ_1p20V_27C --samples 10`` sample 2 lost its operating point at code
  25, where gmin stepping, source stepping and the transient fallback all
  failed. Its deck ran through every code with the signed-off mirror, and
  with this mirror when Moutc's gate was tied to VCP. With the code bits
  ramped over quarter-code steps (a scratch copy of the bench) it
  converged too, with 96 gmin fallbacks over 253 points. The other nine
  samples gave a worst DNL of 0.197 LSB, a worst INL of 0.193 LSB and at
  least 14.4 nA at code 0. A shorter booster mirror (Xbm1 and Xbm2 at
  1/2 um, loop gain 33 dB, compliance_range 0.0055, 0.0042 and 0.0173 LSB,
  booster margin 81.6 deg or more) let sample 2 and the crossing of
  failure 21 converge, but then fast_1p32V_125C at -40 C and 1.32 V lost
  its operating point, so it was not kept. The staircase of failure 28
  runs all 30 samples with this mirror.
