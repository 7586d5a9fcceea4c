Converter sizing (lull::sc) and predictions against measurements (lull::compare)
================================================================================

``lull::sc`` sizes the two-phase interleaved 2:1 converter from device data of the kit and the limits of the sign-off configuration, predicts its droop, ripple, worst MID deviation, efficiency and no-load current at every corner of the specification, estimates its area, and writes the predictions to ``build/lull/sc.json``. The sizer ends with an error when a prediction lies past the mid_level or ripple limit of the specification. ``lull::compare`` sets each prediction beside the figure that a testbench measured on the extracted layout at the same corner, and fails when one of them is more than 20 % off and not listed in ``signoff/pending``, or when a figure has no prediction or no measurement.

Using the commands
------------------

Load the package as for every command (``lappend auto_path /path/to/lull-sizer/tcl`` and ``package require lull``), then::

   lull::sc -topology 2to1 -vdd 3.3 -iload 350u -fsw 11.2896meg -ripple 0.05 -cap cap_mim_m3_1
   lull::compare

From the shell, ``tclsh tcl/run.tcl sc ...`` and ``tclsh tcl/run.tcl compare`` do the same and exit non-zero when the command fails. ``make sc`` runs the sizer with the options above. ``make compare`` runs it in check mode with the sizes of the drawn converter and the wiring of the layout that the last sign-off run extracted (``-extracted build/signoff/lull/netlists/lull_midrail.spice``), and then compares. CI runs ``make compare`` after ``signoff run``.

For the command above the sizer prints (``make sc`` on commit 8f248b5)::

   lull::sc  2:1 interleaved ladder, kit sky130, VDD 3.3 V, load 350u A, fsw 11.2896 MHz, MID window 5 %
     float 3.5 ns at each edge, the limit of the float_time row in /path/to/lull-sizer/signoff/lull.toml
     sized at ss_3v0_125c and ss_3v0_m40c for 60 Ohm switches and MID within 4.00 % of VDD/2 (20 % margin)
     switch  W um    L um  fingers   worst Ohm
     SA1     441     0.5   21 x 21    57.5 at ss_3v0_m40c
     SA2     441     0.5   21 x 21    57.5 at ss_3v0_m40c
     SB1     147     0.5   7 x 21     52.4 at ss_3v0_125c
     SB2     147     0.5   7 x 21     52.4 at ss_3v0_125c
     SB1 on the substrate instead of its isolated p-well would need 231 um
     CF  54 units of 25 um (cap_mim_m3_1 under cap_mim_m3_2) each, 120.7 pF at ss_3v0_125c
     CH  72 units, 36 from VDD to MID and 36 from MID to VSS, 160.9 pF at ss_3v0_125c
     deviation at the sizing corners 3.41 % at ss_3v0_125c, within 4.00 %
     array  D A A A H H B B B L L L L B B B H H A A A D, 9 rows, 667.4 x 319.1 um
     area  686.4 x 372.2 um = 255516 um2, the array plan with the row band of the first layout
     hold-up  C >= 2P/((Vmax^2 - Vmin^2) fs) with V = VDD/2 is 103.3 pF at 3.0 V, smallest C from MID 402.3 pF, met
     float ns  CF units  CH units  deviation %  area um2
            1        36        72         3.99    210325
          1.5        54        36         3.53    210325
            2        54        36         3.67    210325
          2.6        54        36         3.85    210325
            3        54        36         3.96    210325
          3.5        54        72         3.41    255516
     corner        C pF  hold-up pF    RSSL    RFSL  RFSL float  droop mV  ripple mV  deviation %  efficiency %  no load uA
     tt_3v3_27c     455.4        93.9    81.0    35.1        38.1    -24.87      27.59         2.57          70.0        71.2
     ss_3v0_125c    402.3       103.3    91.7    54.3        59.0    -32.59      28.32         3.41          71.5        64.6
     ss_3v0_m40c    402.3       103.3    91.7    45.5        49.4    -29.95      30.18         3.29          72.5        61.6
     ff_3v6_m40c    511.6        86.1    72.1    23.0        25.0    -19.64      26.40         2.00          68.2        78.7
     specification  mid_level at most 5 % and ripple at most 100 mV, met at every corner with the load drawn and sunk

