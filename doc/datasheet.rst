KOWL datasheet
==============

KOWL is a 6-bit current DAC for IHP SG13G2 that sets the trip current of a
supply-droop detector. A 10 uA reference is divided by an M-2M ladder of equal
sg13_lv NMOS units, after Bult and Geelen ("An inherently linear and compact
MOST-only current division technique"), and code/64 of it is sourced from
IOUT. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C and uses
sg13_lv devices only.

The ladder core (26 units, 4 dummies and 36 switch devices) is drawn and
extracted. The bias, OTA, mirror and logic are hand-written transistor
schematics with junction areas and estimated wire loads. The bias block
holds a replica of two ladder units at IREF and drives the VG bus through an
OTA that sources or sinks up to 24 uA, with a 58 pF MOS reservoir on the
bus. The output mirror's cascode is regulated by a folded-cascode booster.
The logic is the bit gating of kowl_logic (a NAND for each bit, a NOR driver
with slow, limited edges for each steering line, the EN inverter, and the
steering-ready detector with its release delay), 122 transistors that
every bench simulates together with the analog blocks. No synthesized logic
exists, so no logic flow applies.

Ports
-----

=========  =====  ==================  ==================================================
Port       Dir    Level               Function
=========  =====  ==================  ==================================================
VDD, VSS   power  1.08 to 1.32 V      one supply for the analog part and the code inputs
IREF       in     10 uA into the pin  reference from a source of finite impedance
IOUT       out    0 to 9.87 uA        code/64 of IREF, sourced into 0.3 V to VDD - 0.3 V
D[5:0]     in     VDD CMOS            static code, D5 is the MSB
EN         in     VDD CMOS            high runs, low powers the DAC down
=========  =====  ==================  ==================================================

Operating conditions
--------------------

=============================  =====================  ==========================================
Quantity                       Range                  Note
=============================  =====================  ==========================================
Supply VDD                     1.08 to 1.32 V         sg13_lv core supply
Temperature                    -40 to 125 C
Reference current              10 uA                  benches use 20 Mohm and 1 pF at the source
Output voltage                 0.3 V to VDD - 0.3 V   see Compliance for the hot and fast corners
Load                           detector input         benches use a 2/1 um NMOS diode and 100 fF
=============================  =====================  ==========================================

Specification and results
-------------------------

The corners are typ_1p20V_27C (tt, 1.20 V, 27 C), slow_1p08V_m40C (ss,
1.08 V, -40 C) and fast_1p32V_125C (ff, 1.32 V, 125 C), with resistors and
capacitors at their typical, worst and best cases. The DNL row is also run at
-40 C and 125 C with 1.08 V and 1.32 V at each corner. The mismatch rows take
30 samples with fixed seeds at typical, with every device of the DAC
mismatched. Unless another run is named, each figure comes from the
clean-clone CI run of ``signoff run signoff/kowl.toml`` with the ladder
extracted (signoff's table names such a run "schematic", because the other
blocks are not drawn).

=========================================  ==========  ==========  ==================  ================
Row                                        Limit       Worst       Corner              Netlist
=========================================  ==========  ==========  ==================  ================
DNL, every code                            0.5 LSB     0.097 LSB   fast 125 C 1.32 V   extracted ladder
DNL, worst of 30 mismatch samples          0.5 LSB     0.173 LSB   typical, sample 30  extracted ladder
INL, worst of 30 mismatch samples          0.75 LSB    0.183 LSB   typical, sample 13  extracted ladder
DNL mismatch, stretch                      0.25 LSB    0.173 LSB   typical, sample 30  extracted ladder
Full-scale gain error against 63/64 IREF   3 %         1.00 %      slow                extracted ladder
Full-scale change, 1.08 to 1.32 V          1 LSB       0.100 LSB   fast                extracted ladder
Compliance at code 63                      0.25 LSB    0.0020 LSB  slow, row's corner  extracted ladder
Compliance at every corner (own row)       0.25 LSB    0.0098 LSB  fast                extracted ladder
Supply current, IREF excluded              70 uA       54.3 uA     typical, code 63    extracted ladder
Settling, code 0 to 63, to 0.5 LSB         5 us        0.95 us     slow                extracted ladder
Settling, carry 63 to 32 (own row)         5 us        0.60 us     slow                extracted ladder
Settling, carry 32 to 31 (own row)         5 us        0.81 us     slow                extracted ladder
Settling, carry 31 to 32 (own row)         5 us        0.74 us     slow                extracted ladder
Glitch, 63 to 32 (own row)                 2 LSB       0.96 LSB    fast                extracted ladder
Glitch, 63 to 0 (own row)                  2 LSB       0.15 LSB    slow                extracted ladder
Glitch, 32 to 31 (own row, not met)        2 LSB       6.37 LSB    fast                extracted ladder
Glitch, 31 to 32 (own row, not met)        2 LSB       10.2 LSB    slow                extracted ladder
Peak after EN rises, code 63 (own row)     10 % FS     0.91 %      fast                extracted ladder
Settling after EN rises (own row)          5 us        3.39 us     slow                extracted ladder
Peak after a 1 us VDD ramp (own row)       10 % FS     3.77 %      fast                extracted ladder
Settling after the VDD ramp (own row)      5 us        4.08 us     slow                extracted ladder
Phase margin, codes 0, 1, 32 and 63        55 deg min  76.3 deg    fast, code 1        extracted ladder
VG driver phase margin, bus as drawn (own) 55 deg min  59.2 deg    slow                extracted ladder
VG driver phase margin, 184 pF added (own) 55 deg min  79.2 deg    slow                extracted ladder
Booster phase margin, codes 0, 1, 63 (own) 55 deg min  73.9 deg    typical, code 1     extracted ladder
Staircase fallbacks past the first point   0           0           every point         extracted ladder
Code walk with enable, typical             0.5 LSB     0.181 LSB   typical             extracted ladder
Code walk with enable, every corner        0.75 LSB    0.224 LSB   slow                extracted ladder
IOUTL to DUMPL, settled steps              5 mV        0.15 mV     fast                extracted ladder
Model DNL against the transistors          0.1 LSB     0.014 LSB   fast                model, extracted
Model DNL (own row)                        0.5 LSB     0.101 LSB   fast                model
Model to transistors, 5 samples (own)      0.1 LSB     0.041 LSB   typical, sample 1   model, extracted
Ladder alone, every code                   0.5 LSB     0.188 LSB   slow                extracted ladder
=========================================  ==========  ==========  ==================  ================

The two one-LSB glitch rows are not met and stay on the pending list (see
Other figures).

In the model rows the model is fitted from block runs at the corner and
compared with the whole DAC with its ladder extracted (see Behavioural
model). The last row comes from ``signoff run signoff/kowl_ladder.toml``, the drawn
ladder alone with its outputs held at one potential. The same run gives zero
DRC errors, an LVS match and the ladder's area.

The rows are measured as follows. The linearity bench holds each code for
3 us and reads IOUT at the end of the hold, within 1e-4 LSB of the DC point
(a DC sweep of the codes needs gmin stepping at every code). DNL and INL use
the end-point line of the measured curve. Gain error compares IOUT at code 63, with nothing subtracted,
against 63/64 of the current that enters the IREF pin, so an output offset
counts in full. The code walk takes each settled step against a line from zero
current at code 0 to the measured current at code 63, and it fails when a
settled step with EN low exceeds the power-down currents below. Settling is
taken to 0.5 LSB of the final value after the code or EN edge. A glitch is
how far IOUT goes beyond the span between the two settled levels of a step.

.. image:: plots/transfer.png

.. image:: plots/linearity.png

Other figures
-------------

These come from the same CI run unless a run is named.

===============================================  ===============================  =======================
Quantity                                         Value                            Bench
===============================================  ===============================  =======================
LSB (IOUT at code 63 over 63)                    156.6 nA typical                 linearity
Output at code 0                                 28.5 nA typical, 16.0 nA fast    linearity
Supply current at code 0                         44.3 uA typical                  current
Unity-gain frequency of the output loop          0.93 to 1.08 MHz                 stability
Low-frequency loop gain                          59 to 65 dB                      stability
VG driver unity gain, bus as drawn               0.57 to 0.97 MHz                 vg_stability
VG driver unity gain, 184 pF added               171 to 301 kHz                   vg_stability
Booster loop gain, codes 1 and 63                35 to 41 dB                      booster
Booster loop gain, code 0                        18 dB fast, 40 to 41 dB else     booster
VG dip at a code step                            4.1 to 10.0 mV                   carries
VG dip, code 0 to 63                             4.8 to 11.9 mV                   settling
Glitch at 63 to 32, 63 to 0                      0.96 LSB, 0.15 LSB at most       carries
Glitch at 32 to 31, 31 to 32                     3.7 to 6.4 LSB, 1.3 to 10.2 LSB  carries
Glitch at 32 to 63                               1.7 to 2.6 LSB                   carries
Glitch impulse, 63 to 32 and 63 to 0             6.6 to 32.5 LSB us               carries
Glitch impulse, one-LSB carries                  -2.0 to 1.0 LSB us               carries
IREF pin before EN rises                         0.48 to 0.54 V                   enable
===============================================  ===============================  =======================

The output at code 0 is what the ladder's off units and the keep-alive copy
leave. The keep-alive copy is trimmed low (0.96 of its reference) so that
the booster stays in range at code 0. Every code step moves VG by a few mV,
because the steering gates that turn on take their charge from the bus,
which the VG driver and its 58 pF reservoir restore. At the one-LSB carries
both devices of a steering pair conduct for a moment, which moves the
ladder's division, so IOUT first moves the wrong way by up to 10 LSB for a
few hundred ns. A detector with a fast input can see that glitch. The large
steps stay within 1 LSB of their span and carry their charge as a slow
edge, which the impulse counts.

.. image:: plots/settling.png

.. image:: plots/loop_gain.png

Supply droop
------------

The droop bench steps VDD between 1.32 and 1.08 V in 10 ns, both ways, at
codes 32 and 63. IOUT moves by at most 6.0 LSB and is back within 0.5 LSB in
less than 0.08 us at every corner (``signoff sim signoff/kowl.toml droop
--corner typ_1p20V_27C,slow_1p08V_m40C,fast_1p32V_125C --samples 0`` on the
CI run's circuits, ladder extracted; no row uses this bench, so CI does not
run it). A 40 fF capacitor from the mirror's output cascode node to
VSS returns the current that the mirror input's capacitance takes during the
step.

Enable and power-up
-------------------

The steering stays on DUMPL after EN rises, or after VDD comes up with EN
high, until the output loop's gate GC has passed about 0.35 V and a
release delay has run out. The VG driver's OTA then restores the bus and
IOUT rises with a peak of at most 0.91 % of full scale after EN and 3.77 %
after a 1 us supply ramp (fast), and settles within 2.2 to 4.1 us (rows
above). While VDD is off, a device on the IREF pin holds VCN at VSS, so the
pin stays put before the supply comes up. Under mismatch (``signoff sim
signoff/kowl.toml enable --corner C --samples 8``, ladder extracted) the
peaks stay within 1.05 % after EN and 4.52 % after the ramp at fast, and
0.004 % at slow, and every sample settles within 4.2 us. Typical was not
run with samples.

Compliance over the corners
---------------------------

A booster holds Mout's drain at Min's, so IOUT at code 63 moves by less
than 0.01 LSB as its node sweeps from 0.3 V to VDD - 0.3 V at every corner
(compliance bench, CI run):

=====================  ================  ================  ===============  ==================
Corner                 Change, LSB       Change, LSB of    Slope at 0.5 V   Booster offset
                                         8 bits
=====================  ================  ================  ===============  ==================
slow, 1.08 V, -40 C    0.0020            0.0078            0.41 nA/V        0.41 mV
typical, 1.20 V, 27 C  0.0024            0.0097            0.20 nA/V        1.38 mV
fast, 1.32 V, 125 C    0.0098            0.039             1.00 nA/V        3.05 mV
=====================  ================  ================  ===============  ==================

Without the booster the same sweep moved IOUT by 0.09, 0.29 and 0.52 LSB.
At code 0 Moutc runs on 16 to 35 nA and the booster's loop gain falls to
18 dB at fast, 125 C, with an offset of 10 mV.

.. image:: plots/compliance.png

The detector input sits near 0.5 V at full scale, well inside every range.

Power-down
----------

With EN low every steering unit parks on DUMPL, the bias, VG driver, OTA,
mirror and booster are off, and XO is pulled to VSS. The function bench ends each walk with EN
falling at code 63 and holds it low for 30 us.

==================  ==============  ==============  =======================
Corner              IOUT            IDD             Limit
==================  ==============  ==============  =======================
typical, 27 C       0.08 nA         0.018 uA        1 nA and 1 uA
slow, -40 C         0.15 nA         0.001 uA        1 nA and 1 uA
fast, 125 C         1.3 nA          1.24 uA         20 nA and 5 uA
==================  ==============  ==============  =======================

Above 27 C the off output devices leak, so the hot power-down limits are
20 nA and 5 uA.

.. image:: plots/function.png

Behavioural model
-----------------

model/kowl.va (Verilog-A, compiled by OpenVAF) has the ports of the DAC and
gives

    IOUT = G IREF (b0 w0 + b1 w1 + ... + b5 w5) + I_leak

with EN high, through one pole tau. Each b_k is a smooth decision of D_k
against VDD/2, and the IREF pin is a resistance rpin. The model bench fits the
parameters at each corner from block runs (the extracted ladder with the bias
block for w_k, the bias, OTA and mirror for the mirror's gain, and a code
step of the whole DAC for tau) and writes them as a model card:

=========  =========================================  =============  ===============  ===============
Parameter  Meaning                                    typ_1p20V_27C  slow_1p08V_m40C  fast_1p32V_125C
=========  =========================================  =============  ===============  ===============
w0         share of the ladder current, bit 0         0.015458       0.015548         0.015363
w1         bit 1                                      0.031042       0.031173         0.030904
w2         bit 2                                      0.062339       0.062501         0.062176
w3         bit 3                                      0.12506        0.12520          0.12495
w4         bit 4                                      0.25028        0.25027          0.25037
w5         bit 5                                      0.50052        0.49990          0.50097
gain       G, ladder current over IREF times mirror   1.0055         1.0073           1.0028
ileak      I_leak, IOUT at code 0                     28.47 nA       35.21 nA         16.01 nA
tau        output pole, 63 % of a 0 to 63 step        384 ns         586 ns           431 ns
rpin       IREF pin voltage over its current          58.1 kohm      62.4 kohm        54.3 kohm
=========  =========================================  =============  ===============  ===============

The model's DC transfer agrees with the transistors to 0.014 LSB of DNL at
every code and corner. Its single pole reaches 0.5 LSB sooner than the
transistors, which have a slow tail after the fast part of a step, so the
model is not meant for settling figures. Per-bit weights cannot carry the
output mirror's gain bending with code, so under mismatch the model's INL
spread is about a quarter below the transistors'. doc/notes.rst gives the
signed-off design's 500-sample mismatch record of the model (DNL yield 100 % at 0.5 LSB, 98.8 to
99.8 % at the 0.25 LSB stretch) and the sine record (SFDR 49.6 dBc, ENOB
6.0 bits at every corner), which were not rerun with the VG driver and
booster.

