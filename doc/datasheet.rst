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
Mout's gate follows the mirror input through a 60 kohm filter whose every
capacitance goes to VDD, and an update hold opens that path for about
1.3 us after any edge of D, so neither a code update nor a supply edge
reaches IOUT as a spike. The logic is the bit gating of kowl_logic (a NAND
for each bit, a NOR driver with slow, limited edges for each steering line,
the EN inverter, the steering-ready detector with its release delay, and the
update hold's edge detectors and one-shot), 205 transistors that every bench
simulates together with the analog blocks. No synthesized logic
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

=============================  =====================  ===============================================
Quantity                       Range                  Note
=============================  =====================  ===============================================
Supply VDD                     1.08 to 1.32 V         sg13_lv core supply
Temperature                    -40 to 125 C
Reference current              10 uA                  benches use 20 Mohm and 1 pF at the source; the
                                                      power-up rows hold with IREF flowing for 20 us
                                                      before VDD rises
Output voltage                 0.3 V to VDD - 0.3 V   see Compliance for the hot and fast corners
Load                           detector input         benches use a 2/1 um NMOS diode and 100 fF
=============================  =====================  ===============================================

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

===========================================================  ==========  ==========  ==================  ================
Row                                                          Limit       Worst       Corner              Netlist
===========================================================  ==========  ==========  ==================  ================
DNL, every code                                              0.5 LSB     0.093 LSB   slow 125 C 1.32 V   extracted ladder
DNL, worst of 30 mismatch samples                            0.5 LSB     0.299 LSB   typical, sample 26  extracted ladder
INL, worst of 30 mismatch samples                            0.75 LSB    0.216 LSB   typical, sample 5   extracted ladder
DNL mismatch, stretch (not met)                              0.25 LSB    0.299 LSB   typical, sample 26  extracted ladder
Full-scale gain error against 63/64 IREF                     3 %         0.96 %      slow                extracted ladder
Full-scale change, 1.08 to 1.32 V                            1 LSB       0.104 LSB   fast                extracted ladder
Compliance at code 63                                        0.25 LSB    0.0019 LSB  slow, row's corner  extracted ladder
Compliance at every corner (own row)                         0.25 LSB    0.0097 LSB  fast                extracted ladder
Supply current, IREF excluded                                70 uA       60.4 uA     typical, code 63    extracted ladder
Settling, code 0 to 63, to 0.5 LSB                           5 us        2.49 us     slow                extracted ladder
Settling, carry 63 to 32 (own row)                           5 us        1.93 us     fast                extracted ladder
Settling, carry 32 to 31 (own row)                           5 us        1.80 us     fast                extracted ladder
Settling, carry 31 to 32 (own row)                           5 us        1.76 us     fast                extracted ladder
Glitch, 31 to 32 (own row)                                   2 LSB       0.41 LSB    fast                extracted ladder
Glitch, 32 to 31 (own row)                                   2 LSB       0.65 LSB    slow                extracted ladder
Glitch, 63 to 32 (own row)                                   2 LSB       1.05 LSB    slow                extracted ladder
Glitch, 32 to 63 (own row)                                   2 LSB       0.43 LSB    fast                extracted ladder
Glitch, 63 to 0 (own row)                                    2 LSB       0.66 LSB    slow                extracted ladder
Glitch, 0 to 63 (own row)                                    2 LSB       0.035 LSB   slow                extracted ladder
Supply edge, code 63, down (own row)                         2 LSB       1.00 LSB    slow                extracted ladder
Supply edge, code 63, up (own row)                           2 LSB       0.97 LSB    slow                extracted ladder
Supply edge, code 32, down (own row)                         2 LSB       0.87 LSB    fast                extracted ladder
Supply edge, code 32, up (own row)                           2 LSB       0.80 LSB    fast                extracted ladder
Filter time constant (own row)                               0.1-0.2 us  0.11-0.19   fast, slow          extracted ladder
Peak after EN rises, code 63 (own row)                       10 % FS     0.63 %      fast                extracted ladder
Settling after EN rises (own row)                            5 us        3.43 us     slow                extracted ladder
Peak after a 1 us VDD ramp, IREF on 20 us before (own row)   10 % FS     0.72 %      fast                extracted ladder
Settling after the VDD ramp, IREF on 20 us before (own row)  5 us        4.11 us     slow                extracted ladder
Phase margin, codes 0, 1, 32 and 63                          55 deg min  76.3 deg    fast                extracted ladder
VG driver phase margin, bus as drawn (own)                   55 deg min  58.3 deg    slow                extracted ladder
VG driver phase margin, 184 pF added (own)                   55 deg min  78.8 deg    slow                extracted ladder
Booster phase margin, codes 0, 1, 63 (own)                   55 deg min  74.1 deg    fast                extracted ladder
Staircase fallbacks past the first point                     0           0           every point         extracted ladder
First-point fallbacks (own rows)                             0           0           points and samples  extracted ladder
Code walk with enable, typical                               0.5 LSB     0.181 LSB   typical             extracted ladder
Code walk with enable, every corner                          0.75 LSB    0.224 LSB   slow                extracted ladder
IOUTL to DUMPL, settled steps                                5 mV        0.15 mV     fast                extracted ladder
Model DNL against the transistors                            0.1 LSB     0.017 LSB   slow                model, extracted
Model DNL (own row)                                          0.5 LSB     0.101 LSB   fast                model
Model to transistors, 5 samples (own)                        0.1 LSB     0.049 LSB   typical, sample 3   model, extracted
Ladder alone, every code                                     0.5 LSB     0.188 LSB   slow                extracted ladder
===========================================================  ==========  ==========  ==================  ================

The stretch row gates nothing. This run's draw has its two worst samples
at the MSB step (0.299 and 0.255 LSB). The DNL sigma there is 0.112 LSB
against 0.084 LSB predicted, as in the earlier runs (design notes, Mismatch
result and Records of the model).

In the model rows the model is fitted from block runs at the corner and
compared with the whole DAC with its ladder extracted (see Behavioural
model). The last row comes from ``signoff run signoff/kowl_ladder.toml``, the drawn
ladder alone with its outputs held at one potential. The same run gives zero
DRC errors, an LVS match and the ladder's area.

The rows are measured as follows. The linearity bench holds each code for
3.2 us and reads IOUT 50 ns before the next code edge, within 1e-3 LSB of
each code's own DC point (a DC sweep of the codes needs gmin stepping at
every code). DNL and INL use
the end-point line of the measured curve. Gain error compares IOUT at code 63, with nothing subtracted,
against 63/64 of the current that enters the IREF pin, so an output offset
counts in full. The code walk takes each settled step against a line from zero
current at code 0 to the measured current at code 63, and it fails when a
settled step with EN low exceeds the power-down currents below. Settling is
taken to 0.5 LSB of the final value after the code or EN edge. A glitch is
how far IOUT goes beyond the span between the two settled levels of a step.
A supply edge row is the largest move of IOUT from its level after the
edge, and the filter's time constant is read from the ratio of Mout's gate
to MI in an AC run at code 63.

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
Supply current at code 0                         50.4 uA typical                  current
Unity-gain frequency of the output loop          0.93 to 1.08 MHz                 stability
Low-frequency loop gain                          59 to 65 dB                      stability
VG driver unity gain, bus as drawn               0.57 to 0.97 MHz                 vg_stability
VG driver unity gain, 184 pF added               171 to 301 kHz                   vg_stability
Booster loop gain, codes 1 and 63                35 to 41 dB                      booster
Booster loop gain, code 0                        18 dB fast, 40 to 41 dB else     booster
VG dip at a code step                            4.1 to 10.0 mV                   carries
VG dip, code 0 to 63                             4.8 to 11.9 mV                   settling
Filter time constant                             0.130, 0.189, 0.111 us           noise
Output noise, code 63, 1 kHz to 10 MHz           0.068 to 0.072 LSB rms           noise
Update hold, edge of D to TRACK at VDD/2         1.60, 1.50, 1.74 us              carries (scratch)
IREF pin before EN rises                         0.48 to 0.54 V                   enable
===============================================  ===============================  =======================