and returns the same figures as a dict. The droop, ripple and deviation are those with the load drawn. The predictions with the load sunk are in ``sc.json``.

Options
-------

===============  ==================  =========================================================================================================================
Option           Default             Meaning
===============  ==================  =========================================================================================================================
-topology        required            ``2to1``, the only ladder the sizer knows
-vdd             required            supply of the typical corner, 3.3 V (see below)
-iload           required            load current drawn from MID
-fsw             required            converter clock
-ripple          required            MID window as a fraction of VDD/2 (0.05 for the mid_level row)
-cap             required            MIM device of the unit, ``cap_mim_m3_1`` or ``cap_mim_m3_2``
-stack           1                   place ``cap_mim_m3_2`` over ``cap_mim_m3_1`` in every unit
-kit             sky130              device data ``tcl/lull/kit/KIT.tcl``
-margin          0.2                 margin on the MID window at the sizing corners, at least 0.2
-rswitch         60                  switch resistance at the worse sizing corner (Ohm)
-tfloat          row                 time per edge in which every switch next to MID is off, ``row`` for the limit of the ``float_time`` row
-config          signoff/lull.toml   sign-off configuration that holds the ``float_time``, ``mid_level`` and ``ripple`` rows, in the repository of the package
-trade           1n 1.5n 2n 2.6n 3n  float times of the trade table, to which the sizing float is added
-cf              sized               units of each flying capacitor, a multiple of twice ``-rows``
-ch              sized               units of CH, half from VDD to MID and half from MID to VSS, a multiple of four times ``-rows``
-wsa1 ... -wsb2  sized               width of SA1, SA2, SB1 or SB2 (um), whole fingers
-unit            25                  side of the MIM unit (um)
-rows            9                   active rows of the array
-finger          21                  finger width of the switches (um)
-bus             3.0                 width of the array's buses (um)
-taper           8                   switch width over the width of its output stage
-fanout          4                   fan-out of each stage ahead of the output stages
-samples         100                 points per interval at which MID is evaluated
-extracted       none                extracted netlist of ``lull_midrail`` whose wiring enters the predictions
-dir             build/lull          folder of ``sc.json``
===============  ==================  =========================================================================================================================

A missing option, a value out of its range, an unknown kit (``-kit nokit``), a configuration without a readable ``float_time``, ``mid_level`` or ``ripple`` row, an output file that is a folder or an unreadable extracted netlist stops the command with an error that names the option or file, and nothing is written.

The supplies, temperatures and processes come from the corners of the specification, through the kit data, and the sizer works at all of them whatever ``-vdd`` says. ``-vdd`` must therefore be the supply of the typical corner, 3.3 V. Any other value stops the command with the supply of each corner, because a user who asks for 3.0 V would otherwise get the 3.3 V corners without a word (test ``sc-10.vdd-low``).

The defaults that are not part of the request come from these places:

=============  ==============================================================================
Default        Origin
=============  ==============================================================================
-margin 0.2    the sizing rule of the architecture, 20 % margin on the mid_level row
-rswitch 60    the first converter, whose switches were sized for 60 Ohm at the slow corners
-tfloat row    the limit of the ``float_time`` row, 3.5 ns (design review R13, R22)
-trade         0.5 ns steps over the measured floats (0.66 ns to 1.60 ns) with 2.6 ns, the second generation's budget
-unit 25       the MIM unit of ``layout/lull_midrail.tcl``, below the kit's 30 um limit
-rows 9        the active rows of the array in ``layout/lull_midrail.tcl``
-finger 21     the switch fingers of ``cells/lull_midrail.spice`` and the layout
-bus 3.0       the bus width of the array in ``layout/lull_midrail.tcl``
-taper 8       the drawn converter, whose half has 1092 um of switches against 145 um of output stages (7.5)
-fanout 4      the usual fan-out of a tapered buffer chain, and the first step of the phase buffers of ``cells/lull_midrail.spice`` (3.5 um to 14 um of gate width)
-samples 100   enough points that the ripple moves by less than 0.01 % when they are doubled
=============  ==============================================================================