Curves
------

doc/plots.py draws the curves from a signoff run folder (``make plots``,
which needs matplotlib). The ones above come from the CI run's folder, all with
the ladder extracted. The layout picture is written by the layout script.

Layout
------

The drawn ladder is 272.3 by 42.9 um (11,680 um2). Its units sit in two rows
of 15 at an 18 um pitch, each bit's units placed symmetric about the array's
centre, with a dummy at every row end and substrate tie rows along both
sides.

.. image:: plots/ladder_layout.png

Port note
---------

KOWL keeps the M-2M ladder of "Design and Linearity Analysis of a M-2M DAC for
Very Low Supply Voltage" and its UICM mismatch sizing, with these changes:

- Supply. The original runs from 200 mV or less. KOWL runs from the core
  supply of 1.08 to 1.32 V, so the ladder sits on a lift of about 0.13 V and
  the headroom goes to the output loop and the cascoded mirror.
- Threshold flavour. The original compares standard and low-threshold
  devices. KOWL uses sg13_lv alone.
- Output nodes. The original ties both ladder outputs to ground through an
  ideal low impedance. KOWL holds IOUTL at DUMPL with a folded-cascode OTA and
  an NMOS cascode, and mirrors the output current to IOUT.
- Temperature. The original is shown at one temperature. KOWL holds its rows
  from -40 to 125 C, which sets the lift, the inversion level (i_f near 60 at
  L = 8 um) and the bias that tracks the ladder's pinch-off voltage.

For comparison, the 8-bit floating-gate DAC of "A low voltage 8-bit
digital-to-analog converter using floating gate MOSFETs" (its Table 1) gives
0.5 LSB of DNL and INL in its low-voltage form at 0.561 mW.
