Design notes
============

What was run, what it gave, and each design failure met on the way with its
cause and fix. Every figure names the run that made it. "Schematic" means the
hand-written subcircuits in circuits/ with the kit's models, no extraction;
no layout exists yet, so no figure here is from an extracted netlist.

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
   plan's 0.15 LSB line in every case, so the unit is L = 8 um, two fingers,
   and its width sets i_f near 60 at 10 uA.

Area (DR-1)
   Run: ``python3 design/predictor.py`` with the fit of
   ``python3 design/mismatch_fit.py`` (single-device Monte Carlo of the kit,
   fixed seeds). Fit: NMOS N_oi = 1.385e13 cm^-2, B^2 = -2.09e-4 um^2 (the
   kit's mismatch is a pure threshold shift, so the B term comes out
   slightly negative and is kept as fitted), PMOS N_oi = 5.76e12 cm^-2;
   the implied A_VT is 3.91 mV um (NMOS) and 2.21 mV um (PMOS). At
   L = 8 um and i_f = 60 the predictor gives a DNL sigma of 0.085 LSB at
   the MSB step and an INL sigma of 0.049 LSB for the unit of 115 um^2 that
   was drawn (W = 14.4 um); 74 um^2 would have met the plan's 0.10 LSB.
   The predictor's own check (``python3 design/ladder_mc.py``, 240 kit
   ladders at L = 8 um, i_f = 30) gave 0.0823 LSB against 0.0806 LSB
   predicted.

Mismatch run of the whole DAC against the prediction
   Run: ``signoff sim signoff/kowl.toml linearity --corner typ_1p20V_27C
   --samples 30 --out build/sim_mc``, 30 samples with the tool's fixed
   seeds, on the schematic (every device has mismatch, not the ladder
   alone). See `Mismatch result`_ below.

Bias levels (DR-3)
   Run: ``cd benches/blocks && ngspice -b bias.sp``. VX - LIFT is 0.243 to
   0.271 V at -40 C, 0.297 to 0.331 V at 25 C and 0.388 to 0.434 V at 125 C
   over the codes, so it grows with temperature as the plan asks; the VX
   code span is 28 to 45 mV.

Mismatch result
---------------

RESULT_MC

Design failures
---------------

1. Ladder 1.6 to 2.9% short of the replica.
   Cause: the first replica was a plain diode, its drain at VG, while the
   ladder's drains sit at VX, several hundred mV lower; the units' drain
   dependence at L = 8 um made the ladder carry less than IREF says.
   Fix: a cascoded replica; Xrepc holds the replica's drain at VX, so
   replica and ladder see the same drain voltage. Gain error at typical is
   now 0.68% (linearity bench, schematic).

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

5. Compliance at the typical and fast corners.
   The compliance row is set at slow_1p08V_m40C alone, where the schematic
   gives 0.151 LSB against 0.25. At typical it is 0.48 LSB and at
   fast_1p32V_125C 0.83 LSB (``signoff sim signoff/kowl.toml compliance
   --corner typ_1p20V_27C,fast_1p32V_125C --samples 0``): the cascoded PMOS
   output's resistance falls with temperature and the output swing to
   VDD - 0.3 V eats its cascode margin. No row is missed by this; the
   datasheet states the figures.