The option ``-hold``, a fixed share of CH in the capacitance from MID, is gone, because CH is now sized on its own.

Device data
-----------

``tcl/lull/kit/sky130.tcl`` holds the data of every corner of ``signoff/lull.limits.toml``. It is generated by ``tcl/lull/kit/generate.tcl`` (``make kit``), which runs ngspice on ``libs.tech/combined/sky130.lib.spice`` with the corner's FET section and temperature, and a second deck with the section that carries the corner's MIM capacitance (``hl`` for low, ``lh`` for high). Each switch is one 21 um finger at L = 0.5 um with the drain area of the layout, biased at its real terminal and body voltages:

=============  ======  ================  ====================  ===============
Role           Device  Source and body   Gate, off to on       Plate swing
=============  ======  ================  ====================  ===============
sa1            PMOS    VDD, VDD          VDD to VDD/2          VDD to VDD/2
sa2            PMOS    VDD/2, VDD/2      VDD/2 to 0            VDD/2 to 0
sb1            NMOS    VDD/2, VDD/2      VDD/2 to VDD          VDD/2 to VDD
sb1_substrate  NMOS    VDD/2, 0          VDD/2 to VDD          VDD/2 to VDD
sb2            NMOS    0, 0              0 to VDD/2            0 to VDD/2
=============  ======  ================  ====================  ===============

For each role the file gives Ron times W with 50 mV across the switch, the gate charge per um of width on one edge, and the plate charge per um over the plate swing with the gate off. The driver devices have the same charges for a full-supply swing, and each MIM layer has its capacitance per um2 and per um of edge. The metal3 capacitance to the substrate comes from a Magic extraction with the kit's rc file (12.37 aF/um2 and 40.99 aF/um). ``sb1_substrate`` records the body effect that the isolated p-well removes: at ss and -40 C it has 2.09 times the resistance of ``sb1``.

================  ===========  ===========  ==========  ===========  ============
Corner            PMOS Ron W   NMOS Ron W   NMOS on     NMOS gate    MIM per
                  (kOhm um)    (kOhm um)    substrate   charge       layer
                                                        (fC/um)      (fF/um2)
================  ===========  ===========  ==========  ===========  ============
tt 3.3 V 27 C     17.25        4.57         7.02        2.48         2.000
ss 3.0 V 125 C    24.80        7.70         13.23       2.21         1.780
ss 3.0 V -40 C    25.37        4.92         10.27       2.12         1.780
ff 3.6 V -40 C    11.57        2.91         3.99        2.77         2.230
================  ===========  ===========  ==========  ===========  ============

``tests/kit.test`` runs the generator again at ``tt_3v3_27c`` and checks that it gives the committed resistance and gate charge of ``sb1`` and the MIM capacitance within 0.1 %.

Sizing
------

The float that the sizing assumes is the limit of the ``float_time`` row of ``signoff/lull.toml``, 3.5 ns today. The row bounds the float that every extracted run may show, so a converter sized at that float holds the mid_level margin at whatever float the row lets through. ``-tfloat`` sets another float for a study, and the printout then says that it was given. The sizer never takes a float measured on a layout.

The switches are sized at the slow corners with the lowest supply and low capacitance, ``ss_3v0_125c`` and ``ss_3v0_m40c``. Each width is Ron W over ``-rswitch`` at the worse of the two, rounded up to whole fingers, and the printout gives the worst resistance that the drawn width has at the sizing corners, which never exceeds ``-rswitch``. The switches next to MID get only VDD/2 of drive, so all four see the same gate swing and differ only in their device and body.