The output at code 0 is what the ladder's off units and the keep-alive copy
leave. The keep-alive copy is trimmed low (0.96 of its reference) so that
the booster stays in range at code 0. Every code step moves VG by a few mV,
because the steering gates that turn on take their charge from the bus,
which the VG driver and its 58 pF reservoir restore. At the one-LSB carries
both devices of a steering pair conduct for a moment, which moves the
ladder's division and puts a spike of 4 to 10 LSB on the mirror input. The
update hold keeps it off IOUT (next section).

.. image:: plots/settling.png

.. image:: plots/loop_gain.png

Update hold and output filter
-----------------------------

Mout's gate MG is fed from the mirror input MI through a 60 kohm rppd, with
1 pF of MIM beside Mout's own gate. Every capacitance of MG goes to VDD, so
a supply edge leaves Mout's VSG in place. Any edge of D[5:0] starts a
one-shot that opens a switch between MI and the resistor, and holds the
booster's reference with it, for about 1.5 us (1.50 to 1.74 us from the
code edge until TRACK is back at VDD/2, in a scratch run of the carries
bench). The one-shot's current comes
from IREF, so the hold does not move with temperature. The switch closes
over about 0.3 us, and IOUT then follows MI with the filter's time constant.
A code step therefore reaches IOUT about 1.5 us late, as a smooth first-order
edge, and the settling rows include the hold. EN and the supply ramp do not
start a hold.

=======================  =============  ===============  ===============
Figure                   typ_1p20V_27C  slow_1p08V_m40C  fast_1p32V_125C
=======================  =============  ===============  ===============
Filter time constant     0.130 us       0.189 us         0.111 us
Output noise, LSB rms    0.069          0.072            0.068
Output noise, nA rms     10.8           11.3             10.6
=======================  =============  ===============  ===============

