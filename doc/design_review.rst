Plan review
===========

The plan was reviewed before any circuit existed, by reading and hand
calculation, and later read again for cases that the rows could miss. Each
finding below was fixed in the plan or in the design. "Covered by" names the
test or run that shows the fix; where that run is not yet part of CI, it says
so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Unit length near the threshold peak (below 1 um): the kit's fixed 4 nm
       width and 2 nm length spreads alone give about 0.1 LSB of DNL sigma,
       and the worst of 30 samples lands near 1.5 LSB.
     - blocks dnl_mismatch
     - Unit length from the inversion level and area (8 um), never from the
       threshold peak. The predictor carries the width and length spread
       terms.
     - tests/test_uicm.py and tests/test_predictor.py, the dnl_mismatch and
       inl_mismatch rows, and the predicted against simulated sigma in
       doc/notes.rst.
   * - DR-2
     - Every steering drain sits at VX while the sources differ by about
       5 Ut, so the drain dependence of the units favours the MSB branch
       (0.4 to 0.8 LSB at i_f 15).
     - blocks dnl
     - Budget line of 0.15 LSB. L and i_f chosen from a ladder run without
       mismatch at the corners and temperature ends: L = 8 um, i_f = 60.
     - benches/blocks/ladder_sweep.py (figures in doc/notes.rst), and the dnl
       row.
   * - DR-3
     - At 125 C the ladder leaves saturation when VX - LIFT is fixed, so it
       carries 2.7% less and bows INL.
     - erodes gain_error, dnl
     - LIFT from a resistor, flat over temperature. VCN derived from a
       pinch-off sensor at VG, so VX - LIFT grows with Ut. A 5 uA bleed
       through MND keeps the VX code span small.
     - benches/blocks/bias.sp prints VX - LIFT and the VX code span at
       -40 C and 125 C; the gain_error and dnl rows.
   * - DR-4
     - At code 0 MNC carries only leakage, so the loop has almost no phase
       margin and IOUTL relaxes over milliseconds.
     - blocks phase_margin, node_match, settling
     - A keep-alive sunk at IOUTL. The plan returned it into MI, which
       starved at ff and 125 C, so the design takes a matched copy back out
       at XO after the mirror (0.5 uA, see the design notes). The stability bench
       runs codes 0, 1, 32 and 63; the settling run holds code 0 for 10 us.
     - phase_margin, settling and node_match rows.
   * - DR-5
     - The steering gates that turn on at a code step draw their charge from
       VG, which dips and cuts the ladder current for 1.5 to 2 us.
     - erodes settling
     - Settling budget carries the kick. Unit gate area is bounded by
       settling as well as by mismatch.
     - settling bench, which prints vg_dip_mv beside settle_us.
   * - DR-6
     - With the OTA inputs swapped the operating point can land where a
       phase-margin script reads 245 or 65 degrees, or on a latched point
       with no unity crossing that voids the run.
     - blocks the fault check
     - measure/loopgain.py prints pm_deg = -180 whenever the low-frequency loop
       gain is not positive or never crosses unity. Since the steering-ready
       logic the latched point leaves IOUTL floating, so the stability
       bench also puts 10 Gohm from every node to ground.
     - tests/test_loopgain.py (inverted sign, gain below one), and the
       fault ota_inputs_swapped of signoff/kowl.toml: with the pair's gates
       exchanged inside kowl_ota, pm_deg reads -180 at every code at slow
       and fast and -180 to 37.6 deg at typical (``signoff sim`` of the
       stability bench on a patched copy, ladder extracted), so the fault
       is caught by a printed value, not by a crash.
   * - DR-7
     - Widening one unit of bit 4 by 10% moves the MSB step by -1.47 to
       +0.31 LSB depending on the unit, so two choices never fail the row.
     - blocks the fault check
     - The planted fault widens the series unit from n5 to n4.
     - Faults bit4_series_wide (spec:dnl) and bit4_series_wide_model
       (spec:model_dnl) of signoff/kowl.toml. In a patched copy the
       transistors gave DNL 1.57 to 1.83 LSB at typical and the model 1.69
       LSB.
   * - DR-8
     - Against code/64 of the nominal IREF, 0.5 LSB at code 63 is 0.79%,
       below the plan's own gain budget. With EN low or without a
       keep-alive, IOUTL cannot settle.
     - blocks function_typical, function, node_match
     - error_lsb is taken against a line through the origin and the
       measured code-63 current (so gain is excluded, an offset is not);
       node_difference_mv is taken over settled steps with EN high.
     - tests/test_function_check.py and the function rows.
   * - Smaller
     - IOUT under 1 nA with EN low fails at ff and 125 C, where the off output
       devices leak.
     - minor
     - The 1 nA and 1 uA power-down limits hold at 27 C; the hot figure is
       given in the datasheet.
     - function bench power-down steps.
   * - Smaller
     - The leakage criterion was conservative (1% spread of the off shares is
       0.64 LSB at the MSB step, not 1 LSB).
     - minor
     - The 0.05% budget for an off unit stands.
     - linearity bench at fast_1p32V_125C.
   * - Offset
     - Without the keep-alive return, code 0 gives 1 uA (6.4 LSB) and code 63
       gives 10.84 uA, yet the end-point gain, DNL and INL hide it.
     - blocks gain_error, function
     - gain_error_pct is taken from IOUT at code 63 with nothing subtracted,
       and the function reference line starts at zero current.
     - tests/test_linearity.py and tests/test_function_check.py (a 1 uA
       offset must show).
   * - Enable
     - A DAC that ignores EN (about 29 uA from VDD with EN low) passed every
       row, and EN never fell after operation.
     - blocks function
     - The walk ends with EN falling while D is 63, and error_lsb is printed
       as a failing value when a settled EN-low step exceeds the power-down
       limits.
     - tests/test_function_check.py (a DAC that ignores EN must fail) and
       the function rows.