The capacitors are sized next, in whole columns. Each flying capacitor and each half of CH fill whole columns on both sides of the array's centre, so a step is twice the row count (18 units). For every count of CH steps the fewest CF steps that keep the worst deviation of the charge-flow model at both sizing corners within (1 - margin) times the window, 4.00 % of VDD/2 with the defaults, are found by bisection, and the pair with the smallest array wins. On a tie the smaller CF wins, because CH does not switch and costs no efficiency. More CH never needs more CF, so each count starts from the CF of the one before, and the search ends once an array with one CF step and more CH costs more than the best. An array of the same cost is still tried, because it may hold the target with less CF. At ``-ripple 0.10`` CF 18 and CH 72 units (7.35 % against the 8.00 % target) win that way over CF 36 and CH 36, both 165 134 um2 (test ``sc-10.tie``). For the command above the search evaluates 6 to 9 pairs of sizes at each float of the trade, each at both sizing corners, and the whole command takes about 1.5 s.

At the row's 3.5 ns the float dip I tfloat / CH is 15.2 mV with the drawn CH (80.5 pF at the slow corners), so the sizer buys the float with CH: CF 54 and CH 72 units (36 + 36) give 3.41 % at ss, 3.0 V and 125 C, and CF 72 with CH 36 would take the same array. One step less of either misses the target. That array is 255 516 um2 by the estimate below, more than the whole cell may use once the leg is added. The trade table prints the sizes at each float. With these switches the drawn array, CF 54 and CH 36 units, holds the target from 1.5 ns to 3.0 ns (3.85 % at 2.6 ns, the second generation's budget), and at 3.5 ns it needs the second CH column. At 1.0 ns the same array area also holds with CF 36 and CH 72 units, which the tie rule prefers.

The drawn converter has CF 54 and CH 36 units and switches of 20 and 6 fingers (420 um and 126 um). It was sized with a 1.5 ns float and widths rounded to the nearest finger, so its switches have 60.4 Ohm (SA1 and SA2, ss, -40 C) and 61.1 Ohm (SB1 and SB2, ss, 125 C) against 60 Ohm, and ``-rswitch 61.2`` reproduces them. With the row's float the model puts the drawn sizes at 4.21 % at ss, 3.0 V and 125 C, above the 4.00 % of the sizing margin, which ``signoff/pending`` lists, while the extracted layout measures 4.12 % with its own float of 1.51 ns. The test that the sizer reproduces the drawn converter (``sc-3.1``) is therefore kept as a listed miss. With the drawn switches and 2.6 ns the drawn sizes give 3.95 %.

The sizes and the predicted margin on the mid_level row (5 % of VDD/2) at the second generation's budget and at the row's limit, at ss, 3.0 V and 125 C:

=====================  ========  ========  ========  =========  ==========  ============
Float                  Switches  CF units  CH units  Deviation  Margin      Area (um2)
=====================  ========  ========  ========  =========  ==========  ============
2.6 ns, sized          21 / 7    54        36        3.85 %     23.0 %      210 325
3.5 ns, sized          21 / 7    54        72        3.41 %     31.8 %      255 516
2.6 ns, drawn sizes    20 / 6    54        36        3.95 %     21.0 %      210 325
3.5 ns, drawn sizes    20 / 6    54        36        4.21 %     15.8 %      210 325
=====================  ========  ========  ========  =========  ==========  ============

The switches are given as fingers of SA1 and SA2 over fingers of SB1 and SB2. The rows come from ``make sc`` and from the same command with ``-tfloat 2.6n`` and with the drawn sizes.

Sizes given as options put the sizer in check mode. ``-cf`` and ``-ch`` together fix the capacitors, and the sizer then prints their deviation at the sizing corners against the target instead of sizing them. One of the two fixes that dimension of the search. ``-wsa1`` to ``-wsb2`` fix the switch widths. ``make compare`` passes the drawn sizes this way (``DRAWN`` in the Makefile, which test ``sc-3.7`` holds against ``cells/lull_midrail.spice``).

