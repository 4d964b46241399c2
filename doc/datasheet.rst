KOWL datasheet
==============

KOWL is a 6-bit current DAC for IHP SG13G2 that sets the trip current of a
supply-droop detector. A 10 uA reference is divided by an M-2M ladder of equal
sg13_lv NMOS units, after Bult and Geelen ("An inherently linear and compact
MOST-only current division technique"), and code/64 of it is sourced from
IOUT. It runs from one supply of 1.08 to 1.32 V over -40 to 125 C and uses
sg13_lv devices only.

Every figure below comes from the first cut's schematic (the hand-written
subcircuits with junction areas and estimated wire loads, no extraction) in
the run ``signoff run signoff/kowl.toml`` unless another run is named. Since
then the ladder has been drawn and every bench simulates its extraction, the
output mirror has grown to 96/2 um, and the steering waits for the output
loop after enable and power-up; the current figures of those runs are in
README.md and doc/notes.rst, and this datasheet is still to be brought up to
them. The Verilog-A model is not built yet.

Ports
-----

=========  =====  ==================  ==================================================
Port       Dir    Level               Function
=========  =====  ==================  ==================================================
VDD, VSS   power  1.08 to 1.32 V      one supply for the analog part and the code inputs
IREF       in     10 uA into the pin  reference from a source of finite impedance
IOUT       out    0 to 9.84 uA        code/64 of IREF, sourced into 0.3 V to VDD - 0.3 V
D[5:0]     in     core logic          static code, D5 is the MSB
EN         in     core logic          high runs, low powers the DAC down
=========  =====  ==================  ==================================================

Specification and results
-------------------------

The corners are typ_1p20V_27C (tt, 1.20 V, 27 C), slow_1p08V_m40C (ss,
1.08 V, -40 C) and fast_1p32V_125C (ff, 1.32 V, 125 C). The DNL row is also
run at -40 C and 125 C with 1.08 V and 1.32 V at each corner. The mismatch run
has 30 samples with fixed seeds at typical, every device mismatched.

==========================================  ===========  ===========  ===========================
Row                                         Limit        Worst        Where
==========================================  ===========  ===========  ===========================
DNL, every code                             0.5 LSB      0.102 LSB    fast, 125 C, 1.32 V
DNL, worst of 30 mismatch samples           0.5 LSB      0.225 LSB    typical, sample 6
INL, worst of 30 mismatch samples           0.75 LSB     0.263 LSB    typical, sample 11
DNL mismatch, stretch                       0.25 LSB     0.225 LSB    typical, sample 6
Full-scale gain error against 63/64 IREF    3 %          1.61 %       fast
Full-scale change, 1.08 to 1.32 V           1 LSB        0.106 LSB    fast
Compliance at code 63, 0.3 V to VDD - 0.3   0.25 LSB     0.144 LSB    slow (the row's only corner)
Supply current, IREF excluded               70 uA        32.6 uA      typical, code 63
Settling, code 0 to 63, to 0.5 LSB          5 us         0.91 us      fast
Phase margin, codes 0, 1, 32 and 63         55 deg min   76.4 deg     fast, code 1
Code walk with enable, typical              0.5 LSB      0.049 LSB    typical
Code walk with enable, every corner         0.75 LSB     0.100 LSB    fast
IOUTL to DUMPL, settled steps               5 mV         0.146 mV     fast
Model DNL against the transistors           0.1 LSB      not built
==========================================  ===========  ===========  ===========================

The rows are measured as follows. DNL and INL use the end-point line of the
measured curve. Gain error compares IOUT at code 63, with nothing subtracted,
against 63/64 of the current that enters the IREF pin, so an output offset
counts in full. The code walk takes each settled step against a line from zero
current at code 0 to the measured current at code 63, and it fails when a
settled step with EN low exceeds the power-down currents below.

.. image:: plots/linearity.png

Other figures
-------------

=========================================  ==============================  =========================
Quantity                                   Value                           Run
=========================================  ==============================  =========================
LSB (IOUT at code 63 over 63)              156.6 nA typical                linearity
Output at code 0                           7.7 nA typical, 20.8 nA 125 C   linearity
Unity-gain frequency of the output loop    0.93 to 1.09 MHz                stability
Low-frequency loop gain                    60 to 65 dB                     stability
VG dip at the 0 to 63 step                 119 to 130 mV                   settling
Supply current at code 0                   22.7 uA typical                 current
Glitch at the code 63 to 32 carry          19 uA peak, about 5 ns          function, typical
=========================================  ==============================  =========================

The output at code 0 is what the ladder's off units and the keep-alive copy
leave, and it grows with temperature. The glitch at the major carry is charge
from the steering gates. It is short against the settling time, but a
detector with a fast input can see it.

.. image:: plots/settling.png

.. image:: plots/loop_gain.png

Compliance over the corners
---------------------------

The compliance row holds at 1.08 V, slow, -40 C. At the other corners the
output pair leaves saturation in the top 0.1 V of the range. IOUT at code 63
stays within 0.25 LSB of its value at 0.3 V up to these output voltages
(``signoff sim signoff/kowl.toml compliance --corner
typ_1p20V_27C,fast_1p32V_125C --samples 0``):

===============================  ==================  ===============================
Corner                           Within 0.25 LSB to  Change over 0.3 V to VDD - 0.3 V
===============================  ==================  ===============================
slow, 1.08 V, -40 C              VDD - 0.3 V         0.14 LSB
typical, 1.20 V, 27 C            VDD - 0.34 V        0.46 LSB
fast, 1.32 V, 125 C              VDD - 0.40 V        0.79 LSB
===============================  ==================  ===============================

The detector input sits near 0.5 V at full scale, well inside every range.

Power-down
----------

With EN low every steering unit parks on DUMPL, the bias, OTA and mirror are
off, and XO is pulled to VSS. The function bench ends each walk with EN
falling at code 63 and holds it low for 30 us.

==================  ==============  ==============  =======================
Corner              IOUT            IDD             Limit
==================  ==============  ==============  =======================
typical, 27 C       0.13 nA         0.013 uA        1 nA and 1 uA
slow, -40 C         0.17 nA         0.004 uA        1 nA and 1 uA
fast, 125 C         7.7 nA          0.73 uA         20 nA and 5 uA
==================  ==============  ==============  =======================

Above 27 C the off output devices leak, so the hot power-down limits are
20 nA and 5 uA.

.. image:: plots/function.png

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