The noise is the whole DAC's at code 63 from 1 kHz to 10 MHz (``.noise`` of
the noise bench, into the detector load). ngspice's transient devices are
silent, so the glitch and supply rows carry no noise.

The droop bench steps VDD between 1.32 and 1.08 V in 10 ns, both ways, at
codes 32 and 63, with the code inputs on a supply of their own. IOUT moves
by at most 1.00 LSB (rows above). Without the filter, with the 40 fF balance
capacitor on XO that it replaced, the same bench moved IOUT by 5.2 and
5.3 LSB at code 63 and 3.3 and 3.5 LSB at code 32 at typical.

.. image:: plots/hold.png

The left curve is the 31 to 32 carry and the right one the falling supply
edge at code 63, both at typical, with and without the hold and filter
(``python3 doc/plots.py RUN --before RUN0``, where RUN0 is a run of the design
before them).

Enable and power-up
-------------------

The steering stays on DUMPL after EN rises, or after VDD comes up with EN
high, until the output loop's gate GC has passed about 0.35 V and a
release delay has run out. The VG driver's OTA then restores the bus.
After EN rises, IOUT peaks at most 0.63 % of full scale above its final
value (fast) and settles within 1.94 to 3.43 us (rows above).

The power-up rows hold with IREF flowing for 20 us before a 1 us supply
ramp, as in the enable bench, whose D and EN come from a supply that is
already up. IOUT then peaks at most 0.72 % of full scale (fast) and settles
within 2.19 to 4.11 us of the ramp's start. When IREF starts together with
the supply ramp or later, the peak after the ramp is several percent of
full scale at fast, and the settling fails its 5 us own row at slow.

The output booster's 3 uA branches bring its gate down from VDD before the
delayed current reaches Mout. While VDD is off, a device on the IREF pin
holds VCN at VSS, so the pin stays put before the supply comes up. Under
mismatch, in the same bench with IREF on 20 us before the ramp (``signoff
sim signoff/kowl.toml enable --corner typ_1p20V_27C --samples 8``, ladder
extracted, on the final circuits), the peaks stay within 0.57 % after EN and
0.37 % after the ramp, and every sample settles within 2.77 us. The slow and
fast corners were run with 8 samples each on the design before the update
hold (peaks within 1.05 % and 4.52 %, settled within 4.2 us) and not again.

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
mirror and booster are off, and XO is pulled to VSS. The function bench
starts each walk with EN low at code 0, ends it with EN falling at code 63
and holds EN low for 30 us. The table gives the larger of those two EN-low
steps, each the mean of its last 30 %.

==================  ==============  ==============  =======================
Corner              IOUT            IDD             Limit
==================  ==============  ==============  =======================
typical, 27 C       0.08 nA         0.021 uA        1 nA and 1 uA
slow, -40 C         0.15 nA         0.0013 uA       1 nA and 1 uA
fast, 125 C         1.3 nA          1.63 uA         20 nA and 5 uA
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
w0         share of the ladder current, bit 0         0.015458       0.015548         0.015362
w1         bit 1                                      0.031042       0.031173         0.030903
w2         bit 2                                      0.062339       0.062501         0.062175
w3         bit 3                                      0.12506        0.1252           0.12495
w4         bit 4                                      0.25028        0.25027          0.25037
w5         bit 5                                      0.50052        0.4999           0.50097
gain       G, ladder current over IREF times mirror   1.0051         1.0069           1.0023
ileak      I_leak, IOUT at code 0                     28.45 nA       35.16 nA         16.12 nA
tau        output pole, 63 % of a 0 to 63 step        1728 ns        1676 ns          1898 ns
rpin       IREF pin voltage over its current          58.1 kohm      62.4 kohm        54.3 kohm
=========  =========================================  =============  ===============  ===============

The model's DC transfer agrees with the transistors to 0.017 LSB of DNL at
every code and corner. tau is read at 63 % of a step of the whole DAC, which
now includes the update hold: the transistors keep the old code for about
1.5 us and then settle in about 0.2 us, so the model's single pole is not
meant for settling figures. Per-bit weights cannot carry the output
mirror's gain bending with code, so under mismatch the model's INL spread is
below the transistors'. doc/notes.rst gives the 500-sample mismatch record
of the model (DNL yield 100 % at 0.5 LSB, 96.4 to 99.8 % at the 0.25 LSB
stretch) and the sine record (SFDR 49.6 dBc, ENOB 6.0 bits at every
corner), both made from the cards of the CI run.

Curves
------

doc/plots.py draws the curves from a signoff run folder (``make plots``,
which needs matplotlib). The ones above come from the CI run's folder, all with
the ladder extracted. The layout picture is written by the layout script.

Layout
------

The drawn ladder is 272.3 by 42.2 um (11,500 um2). Its units sit in two rows
of 15 at an 18 um pitch, each bit's units placed symmetric about the array's
centre, with a dummy at every row end and substrate tie rows along both
sides. The PMOS halves of the steering switches sit in six small n-wells
tied to VG, so the ladder has no well at VDD. A VDD well of the top level
must keep 0.8 um beyond the ladder's bottom edge (NW.b1).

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