The hold-up check applies the DC-link relation C >= 2P/((Vmax^2 - Vmin^2) fs) to the mid rail, whose nominal voltage is VDD/2, with P = (VDD/2) I, Vmax and Vmin at (VDD/2)(1 +- window) and fs = 2 fsw for the two interleaved halves. At a 5 % window it reduces to 10P/((VDD/2)^2 fs). The load current is fixed, so the requirement is largest at the lowest supply: 103.3 pF at 3.0 V against 93.9 pF at 3.3 V and 86.1 pF at 3.6 V, each printed in the corner table (tests ``sc-1.4`` and ``sc-1.5``). The smallest capacitance from MID at any corner must meet the requirement at the lowest supply. When the sizer chooses the capacitors, the deviation target asks for more capacitance than the hold-up relation (1.32 times at the most favourable options of design review R14), but in check mode the check can fail: CF 18 and CH 36 units give 160.9 pF at the slow corners, and the hold-up check stops the command just above 0.545 mA and passes just below it (tests ``sc-1.6`` and ``sc-1.7``). Those two tests take a configuration whose mid_level and ripple limits lie far above, because at that load the model puts these sizes past both limits of the specification (see below).

Predictions against the specification
--------------------------------------

Every prediction of deviation and ripple, at every corner with the load drawn and sunk, is held against the limits of the ``mid_level`` and ``ripple`` rows of ``-config`` (5 % of VDD/2 and 100 mV). A prediction past a limit is printed as a miss line, for example::

   miss  mid_level at ss_3v0_125c with 540u A drawn: 12.45 %, above the limit of 5 %

and the command writes ``sc.json`` with the predictions and the list of misses, and then ends with an error that counts them. ``lull::compare`` can still read that file. A figure next to a limit is printed with as many digits as it takes to show on which side it lies (5.0005 %, not 5.00 %). This holds in sizing and in check mode, so the sizer never passes a design that its own model puts outside the specification. In sizing mode it shows when ``-ripple`` asks for a window wider than the mid_level row, as ``-ripple 0.10`` does. A design within the limits but short of the sizing margin passes with the deviation line that says so, as the drawn converter does.

The drawn sizes at 3.5 ns cross the mid_level limit at about 416.0 uA (ss, 3.0 V, 125 C) and the ripple limit at about 745.9 uA (ss, 3.0 V, -40 C), by bisection on the model. Tests ``sc-10.check-*`` run them at 415.9 uA and 416.1 uA, and at 745.7 uA and 746.0 uA with a configuration whose mid_level limit is 50 %, so that the ripple alone binds. The case of design review R33 (``-iload 0.54m -cf 18 -ch 36 -wsa1 441 -wsa2 441 -wsb1 147 -wsb2 147``) gives 16 misses, 12.45 % and 130.39 mV at ss, 3.0 V, 125 C among them (test ``sc-10.check-past``). Tests ``sc-11.*`` read every number of the printout of a sizing run, a check of the drawn sizes and that case back and hold each within half its last digit against ``sc.json``.

Charge-flow model of the ladder
-------------------------------

The state is the voltage across each flying capacitor and the voltage of MID. In phase a, SA1 and SA2 put flying capacitor A in series with RA = R(SA1) + R(SA2) between VDD and MID, and SB1 and SB2 put flying capacitor B in series with RB = R(SB1) + R(SB2) between MID and VSS. Phase b swaps the halves. Every switch is off for ``-tfloat`` at each edge, and MID then discharges into the load from CH alone. Each interval is a linear network fed by VDD and the load, so the exponential of its matrix, bordered by the source column, steps the state exactly. The map over one period gives the periodic steady state, and one period is then walked in small steps for the extremes of MID. The time integral of MID is carried as a fourth state, so the droop (the average of MID - VDD/2) is exact.