Review of the first cut
=======================

The first cut, with every locked row but the model's met on the schematic,
was reviewed for cases that those static rows let through (CR-1 to CR-6),
and the plan of the repairs, the drawn ladder and the model was read once
more (DR-9 to DR-13). Each case got the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - CR-1
     - With EN low the IREF pin and VG charged above VDD, and every enable
       at code 63 overshot to several times full scale; a 1 us supply ramp
       overshot too.
     - blocks the detector's use
     - Xrpd keeps IREF's path through the replica while VCN is down. The
       logic holds the steering on DUMPL until GC passes its ready level
       and a short delay runs out.
     - Enable bench at every corner: rows enable_peak and ramp_peak (10 %),
       enable_settle and ramp_settle (5 us); the function bench's
       power-down currents.
   * - CR-2
     - The stability bench wires its own copy of the top, so the OTA's
       inputs exchanged in circuits/kowl.sp still gave 78 to 81 deg
       (typical, rerun here on a patched copy).
     - blocks phase_margin
     - A test holds the bench's block and route-load lines to kowl.sp,
       allowing only the probe at GC. The planted OTA fault sits inside
       kowl_ota, where every bench sees it. The exchange in kowl.sp itself
       fails the function rows: IOUT stays at zero and the function
       bench's measurement exits with an error, so function_typical,
       function and node_match give no value and fail.
     - tests/test_stability_wiring.py (an exchange, a changed load, a
       missing and an extra instance must show); fault
       ota_inputs_swapped.
   * - CR-3
     - Every code step dips VG by 100 to 130 mV, because the steering gates
       that turn on take their charge from the VG bus, and the 31 to 32
       carry moves IOUT 8 LSB the wrong way first (typical).
     - erodes settling
     - The major carries 31 to 32, 32 to 31 and 63 to 32 are settling rows
       of our own (5 us). Switch sizes from 0.5/0.13 to 0.3/8 um change
       how fast the charge is drawn, not how much, and an off level at LIFT
       halves the dip but not the wrong-way move, so the switches are
       unchanged. Charge sharing within a pair needs new control lines and
       timing from the logic and was not built.
     - Carries bench: rows settling_carry_63_32, settling_carry_32_31 and
       settling_carry_31_32 at every corner; glitch peak, wrong-way move,
       impulse and VG dip printed for the datasheet.
   * - CR-4
     - A 0.24 V, 10 ns supply step moved IOUT by about 15 LSB at code 63.
     - datasheet
     - MI follows VDD and its capacitance to VSS takes C dVDD/dt out of the
       mirror input. 80 fF from XO to VSS returns the same current through
       Moutc and cuts the swing to about 6 LSB. The rest is the loop
       settling after DUMPL moves, about 0.1 to 0.2 us.
     - Droop bench at every corner (printed, no row).
   * - CR-6
     - INL sigma at code 32 was twice the ladder's own (0.091 against 0.049
       LSB), and the stretch row missed on another draw of samples.
     - erodes inl_mismatch, stretch
     - A current probe between the ladder and IOUTL in a scratch copy
       showed the ladder's own INL sigma at 0.052 LSB in the same samples,
       so the excess lies in the output mirror: the threshold mismatch of
       Min and Mout scales IOUT by a share that follows gm/ID, which
       changes over the codes. Min, Mout and MPD now have four times the
       area (96/2 um) at the same W/L.
     - dnl_mismatch and inl_mismatch rows; the second draw of samples in
       the design notes.
   * - DR-9
     - A widened bit-4 unit in the netlist alone would not reach a drawn
       ladder, since every bench simulates the extraction.
     - blocks the fault check
     - The layout script and the netlist generator take their unit sizes
       from one place, and each unit's slot leaves room for a unit 10%
       wider; the widening is a one-line change in each. Tried once in a
       scratch copy: DRC and LVS clean, the extraction held 7.92 um
       fingers, ladder_dnl 1.54 to 1.65 LSB.
     - tests/faults/bit4_series_wide.patch patches both scripts, and both
       fault entries rebuild the layout and the netlists. The faulted
       run's cells.spice holds the two 7.92 um fingers of Xser4.
   * - DR-10
     - model_agreement alone can't tell a model that ignores its block
       runs.
     - erodes model_agreement
     - The bit-4 fault's second entry fails the model's own DNL row. The
       ladder run, the mirror run and the whole DAC place their blocks in
       one order, so a mismatch sample draws the same devices in each.
     - Fault bit4_series_wide_model (model DNL 1.69 LSB, w4 0.2572, w5
       0.4868 in the patched copy), and own row model_agreement_mismatch
       over 5 samples at typical: 0.014 to 0.050 LSB (``signoff sim
       signoff/kowl.toml model --samples 5 --corner typ_1p20V_27C``).
   * - CR-5
     - Comments on Xmnc and XCC still gave the 1 uA keep-alive.
     - minor
     - Comments now give 0.5 to 10.3 uA in MNC and the code-0 pole at the
       0.5 uA keep-alive.
     - Read in circuits/kowl_mirror.sp and kowl_ota.sp.
   * - DR-11
     - No fault was planted in the logic.
     - blocks the fault check
     - S0 and SB0 exchanged at kowl_logic's outputs.
     - Fault logic_bit0_swapped: function_typical reads 1.50 LSB at
       typical on a patched copy (limit 0.5).
   * - DR-12
     - Without the ladder's wire loads the routes from the ladder to the
       other blocks would carry no load.
     - erodes phase_margin, settling
     - 30 fF on each of VG, LIFT, IOUTL and DUMPL in kowl.sp (about 100 um
       of Metal2 each), and the same lines in the stability bench.
     - tests/test_stability_wiring.py holds the two alike; phase_margin
       and settling rows with the ladder extracted.
   * - DR-13
     - Small GDS cases for the rule script would be committed GDS.
     - against the specification
     - tests/cases/rule_cases.py draws the cases into a temporary folder
       at test time.
     - tests/test_rules.py: a tie at 19 and 21 um, and a wide line at its
       spacing and 10 nm under it on Metal1, Metal2 to 5 and TopMetal2.

