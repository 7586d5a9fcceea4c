Design review table
===================

The architecture of ``lull_out3`` was reviewed before any design work, and the plan was changed to fix every finding. This table keeps each finding with the test or run that must show the fix holds. A status stays pending until that test or run exists in the project and passes.

Rows R1 to R9 are the findings of *Design review of the architecture*, each described in full in the section of that document with the same ID. Rows S1 and S2 are cases 1 and 2 of *Cases from a second review of the plan* (issue 7), which were found by reading the plan and the specification without simulation. Rows R10 to R12 are the findings of the second round of the same review, on the plan after the first block. Rows R13 to R17 and R22 are findings of its third round, a reading of ``lull::sc`` and ``lull::compare`` beside a hand calculation and of the plan after the first package commands. R18 to R21 and R23 to R27 belong to commands that are not written yet and get their rows with them. Rows R28 to R33 are findings of its fifth round, which recomputed the sizer's figures by hand, measured the tracking and no-load figures a second time and drew one-line mutations of the package.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - At ss, 3.0 V and −40 °C, with a 10 µs VDD ramp and 0.35 mA drawn from MID, the load holds MID near 0.70 V, so the MID-to-VSS driver domain never gets a supply and the converter does not start.
     - high
     - The plan's fix was an undervoltage detector that drives SA2 and SB2 from the full 0 to VDD domain and holds the leg at the mid level until MID exceeds about 1.2 V. It was built, and then removed, because the plan keeps it only if the extracted netlist hangs without it, and none of the thirteen start-up cases in the Start-up section of the converter document hung. The converter starts through SA1 and SB1, whose domain works while MID is low. The row ``mid_after_startup`` binds, and ``ss_3v0_m40c`` is a CI corner.
     - startup testbench at every CI corner (rows ``mid_after_startup`` and ``startup``), row ``mid_after_startup_sink`` at ``ss_3v0_m40c``, and the start-up cases of ``make startup-cases`` (held clock, slow ramp, leg load, supply dip), run outside CI
     - covered by CI at the four corners: rows mid_after_startup and startup pass after extraction at all four corners, 2.26 % to 4.12 % and 9.61 us to 9.70 us, and mid_after_startup_sink at 3.51 %
   * - R2
     - Halving one flying-capacitor array adds only 12.7 mV at ss and 3.0 V, so the planted fault is caught only when the design has almost no margin on ``mid_level``.
     - high
     - CF and its margin are chosen from the corners and mismatch alone, with at least 20 % margin on ``mid_level``. The fault halves the unit capacitor of the array script, so both arrays halve. If it still passes, it stays a listed miss and the design is not shrunk.
     - ``[[fault]]`` with ``fails = "spec:mid_level"``
     - covered in part: lull::sc sizes CF and CH from both ss corners with 20 % margin at the float of the float_time row (CF 54 and CH 72 units, 3.41 % predicted at ss, 125 C), while the drawn sizes give 4.21 % there and the extracted layout 4.12 % (both listed in signoff/pending), and mismatch is not in its model; the fault is entered twice, spec:mid_level_corners catches it (5.69 % at ss, 125 C), spec:mid_level at tt misses it by 0.67 % (4.33 %) and is listed in signoff/pending
   * - R3
     - The plan's ripple formula gives 63.3 mV for any switch resistance, while the ladder gives 57.8 mV at 10 Ω and 42.0 mV at 100 Ω, so ``lull::compare`` fails the clean design and can pass the factor-5 fault.
     - high
     - Ripple and droop come from one charge-flow model of the ladder that takes the extracted switch resistance, the corner's capacitance and the float time. The DC-link term remains its sawtooth part.
     - unit tests of the model against ideal-switch ladder runs at 10 Ω and 60 Ω, and ``lull::compare`` on the clean copy and under the factor-5 fault
     - covered: the model agrees with ladder.sp in ngspice within 0.02 % at 10 Ohm, at 60 Ohm and with unequal switches (tests sc-2.10ohm, sc-2.60ohm, sc-2.unequal); make compare in CI holds the ripple with the load drawn within 9 % at every corner on the clean copy, the ripple with the load sunk at tt and ff lies 20.3 % and 21.2 % above and is listed (the predictions take the row's 3.5 ns float), and the fault ripple_factor_5 is caught (-27.7 % to -36.2 %)
   * - R4
     - At ss and −40 °C the body effect raises the threshold of an NMOS with its source at MID from 0.96 V to 1.25 V. Its slow gate edges lengthen the float on CH until ``mid_level`` fails at about 3.8 ns.
     - medium
     - NMOS with source at MID are placed in isolated p-wells (deep n-well) tied to MID. Switches are sized at ss −40 °C and ss 125 °C and the wider result is kept. The float time must stay below 3.5 ns at ss and −40 °C.
     - kit-data test that recomputes one entry in ngspice, and the ``mid_level`` row at ``ss_3v0_m40c``
     - covered in part: isolated p-well drawn and extracted with its body on MID, row float_time at every corner with a switch counted as on only below ten times its fully-on resistance (at most 1.60 ns after extraction); the kit data hold SB1 on the substrate beside SB1 in its well (2.09 times the resistance at ss, -40 C), and test kit-1.1 recomputes the tt entry in ngspice
   * - R5
     - While the leg is in its dead time the load pulls OUT toward MID, so pulses lose area depending on the pattern and the SNDR falls to 60.7 dB at 3 ns of dead time.
     - high
     - Both edges of S1 and S4 are delayed by the same dead time, so only the clamps S5 and S6 absorb the gap. 5 kΩ times the capacitance on OUT stays below 1 ns, and the net pulse-width error below 1.5 ns at every corner.
     - ``sndr`` row at every corner, and a leg timing testbench at the longest dead time
     - pending: lull_leg3 does not exist yet
   * - R6
     - ngspice runs the converter at 0.6 to 1.0 s per µs, so a coherent record of the whole cell takes hours per corner against 60 minutes for all of CI.
     - high
     - The short form drives the extracted cell with an order-3 de Bruijn sequence of the three levels and measures the output area of each bit in the context of its two predecessors. A post script applies the areas to the long bitstream and computes the SNDR. The full transient runs once per release outside CI and must agree within 1 dB.
     - ``sndr`` row (short form) and the recorded full-transient comparison
     - pending: the sndr bench does not exist yet
   * - R7
     - The ideal SQNR of the bitstream is 71 dB near 1 kHz but 55.0 dB near 5.9 kHz, and it moves with the record length, so the ``sndr`` row can be lost before any circuit is simulated.
     - high
     - The record is fixed at 65 536 bits with 23 cycles (990.5 Hz, 71.1 dB ideal). ``lull::ntf`` prints the ideal SQNR of the file it writes and stops below 66 dB.
     - unit test of the bitstream generator that recomputes the ideal SQNR of the written file
     - covered by unit tests: ``lull::ntf`` writes the pinned record at 71.11 dB and the 8192-bit record (3 cycles) at 71.46 dB, a direct DFT of the written short record agrees within 0.001 dB (ntf-3.2), and tones at 58.75 dB and 64.94 dB stop the command with nothing written (ntf-3.3, ntf-3.4)
   * - R8
     - A 23 µm MIM unit needs a pitch of about 27 µm, so the arrays take 1.6 to 1.8 times their plate area and the cell lands at 231 000 to 245 500 µm² against 250 000 µm².
     - medium
     - ``lull::sc`` budgets every array from the unit pitch and ring count and prints the area it predicts. CH may be placed as the inner ring of the flying-capacitor array.
     - ``area`` row, and the area prediction in ``lull::compare``
     - covered in part: lull::sc plans the array with the layout generator's pitch and dummy ring, but the band of the switch row is copied from the first layout, so the area is printed as an estimate and left out of lull::compare (R16); lull_out3 does not exist yet, so the area row is pending
   * - R9
     - A single prediction at ss is 46 % above the worst deviation measured at ff, so ``lull::compare`` fails a correct design and the factor-5 fault has no passing baseline.
     - high
     - Device data are kept for every CI corner, ``lull::sc`` predicts every figure per corner, and ``lull::compare`` pairs each prediction with the measurement at the same corner. Sizing still works at the worst corner.
     - ``lull::compare`` on the clean copy at every corner and under the factor-5 fault
     - covered: tcl/lull/kit/sky130.tcl holds all four CI corners, lull::sc predicts every figure per corner, and make compare in CI pairs them after extraction; every error lies within 20 % but five figures with the load sunk at tt and ff (20.3 % to 31.6 %), which are listed, and the no-load current has no bench yet and is listed
   * - S1
     - At ss, 3.0 V and −40 °C, before CLK starts and with UP high, the load charges MID toward VDD. The detector sees MID above 1.2 V and releases, but the VDD-to-MID domain is left with about 0.7 V, so SA1 and SB1 are not driven and MID hangs near 2.3 V.
     - high
     - The first fix (a detector that also watched VDD − MID, held the leg and pulled MID down) was removed with the start-up path (row R1). The upper driver domain keeps its full-swing pull-up, because every output stage takes the full-swing phase signal at its input, and the first clock edge moves MID from above VDD back to VDD/2. While the clock is stopped, a sunk current holds MID at VDD + 0.79 V on the p-well junction, so the leg must hold its mid level until the clock runs.
     - start-up run with 0.35 mA sunk into MID, row ``mid_after_startup_sink`` of ``signoff/lull.toml``, and the cases with the clock held and the load sunk or 5 kOhm from VDD to MID in ``make startup-cases``
     - covered: row mid_after_startup_sink passes after extraction (3.51 % at ss, 3.0 V, -40 C), and the start-up cases with the clock held are recorded in the converter document
   * - S2
     - A MID that stays still while VDD carries the 200 mV, 1 MHz square ripple is 50 mV wrong in each half of the ripple. Averaged over the 1 µs ripple period the error cancels and the ``tracking`` row passes, although it must fail the 30 mV limit.
     - high
     - The average is taken over one CLK period (88.6 ns) as a window sliding through whole ripple cycles, and the largest change is reported.
     - ``benches/tracking.sp`` with the rows ``tracking`` and ``tracking_corners``, and the unit test ``tracking-2.still``, in which a MID held still must read 50 mV
     - covered: tracking-2.still reads 50.0 mV, and the extracted converter reads 1.36 mV to 4.90 mV at the CI corners (``make signoff`` on commit 0a4388c)
   * - R10
     - The halved flying-capacitor patch halved the unit of the whole array script, so CH halved too and the planted case doubled the float dip. It then tested another fault than the one the specification names.
     - medium
     - The patch halves only the units of the two flying-capacitor arrays, in the layout only, and leaves CH and the dummies whole. A miss stays a listed miss, and the design is not shrunk.
     - the two ``[[fault]]`` entries of the converter (``spec:mid_level`` and ``spec:mid_level_corners``), rerun with the new patch
     - covered: the patch halves only the A and B units; spec:mid_level_corners catches it at 5.69 % (ss, 125 C) and 5.20 % (ss, -40 C), spec:mid_level misses it at 4.33 % in the tt samples and is listed in signoff/pending
   * - R11
     - At ss, 125 °C a sharing switch needs about 1 ns with its edges and guards, and the float under the resistance-bound definition was expected near 2.5 ns, so the total would reach 3.5 to 4 ns against a 3.5 ns budget.
     - medium
     - The float is budgeted at both ss corners as off-edge tail, guard, sharing pulse, guard and on-edge tail, the all-off window becomes a figure of its own, the share may stay partial at ss, and CH can buy time. The budget stays 3.5 ns.
     - row ``float_time`` at every corner with the resistance-bound definition, and the all-off window figure of the converter's second generation
     - covered in part: float_time now counts a switch as on only below ten times its fully-on resistance (at most 1.60 ns after extraction, so about 1.9 ns of the budget is left for the sharing pulse); the sharing switch and the all-off window figure do not exist yet
   * - R12
     - The efficiency target of the second generation left out the 17 mV droop of MID at ff and the sharing switch's own driver, so the planned steps land just below 60 %.
     - medium
     - The target is at most 100 µA of overhead at ff, 3.6 V and −40 °C (62 %), the sharing driver counts against its saving, and the layout step is judged by what it saves after sharing.
     - row ``efficiency`` at every corner after extraction
     - pending: the second generation does not exist yet; the present layout reaches 54.5 % at ff, 3.6 V, -40 C to 59.7 % at ss, 3.0 V, -40 C
   * - R13
     - ``lull::sc`` sized with a 1.5 ns float, the float measured on the extracted layout at ss, 125 °C, while the ``float_time`` row allows 3.5 ns. At 3.5 ns the drawn sizes predict 4.21 % against the 4.00 % of the sizing margin, so the test that the sizer reproduces the converter held only because of the copied number.
     - high
     - The sizer reads the float from the limit of the ``float_time`` row, sizes CH apart from CF and prints the trade of float against CH and area.
     - tests sc-8.1 to sc-8.8 and the failing configurations of sc-8.*, test sc-3.1 kept as a listed miss, row ``project:margin:mid_level`` of ``signoff/pending``
     - covered by unit tests: the sizer takes 3.5 ns from the row, asks for CF 54 and CH 72 units (255 516 um2 by its estimate) and finds 4.21 % for the drawn sizes; sc-3.1 is a listed miss and the margin row is listed
   * - R14
     - The hold-up requirement was taken at the nominal supply (86.1 pF at ``-vdd 3.6``) while the 3.0 V corners need 103.3 pF, and no test read it from the command, so a swapped P or V passed.
     - medium
     - The requirement 10P/((VDD/2)²·fs) is taken at the lowest supply of the corners and printed per corner. Given sizes (``-cf``, ``-ch``, ``-wsa1`` to ``-wsb2``) put the sizer in a check mode in which the hold-up check can fail.
     - tests sc-1.4 to sc-1.7
     - covered by unit tests: the command prints 103.3 pF at 3.0 V, 93.9 pF at 3.3 V and 86.1 pF at 3.6 V, and with CF 18 and CH 36 units it passes 0.1 % below the load whose requirement equals the capacitance and fails 0.1 % above it
   * - R15
     - Switch widths were rounded to the nearest finger, so ``-iload 10u -rswitch 810`` drew one finger of 1208 Ω while the printout said 810 Ω.
     - medium
     - Widths round up to whole fingers, and the printout gives the worst resistance of the drawn widths at the sizing corners.
     - tests sc-9.* (a need just past a whole finger, on both sides of half a finger, below one finger), sc-9.worst and sc-9.drawn
     - covered by unit tests: no printed resistance exceeds ``-rswitch``; the drawn 20 and 6 fingers give 60.4 Ω and 61.1 Ω, which ``-rswitch 61.2`` reproduces
   * - R16
     - The predicted area added a band of 19.0 × 53.15 µm copied from the first layout to the array plan, so its −0.2 % agreement with the drawn cell was no prediction.
     - medium
     - Area leaves ``lull::compare`` until the band comes from the layout generator's plan. The sizer still prints the estimate, which its search needs.
     - test sc-3.3, named a regression check, and row ``project:sc:area`` of ``signoff/pending``
     - pending: the band is still copied, and the row is listed
   * - R17
     - ``lull::compare -at "iload 350uA"`` printed "no misses, nothing missing" and passed, and so did a predictions file holding only the area.
     - high
     - The command fails when no prediction is selected, when an ``-at`` name or value matches no prediction, and when a figure is missing at a corner or load that a row of the sign-off configuration measures. A ``project:compare:`` row names its figure and corners and excuses nothing else.
     - tests compare-8.*, compare-1.5, compare-1.7, compare-1.8, compare-3.5 and compare-3.6
     - covered by unit tests, and by make compare in CI on the sign-off's own configuration
   * - R22
     - Tightening the ``float_time`` row to the sizer's 1.5 ns would fail the layout at once (1.51 ns and 1.60 ns at ss, 125 °C) and leave no time for the sharing pulse.
     - high
     - The row stays at 3.5 ns and the sizer reads it, so the drawn converter shows as short of its sizing margin. The second generation tightens the row once to its own float budget after rerunning the sizer there, never below a measured float.
     - test sc-8.2 (a row of 2.6 ns is taken from the configuration), the trade printed by every sizing run, and the converter's second generation
     - covered in part: the sizer follows the row and prints CF 54 and CH 36 units at 2.6 ns (3.85 %); the second generation does not exist yet
   * - R28
     - At ``-ripple 0.10`` the capacitor search returned CF 36 and CH 36 units, while CF 18 and CH 72 hold the target in the same 165 134 µm², because the search stopped once one more CH step cost at least the best area.
     - medium
     - The search stops only when the next CH step costs more than the best array, so the tie with less CF is tried and wins.
     - test sc-10.tie
     - covered by unit tests: CF 18 and CH 72 units (7.35 %) win at ``-ripple 0.10``
   * - R29
     - With the sunk-load run at ff removed from the measured folder, or the sunk-load predictions removed from the sizer's output, ``lull::compare`` passed and printed "listed as project:compare:...".
     - medium
     - A pending row excuses only a figure that was both predicted and measured. A missing prediction or measurement fails whatever ``signoff/pending`` says, and a row that then excuses nothing is stale.
     - tests compare-2.sunk-unmeasured, compare-2.sunk-unpredicted, compare-2.unpredicted-stale, compare-2.listed, compare-2.no-prediction-listed and compare-8.7
     - covered by unit tests, and by make compare in CI on the sign-off's own configuration
   * - R30
     - ``-vdd`` was required and changed nothing, so ``-vdd 3.0`` printed the sizing of the 3.3 V corners.
     - low
     - The supplies come from the specification's corners, so ``-vdd`` must be the typical corner's supply, and any other value stops the command with the supply of each corner.
     - tests sc-10.vdd-low, sc-10.vdd-high, sc-10.vdd-no-typical, sc-4.vdd_low, sc-4.vdd_high and sc-4.limits
     - covered by unit tests: 3.0 V, 3.6 V, 3.29 V and 3.31 V are refused, 3.3 V and 3300m are taken
   * - R31
     - A folder named ``sc.json`` in the output folder took the new file inside it, and the command passed.
     - low
     - The shared writer refuses a target that is a folder before it writes, and a failed write or rename raises an error and leaves no partial file.
     - tests lull-1.folder, lull-3.sc-folder, lull-2.full-short, lull-2.full-long and lull-2.full-kept
     - covered by unit tests, the failed write by a partial file linked to /dev/full
   * - R32
     - ngspice takes two threads by default, so the sign-off's runs on two cores put four threads on two cores.
     - medium
     - ``[spice] init = ["set num_threads=1"]`` in ``signoff/lull.toml``, which every other sign-off configuration of the project includes.
     - the whole CI timed under ``taskset -c 0,1`` before and after the change
     - covered: every ngspice run of the sign-off shows one thread (``ps -eLf`` during the run). ``.ci/run`` on a clean clone under ``taskset -c 0,1`` took 25 min 05 s before (commit ca41139, spec group 1132 s, faults 291 s) and 25 min 03 s after (commit a506a52, spec group 1127 s, faults 286 s), so two threads a run gained nothing on two cores that ``-j 2`` already fills
   * - R33
     - In check mode, ``-iload 0.54m -cf 18 -ch 36`` with 21 and 7 finger switches predicted 12.45 % and 130 mV at ss, 125 °C, printed "hold-up ... met" and passed.
     - medium
     - Every predicted deviation and ripple, at every corner with the load drawn and sunk, is held against the mid_level and ripple rows. A miss is printed, ``sc.json`` is written, and the command then fails. A design inside the limits but short of the sizing margin passes with its note.
     - tests sc-10.misses-*, sc-10.check-* (just inside and just past each limit), sc-10.limits-*, sc-10.digits and sc-11.*
     - covered by unit tests

Case S1 on the schematic
------------------------

The case was run once on the schematic at ss, 3.0 V, -40 C and low MIM
capacitance, before the start-up path was removed. VDD ramps to 3.0 V in
10 us, CLK stays low until 30 us, and the leg is modelled as 5 kOhm from VDD
into MID while RDY is high (UP high, as in the case). With the detector of
the plan, which watched MID alone, MID reached 3.00 V before CLK started, so
the first half of the case holds. After CLK started MID returned to 1.52 V by
69 us, because the isolated p-well of SB1 is tied to MID and its diode
discharges MID into the flying capacitors until the upper domain has a
supply. The run's deck was not committed. The same case without any start-up
path, 5 kOhm from VDD to MID with CLK held until 30 us, is the bench
``startup_leg_high`` of ``make startup-cases`` on the extracted layout, and
its figures are in the Start-up section of the converter document.

The figures in the status column come from the sign-off run on the present
layout of ``lull_midrail`` that is recorded in the Figures section of the
converter document.