``tests/cases/sc/ladder.sp`` is the same ladder in ngspice with ideal switches, 120 pF flying capacitors, 80 pF of CH, 2 ns of float and 0.35 mA at 3.0 V, with a resistance of its own for each of the four switches. The model agrees with it within 0.02 % with equal switches of 10 Ohm and 60 Ohm, and with the unequal set of the last row, in which the path across VDD to MID has more than twice the resistance of the path across MID to VSS, as at ss, -40 C:

==================================  ==============  ================  ==================
Switches SA1, SA2, SB1, SB2 (Ohm)   Droop           Ripple            Worst deviation
==================================  ==============  ================  ==================
10, 10, 10, 10                      -13.779 mV      51.43 mV          43.67 mV
60, 60, 60, 60                      -30.630 mV      40.68 mV          56.79 mV
70, 50, 30, 20                      -24.758 mV      44.04 mV          52.29 mV
==================================  ==============  ================  ==================

The ripple is written the way the architecture states it. Its sawtooth part is the DC-link relation solved for the ripple, 0.1 V Creq / C with Creq = 10 P/(V^2 fs), which is I/(fs C) and does not depend on V. It is multiplied by a settling factor and the float adds I tfloat / CH. The settling factor is the model's ripple beyond the float dip over the ideal-switch sawtooth, so the written ripple equals the model's. It falls from 0.99 at 0.01 Ohm to 0.93 at 10 Ohm, 0.71 at 60 Ohm and 0.59 at 100 Ohm for the ladder above without float (test ``sc-2.3``). A planted fault that changes the factor 10 to 5 halves the sawtooth and lowers every predicted ripple by more than 30 % (test ``sc-6.1``).

The model leaves out the gate charge that the switches inject into MID, the wiring capacitance of the plates and the nonlinear resistance of the switches at larger currents, and it places the float of the ``float_time`` row at both edges at every corner. The extracted layout floats 0.66 ns at ff to 1.60 ns at ss, 125 C, so the predictions lie above it where the float is short, most of all with the load sunk (see below).

RSSL and RFSL are printed as the two asymptotes of the output resistance. Each flying capacitor carries a quarter of the load charge in each phase, so RSSL = 1/(8 CF fsw) and RFSL = (RA + RB)/4. They are the model's own limits: with switches of 1 mOhm and a stiff CH of 1 uF the droop over the load is RSSL within 0.03 %, and with capacitors of 1 uF it is RFSL exactly (tests ``sc-2.6`` and ``sc-2.7``). The float shortens the time in which the switches conduct to T/2 - tfloat of every half period, which raises RFSL by the factor (T/2)/(T/2 - tfloat), 3.5 % at 1.5 ns and 8.6 % at 3.5 ns. The column RFSL float prints it with the sizing float, and the model agrees with it within 1 % (test ``sc-2.8``). The ladder's droop lies between the two asymptotes, because CH is not a stiff output capacitance.

Efficiency and no-load current
------------------------------

An ideal 2:1 ladder draws I/2 from VDD, so the efficiency is (VDD/2 + droop) I / (VDD I/2 + Ploss), and the no-load current is Ploss/VDD. Ploss is the charge moved on each switched capacitance once per period times its swing, times fsw:

* the switch gates and the switch drains on the plates, with the kit's charges over VDD/2,
* the metal3 bottom plates of the flying capacitors to the substrate, over VDD/2,
* an output stage for each switch with 1/``-taper`` of its width, whose input swings over the full supply,
* the phase buffers and clock logic ahead of the output stages, tapered by ``-fanout``, so their total width is that of the output stages over (fan-out - 1), full swing.

Short-circuit current in the drivers is not counted. Before layout this predicts 71.3 % at tt, 72.6 % at ss, 125 C, 73.7 % at ss, -40 C and 69.6 % at ff, 3.6 V, -40 C for the drawn sizes at the row's float, against 70.3 %, 71.9 %, 73.3 % and 68.3 % that ngspice gave on the schematic (the schematic row of the efficiency table in the converter document, on an earlier schematic that still held the start-up path). Test ``sc-3.5`` repeats the typical figure by hand from the kit data.