Review of the signed-off DAC and of the plan's third round
=========================================================

The signed-off 6-bit DAC was run from a fresh clone as a new user would
(RS-1 to RS-5), and the plan of the shared upgrades, the drawn blocks and
the 8-bit mode was read by hand calculation (DR-14 to DR-18). The shared
upgrades were built on the 6-bit DAC first, where every row already
stands. Cases that belong to the drawn blocks or to the 8-bit mode say so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RS-1
     - ``make main`` on a fresh clone stopped at once, because the benches
       simulate the drawn ladder and the main target built the netlists
       only.
     - blocks the main job
     - The main target builds the netlists, the layout and the compiled
       model before the linearity run.
     - The Makefile's main target. Run from a fresh clone before and after
       the upgrades for the main job's time in the README.
   * - RS-2
     - ``.ci/run`` stopped at its first pip install on a system Python
       that refuses them.
     - blocks CI
     - ``.ci/run`` installs python3-venv and puts a virtual environment
       under build/ first on PATH for the tests and the post lines.
     - The clean-clone CI runs with today's PATH and with /usr/bin first.
   * - RS-3
     - Every DC point of the linearity sweep fell back to gmin stepping,
       about 95 s a sweep.
     - blocks the 8-bit mode's CI time (DR-18)
     - See DR-18.
     - Own row sweep_fallbacks.
   * - RS-4
     - The benches' measurements lived in model/.
     - minor
     - They moved to measure/, with the post lines, the Makefile and the
       tests following. model/ keeps the Verilog-A model, its bench, fit
       and records.
     - tests/ import from measure/; every post line of
       signoff/kowl.toml names measure/.
   * - RS-5
     - Every code step glitched by 6 to 23 LSB, with a wrong-way move of
       up to 15 LSB, long enough for a detector to trip.
     - blocks the detector's use
     - Each steering line has a NOR gate of its own with slow, limited
       edges, so a pair passes through S = SB = 0 with both gates held at
       VG (make before break). The VG driver of DR-15 and its reservoir cut
       the VG dip from 92 to 134 mV to 4 to 10 mV. The two large steps are
       met. The one-LSB carries stay above the row, because a pair with
       both devices on moves the ladder's division, and stay pending with
       the attempts in the design notes.
     - Own rows glitch_31_32, glitch_32_31, glitch_63_32 and glitch_63_0
       (carries bench, at most 2 LSB beyond the step's span at every
       corner).
   * - DR-14
     - A two-unit stack with its drain fixed at 0.45 V fails the locked
       replica row by 1.5 to 2.7 % at ff and 125 C, and a
       capacitance-only extraction leaves every DC row at the schematic's
       value.
     - blocks a drawn-block row
     - The replica's drain is held through a copy of MND on VCN, as the
       ladder's DUMPL is. Each drawn block gets one row of its own that
       the extraction can move.
     - Later work: the drawn bias block and its configuration (pending
       kowl_bias).
   * - DR-15
     - With VG held by the replica's gm alone, kowl8's 150 to 220 pF bus
       would take 5 to 7.6 us to settle.
     - blocks kowl8 settling
     - The bias block drives VG with a current-mirror OTA that senses the
       replica's current error across a 56 kohm resistor from the IREF pin
       to VG and sources or sinks up to 24 uA. The bus is the loop's
       dominant pole, and a 58 pF MOS reservoir on VG sets the margin with
       the bus as drawn. With 184 pF added the loop crosses at 171 kHz or
       more, a time constant below 1 us. A follower was not used, because
       its input would need about 1.2 V at slow.
     - Own rows vg_phase_margin and vg_phase_margin_220p (at least 55 deg
       at every corner, today's bus and 184 pF more), and the enable and
       ramp rows for its start-up.
   * - DR-16
     - A two-unit unary cell does not equal a section of the M-2M ladder.
     - blocks kowl8 dnl
     - Each unary cell is a full copy of the section, all pairs switched
       together, with the unit sized for the difference of two sections.
     - Later work: the 8-bit mode (pending kowl8).
   * - DR-17
     - kowl's compliance, 0.092 LSB at the row's corner and up to 0.52
       LSB at fast, is 0.37 to 2.1 LSB in 8-bit terms.
     - blocks a kowl8 compliance row
     - Moutc is a regulated cascode. A folded-cascode booster with NMOS
       inputs holds Mout's drain at Min's and adds about 40 dB of loop
       gain to the output resistance, compensated at code 0 and code 63.
       Its own row booster_phase_margin comes with it.
     - Own row compliance_range (at most 0.25 LSB at every corner); the
       compliance bench prints the figure in 8-bit LSB too.
   * - DR-18
     - At 1.5 s a DC point, kowl8's mismatch run alone would take 24 min
       of CI.
     - blocks the CI time
     - A DC sweep could not be made to converge from one code to the next.
       The logic's flip of a steering pair, VG's hold and the output loop
       each stop Newton there, and the kit's PSP models carry no voltage
       limiting (search in the design notes). The linearity bench and the
       model bench's whole-DAC deck therefore hold each code for 3 us in a
       transient staircase and read the end of each hold, which agrees
       with a converged DC sweep within 2e-6 LSB at typical. A run takes about 79 s of CPU, 1.2 s a code, still over the
       budget; the 8-bit mode times its own first cut (later work).
     - Own row sweep_fallbacks (0 at every corner), and the main job's
       time before and after in the README. kowl8's first cut is timed
       with the 8-bit mode (later work).

Review of the shared upgrades and the plan's fourth round
=========================================================

The design with the VG driver, the boosted output and the code staircase
was run from a fresh clone and its waveforms read (RU-1 to RU-6), and the
plan of the output filter was read by hand calculation (DR-19 to DR-23).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RU-1
     - The one-LSB carries put spikes of 4 to 10 LSB, 20 to 100 ns wide,
       on IOUT, because Mout's gate was MI.
     - blocks the detector's use
     - An update hold. A one-shot started by any edge of D[5:0] opens a
       switch between MI and the filter for about 1.5 us, so Mout's gate
       sits on its capacitance while the steering pairs spike on MI, and
       closes it over about 0.3 us. The booster's reference is held with
       it.
     - Own rows glitch_31_32, glitch_32_31, glitch_63_32, glitch_32_63,
       glitch_0_63 and glitch_63_0 (carries bench, 2 LSB, every corner),
       and the planted fault hold_capacitor_typo.
   * - RU-2
     - A 240 mV, 10 ns supply edge moved IOUT by up to 6 LSB, mostly
       through the 40 fF from XO to VSS.
     - blocks the detector's use
     - Xcxo is gone, and Mout's gate is fed through a filter whose every
       capacitance goes to VDD (DR-20).
     - Own rows droop_63_down, droop_63_up, droop_32_down and droop_32_up
       (droop bench in CI, 2 LSB, every corner).
   * - RU-3
     - The model's mismatch and sine records and the enable bench under
       mismatch described the earlier design.
     - minor
     - Rerun on the circuits with the hold and filter.
     - The records in doc/notes.rst, made from the CI run's cards.
   * - RU-4
     - Enable and ramp settling had 0.9 to 1.6 us of margin at slow, and
       a filter adds its time constant to every settling row.
     - erodes the enable and ramp rows
     - The filter is short (0.11 to 0.19 us), and EN and the ramp start
       without a hold. The first cut still overshot by 12.7 % at slow,
       because the booster slewed GB from VDD too slowly; its branches
       now carry 3 uA.
     - Own rows enable_peak, enable_settle, ramp_peak and ramp_settle,
       and filter_time_constant (0.1 to 0.2 us at every corner).
   * - RU-5
     - A 40 fF change decided whether the carries bench found its
       operating point at slow.
     - blocks every bench
     - Gmin stepping pulled the steering gates low, where their
       transmission gates barely conduct, and the loop through LIFT and
       the VG driver then snapped. The switch PMOS wells sit on VG, and
       the hold's timing node rests at VSS, where gmin stepping pulls it.
     - Own rows first_point_fallbacks (every corner and at-point) and
       first_point_fallbacks_mismatch (30 samples), and the scratch scans
       in doc/notes.rst.
   * - RU-6
     - The staircase cost 1.2 s of CPU a code against 0.35 s.
     - blocks kowl8's CI time
     - Not met. The hold and filter raised it to about 2.2 to 2.6 s a
       code, and a larger step limit stopped runs at a buffer node. The
       8-bit mode must plan its CI with this figure.
     - The CPU a code in doc/notes.rst and CI's time in the README.
   * - DR-19
     - A filter long enough for the carry spike fails start-up at slow.
     - blocks the enable and ramp rows
     - The carry spike is held out by the update hold, and the filter is
       kept short for the supply edge.
     - As RU-1 and RU-4.
   * - DR-20
     - The filtered node's capacitance to VSS brings the droop back.
     - blocks the droop rows
     - Mout's gate, a 1 pF MIM with its bottom plate on VDD, the rppd
       body and the route load are on VDD. The switch sits on MI's side
       of the resistor, because its PMOS channel coupled the node to
       TRACKB at VSS and doubled the droop (design notes, failure 32).
     - The droop rows. The drawn mirror must show them again.
   * - DR-21
     - kowl8's LSB is a quarter of kowl's in amperes.
     - blocks kowl8's dynamic rows
     - The hold serves both modes, and the filter's time constant is set
       with kowl8's settling in view.
     - Later work: the 8-bit mode (pending kowl8).
   * - DR-22
     - Behind a filter or a hold the staircase stops reading DC.
     - blocks linearity and model agreement
     - Each code is held 3.2 us and read 50 ns before the next edge. On
       the first hold this read each code within 3.7e-4 LSB of its own
       operating point at the three corners. On the final circuits it
       misses by up to 8.9e-3 LSB (fast, code 60), and the DNL rows read
       within 0.005 LSB of the DC deck's. A scratch run with 4.8 us holds
       met it (5e-5 LSB at fast), at a third more CPU. Open.
     - ``make staircase-check`` (benches/blocks/linearity_dc.sp,
       design/staircase_check.py), not part of CI.
   * - DR-23
     - A MOS resistor or rhigh can't hold the filter's time constant.
     - blocks the filter
     - 60 kohm of rppd.
     - Own row filter_time_constant.
   * - Power-up
     - Datasheet's ramp figures hold only with IREF flowing 20 us before
       VDD; with IREF at or after the ramp, fast peaks several percent,
       slow settling fails 5 us.
     - minor
     - Datasheet and README state it.
     - Enable bench, IREF early only.