With ``-extracted``, the wiring capacitors of the extracted netlist replace the bottom-plate estimate. A capacitor across the two plates of a flying capacitor adds to CF, and one from MID to VDD or VSS adds to CH. Every other capacitor loses C (dV)^2 per period, where dV is the change of the voltage across it between the two phases, taken from a table of the named nets of ``lull_midrail`` (flying-capacitor plates, switch gates, phase and clock nets). A net missing from that table is taken as full-swing logic of unknown phase. On the present layout, 6.0 pF of wiring lies across each flying capacitor, 4.6 pF from MID to the rails, and the wiring of the switched nets loses 1.00 pF times VDD^2 per period on the flying-capacitor nets, 0.13 pF on the gate nets and 0.30 pF on the logic.

Area
----

The array is planned by ``lay::caparray_plan`` of the layout generator, with the column pattern that keeps each flying capacitor and each half of CH on a common centroid, one ring of dummy units and the buses above and below. The switch, driver and logic row and the guard ring add 19.0 um of width and 53.15 um of height, which are copied from the first layout with 21 um fingers and are not planned. The row's height follows the finger width. The printed area is therefore an estimate that the capacitor search needs for its ranking, and it is left out of ``lull::compare`` until the band comes from the generator's own plan of the device rows, rails, wells and channel (a row of ``signoff/pending``). Test ``sc-3.3`` checks that the drawn sizes still give 210 325 um2, within 1 % of the drawn 565.01 x 372.25 um, as a regression check.

lull::compare
-------------

``lull::compare`` reads ``build/lull/sc.json`` and the measurements of a sign-off run (``build/signoff/lull``) or of a ``signoff sim --out`` folder. Each bench figure is the last ``NAME = NUMBER`` line of the run log of its bench, corner and load, and where mismatch samples were run it is the mean of the samples. A figure of the whole cell comes from the figures of ``report.json``. The error is 100 (predicted - measured) / \|measured\|, and a figure more than ``-limit`` percent off (20 % by default) is a miss. A measured 0 is a miss with an undefined error.

A comparison must cover what the sign-off measures. The command reads the sign-off configuration (``-config``, with the files it includes) and needs a prediction of each figure of ``lull::sc`` at every corner and setting of each row of its bench figure, for example the ripple at every corner with the load drawn and sunk, and the efficiency at every corner with the load drawn. The droop has no row of its own and is needed wherever a row of the midlevel bench runs. ``-figures`` and ``-at`` narrow that set as they narrow the predictions. The command fails when an ``-at`` name or value matches no prediction, when ``-figures`` and ``-at`` select no prediction at all, and when a figure of that set has no prediction, so it cannot pass on nothing.

It prints one table, the worst error, the misses and the figures missing on either side, and writes ``build/lull/compare.json``. A figure that has no prediction or no measurement always fails the command, because there is nothing for a pending row to explain (design review R29). A miss passes only when a row of ``signoff/pending`` lists it, with the key ``project:compare:FIGURE:CORNER,CORNER:NAME=VALUE`` (for example ``project:compare:ripple:tt_3v3_27c,ff_3v6_m40c:iload=-350u``). A row names its figure, every corner it excuses and the bench settings of the predictions it excuses, which a figure without settings leaves out, and ``-`` is the corner of a figure of the whole cell. Patterns are refused, so that a row excuses nothing else. A corner of a row under which nothing misses is stale, and the command fails then too, unless ``-at`` left out the settings that the row names. The command also fails when an input is missing or cannot be read, and the configuration reader stops on any line it cannot parse.

=============  ==================  ================================================================================
Option         Default             Meaning
=============  ==================  ================================================================================
-predicted     build/lull/sc.json  predictions
-measured      build/signoff/lull  sign-off run or ``signoff sim --out`` folder
-pending       signoff/pending     open items
-config        signoff/lull.toml   sign-off configuration whose rows set what must be compared
-figures       all                 figures to compare
-at            none                compare only the predictions at these bench settings, for example ``iload 350u``
-limit         20                  largest error in percent that passes
-dir           build/lull          folder of ``compare.json``
=============  ==================  ================================================================================

Predictions against the extracted converter
-------------------------------------------

``make compare`` after the whole sign-off run of ``.ci/run`` on a clean clone of commit 95e0e44 (two cores, ``taskset -c 0,1``, ending in SIGNOFF OPEN) printed the figures below. The predictions are those of the drawn sizes at the ``float_time`` row's 3.5 ns, with the wiring of the layout that the run extracted. At tt the measured figures are the means of the eight mismatch samples.

============== ==========  =========== =========== =========== =========== =========== ==========
Corner         Load        Droop       Ripple      Deviation   Efficiency  Error of    Error of
                           pred./meas. pred./meas. pred./meas. pred./meas. ripple      deviation
============== ==========  =========== =========== =========== =========== =========== ==========
tt 3.3 V 27 C  +350u       -23.7/-22.1 40.2/40.5   3.04/2.98   60.9/56.7   -0.9 %      +1.9 %
tt 3.3 V 27 C  -350u       23.7/20.2   40.2/33.4   3.04/2.42               +20.3 %     +25.4 %
ss 3.0 V 125 C +350u       -32.4/-31.5 42.1/44.3   4.05/4.12   62.7/58.5   -4.9 %      -1.8 %
ss 3.0 V 125 C -350u       32.4/29.4   42.1/35.7   4.05/3.44               +18.0 %     +17.7 %
ss 3.0 V -40 C +350u       -28.8/-26.9 44.1/40.5   3.87/3.55   63.5/59.7   +8.9 %      +9.1 %
ss 3.0 V -40 C -350u       28.8/25.1   44.1/43.2   3.87/3.51               +1.9 %      +10.2 %
ff 3.6 V -40 C +350u       -18.0/-16.2 37.8/37.4   2.36/2.26   58.9/54.5   +1.2 %      +4.3 %
ff 3.6 V -40 C -350u       18.0/14.5   37.8/31.2   2.36/1.79               +21.2 %     +31.6 %
============== ==========  =========== =========== =========== =========== =========== ==========

Droop and ripple are in mV, deviation and efficiency in %. With the load drawn every figure lies within 12 % (the droop at ff, -11.2 %), and the efficiency is predicted 6.3 % to 8.0 % high. With the load sunk the predictions lie above the measurements, by 20.3 % to 31.6 % for the ripple and deviation at tt and ff and the droop at ff, which ``signoff/pending`` lists with the corner and load. The model takes the row's 3.5 ns float at every corner, while the layout floats about 1.0 ns at tt and 0.7 ns at ff, and it is symmetric in the load, while the converter's ripple and deviation are larger with the load drawn than sunk at every corner but ss, -40 C. The no-load current is predicted at 95.5 uA to 119.0 uA with the wiring, and the noload testbench measured 113.1 uA to 143.0 uA (``make compare`` after ``make signoff JOBS=6`` on commit 0a4388c), so the prediction lies 15.5 % to 16.8 % low. The missing loss is the one that puts the efficiency high: at tt the prediction lacks 71 uW of supply power without load and 71 uW of input power with 0.35 mA drawn (from the predicted and measured droop and efficiency above). The area is no longer compared (see Area).

The planted fault ``ripple_factor_5`` (``tests/faults/ripple_factor_5.patch``) changes the factor 10 of the ripple formula to 5. Its command, ``make compare-ripple``, runs the midlevel testbench at every corner with the load drawn, runs the sizer on the drawn sizes with the wiring of that extraction and compares the ripple alone, so that the fault does not depend on the rest of the sign-off run. In the CI run above the clean copy lay -4.9 % to +8.9 % off and the faulted copy -27.7 % to -36.2 %, a miss at every corner.
