lull_midrail mid-rail converter
===============================

``lull_midrail`` makes VDD/2 for the three-level leg from a 3.0 V to 3.6 V
supply. It is a two-phase interleaved 2:1 series-parallel converter with two
flying capacitors, its own non-overlap clock and stacked-domain gate drivers.
The schematic is ``cells/lull_midrail.spice`` and the layout is drawn by
``layout/lull_midrail.tcl``.

Ports
-----

====  =========  ==========================================================
Port  Direction  Meaning
====  =========  ==========================================================
VDD   supply     3.0 V to 3.6 V
VSS   supply     ground and substrate tap
CLK   input      11.2896 MHz converter clock, 0 to VDD, 50 % duty cycle
MID   inout      mid rail, VDD/2, the return of the load
====  =========  ==========================================================

Operation
---------

Each half holds one flying capacitor and four switches. In its first phase
SA1 connects the top plate to VDD and SA2 the bottom plate to MID. In its
second phase SB1 connects the top plate to MID and SB2 the bottom plate to
VSS. Half B runs the same cycle half a period later, so one flying capacitor
always sits between VDD and MID and the other between MID and VSS, and the
pair divides VDD even before charge moves. Both halves switch on the same CLK
edge, so MID floats on the hold capacitance CH for the short interval in which
every switch is off.

Phase 1 runs while CLK is low and phase 2 while it is high, so each phase
lasts its part of the clock period and the converter needs a 50 % clock. A
clock high for 40 % or 60 % of the period puts MID past the 5 % limit of the
mid_level row at ss, 3.0 V and 125 C (row ``mid_level_corners``). Every
bench that runs the clock drives it at 50 %, and none varies the duty cycle.

=======  ==========  ====================  ==============================
Switch   Device      Body                  Gate swing
=======  ==========  ====================  ==============================
SA1      PMOS 420 um n-well at VDD         MID (on) to VDD (off)
SA2      PMOS 420 um n-well at MID         VSS (on) to MID (off)
SB1      NMOS 126 um isolated p-well, MID  VDD (on) to MID (off)
SB2      NMOS 126 um substrate             MID (on) to VSS (off)
=======  ==========  ====================  ==============================

Every switch sees at most VDD/2 when off. The gate drivers work in two
stacked domains, VDD to MID for SA1 and SB1 and VSS to MID for SA2 and SB2,
so each gate swings by VDD/2 and the charge drawn for the upper domain is
returned into MID. The output stage of every driver takes the full-swing
phase signal at its input, which is the level shift into the domain. The
device on the rail side (the PMOS of an upper stage, the NMOS of a lower one)
then switches with the full supply across its gate, and only the device on
the MID side works from VDD/2. NMOS whose source sits at MID (SB1 and the
pull-downs of the upper domain) sit in one isolated p-well in deep n-well
tied to MID, because on the substrate their threshold rises by about 0.3 V
at ss and -40 C.

The non-overlap generator is a pair of cross-coupled NOR gates with a delay
of four slow inverters in each feedback path. MID floats while every switch
next to it (SA2 and SB1 of both halves) is off, and a switch counts as on
only while its resistance is at most ten times its fully-on resistance at
the same corner. The midlevel testbench follows each of these switches with
a one-finger replica that copies its gate-to-source voltage, with 50 mV
across it and its body on its source, and compares the replica's drain
current with that of a replica of the same type driven with VDD/2. The
model's static drain current is read, because on a switch edge the terminal
current of a replica also carries the charging current of its gate, which
is several times the current at the bound. The float budget is 3.5 ns at
every corner (row ``float_time``).

``make devices`` sweeps the drawn SA2 of half A and SB1 of half B in DC at
the four CI corners (``benches/switch_ron.sp``, 50 mV across, the other
switches on those plates held off) and prints the fully-on resistance and
the drive at which each switch reaches ten times it:

===============  =========  =========  ==============  ==============
Corner           SA2 on     SB1 on     SA2 bound       SB1 bound
===============  =========  =========  ==============  ==============
tt 3.3 V 27 C    41.1 Ohm   36.3 Ohm   1.04 V          0.92 V
ss 3.0 V 125 C   59.0 Ohm   61.1 Ohm   0.90 V          0.83 V
ss 3.0 V -40 C   60.4 Ohm   39.0 Ohm   1.17 V          1.02 V
ff 3.6 V -40 C   27.6 Ohm   23.1 Ohm   1.12 V          0.96 V
===============  =========  =========  ==============  ==============

These figures come from ``signoff sim signoff/devices.toml switch_ron
--corner tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c --samples 0`` on the
extracted layout of commit a42a30b, before the start-up path was removed;
the switches and their drivers did not change with that removal. A unit
test (``switch-1.1``) runs the replica of ``benches/meas/switch_sense.inc``
through a slow gate ramp at tt and checks that it crosses the bound within
10 mV of the DC deck's drive.

Start-up
--------

The converter has no start-up circuit. While MID is low, the upper driver
domain (VDD to MID) has nearly the whole supply, so SA1 and SB1 switch
normally, and each flying capacitor is charged from VDD and dumped into MID.
The lower domain (VSS to MID) has little supply then, but the drain
junctions of SA2 and SB2 and the two switches working with source and drain
swapped pump charge into MID until that domain can drive its switches. With
the clock held low, a drawn load pulls MID down to the n-well junctions of
SA2 at about -0.8 V, and the first clock edge lifts it to VDD/2 within half
a period.

The plan first gave the converter a start-up path: an undervoltage detector
that held the lower domain on VDD and the leg at its mid level until MID
exceeded about 1 V, and a pull-down of MID while VDD - MID was short (finding
R1 and case S1 of the review table). The plan kept that path only if a run
of the extracted netlist showed a case that hangs without it. The cases
below were run on a copy of the extracted netlist of the third layout
(commit a42a30b) in which the detector's switches were tied so that the
lower domain always ran from MID and the pull-down stayed off. The benches
added the junctions that Magic does not extract, from the kit's diode
models at the drawn areas: isolated p-well to deep n-well, deep n-well to
substrate, and the n-wells of SA2 (at MID) to substrate. Every case ran at
ss, 3.0 V and -40 C unless another corner is named, with 0.35 mA, and MID
was read about 70 us after the clock started.

====================================  ===========  ========  ========  =======
Case                                  Corner       MID held  MID end   t95
====================================  ===========  ========  ========  =======
10 us ramp, clock from 0              tt 3.3 V     \-        2.96 %    9.66 us
10 us ramp, clock from 0              ss 125 C     \-        4.12 %    9.70 us
10 us ramp, clock from 0              ss -40 C     \-        3.53 %    9.66 us
10 us ramp, clock from 0              ff 3.6 V     \-        2.26 %    9.61 us
clock held to 30 us, load drawn       ss -40 C     -0.82 V   3.53 %    30.2 us
clock held to 30 us, load drawn       ff 3.6 V     -0.81 V   2.26 %    30.2 us
clock held to 30 us, load sunk        ss -40 C     3.79 V    3.54 %    30.2 us
clock held to 30 us, load sunk        ff 3.6 V     4.39 V    1.81 %    30.2 us
100 us ramp, load drawn               ss -40 C     \-        3.53 %    96.8 us
100 us ramp, load sunk                ss -40 C     \-        3.54 %    95.7 us
5 kOhm from VDD to MID, clock held    ss -40 C     3.00 V    3.03 %    30.2 us
5 kOhm from MID to VSS, clock held    ss -40 C     0.00 V    3.02 %    30.2 us
VDD dips to 1.2 V for 5 us at 30 us   ss -40 C     \-        3.53 %    36.0 us
====================================  ===========  ========  ========  =======

MID end is the largest deviation of MID from VDD/2 over one clock period at
the check time, in % of VDD/2. No case hung, and the cases that the real
cell also ran gave the same figures with the path and without it, so the
path was removed from the schematic and the layout. Those runs needed a
netlist that no longer exists, so they cannot be repeated from the
repository.

``make startup-cases`` runs the same cases (the 10 us ramp is the CI
startup bench) on the present extracted layout, with the junctions in
``benches/wells.inc``. The kit's junction cards carry a series resistance
below 1e-12 Ohm at these areas, which stops the operating point, so
``benches/wells.inc`` holds copies of the three cards without it. On the
present layout it gave:

====================================  ===========  ========  ========  =======
Case                                  Corner       MID held  MID end   t95
====================================  ===========  ========  ========  =======
clock held to 30 us, load drawn       ss -40 C     -0.82 V   3.54 %    30.2 us
clock held to 30 us, load drawn       ff 3.6 V     -0.82 V   2.25 %    30.2 us
clock held to 30 us, load sunk        ss -40 C     3.80 V    3.51 %    30.2 us
clock held to 30 us, load sunk        ff 3.6 V     4.40 V    1.79 %    30.2 us
100 us ramp, load drawn               ss -40 C     \-        3.54 %    96.9 us
100 us ramp, load sunk                ss -40 C     \-        3.51 %    95.7 us
5 kOhm from VDD to MID, clock held    ss -40 C     3.00 V    3.02 %    30.2 us
5 kOhm from MID to VSS, clock held    ss -40 C     0.00 V    3.05 %    30.2 us
VDD dips to 1.2 V for 5 us at 30 us   ss -40 C     \-        3.54 %    36.0 us
====================================  ===========  ========  ========  =======

These figures come from ``make startup-cases JOBS=4`` on commit 07958c8,
which took 45 CPU-minutes (4 to 8 minutes a run). The 10 us ramp at the
four CI corners is the startup bench of every CI run (see Figures).

The margin is about 0.5 V of supply. On the 100 us ramp MID stays about
0.6 V below VDD/2 until VDD reaches about 2.5 V, where the real cell with
its path had reached VDD/2 near 2.25 V. With three times the load (1.05 mA)
the escape moved to about 2.8 V, and the cell then missed the 5 % band only
by its output resistance, with and without the path alike. A load of about
1.5 mA would be needed to hang at 3.0 V, by extrapolation; that case was
not run, and a 0.7 mA slow ramp stopped twice on a time step too small
near 1.4 V of supply, so it is undecided.

Note that while the clock is stopped a current sunk into MID lifts MID
above VDD until the isolated p-well to deep n-well junction clamps it, at
VDD + 0.79 V (4.39 V at ff and 3.6 V). That junction is also the emitter of
a vertical PNP into the substrate, which the two-diode model does not show.
The former pull-down prevented this. A leg that drives MID must therefore
hold its mid level until the clock runs.

Sizing
------

The switch resistance was first taken from ngspice operating points of one
10 um finger at L = 0.5 um with 50 mV across it and 1.5 V of gate drive.
``make devices`` repeats that figure: Ron times W is 4.9 kOhm um (ss, -40 C)
to 7.6 kOhm um (ss, 125 C) for the NMOS and 25.2 kOhm um for the PMOS at
both ss corners. The switches were sized for 60 Ohm at the worse of the two
ss corners, which gives 420 um for SA1 and SA2 and 126 um for SB1 and SB2,
and the DC deck above measures 59 to 61 Ohm for the drawn SA2 and SB1 there.

The capacitance follows from the worst MID deviation at ss, 3.0 V and low
MIM capacitance, which must stay below 4 % of VDD/2 (60 mV, 20 % below the
5 % limit). At a total of C = 2 CF + CH from MID to AC ground, the sawtooth of
MID is I / (2 fsw C), the DC-link relation solved for the ripple. With
0.35 mA, 2 fsw = 22.58 MHz and C = 320 pF it is 48 mV for ideal switches, and
the switch resistance lowers it by settling. The hold-up check
C >= 10 P / (V^2 fs), with V = 1.5 V, P = 0.525 mW and fs = 22.58 MHz, asks
for 103 pF, well below the 320 pF chosen.

The split between CF and CH was chosen from runs of the transistor-level
schematic with ideal capacitors at ss, 3.0 V and 125 C, made while the
converter was first sized. Their decks were not committed, so the table
below cannot be repeated from the repository as it stands. Worst deviation
against CF and CH (values at low MIM capacitance):

=========  =========  ===============
CF each    CH total   worst deviation
=========  =========  ===============
133 pF     53 pF      3.89 %
133 pF     70 pF      3.64 %
120 pF     80 pF      3.71 %
120 pF     60 pF      3.96 %
110 pF     70 pF      3.98 %
89 pF      100 pF     4.16 %
=========  =========  ===============

The array uses 25 um units of stacked cap_mim_m3_1 and cap_mim_m3_2, 2.22 pF
a unit at low capacitance (1.778 fF/um2 a layer) and 2.50 pF at typical.
CF is 54 units (120 pF low, 135 pF typical) and CH is 36 units split equally
between VDD to MID and MID to VSS (80 pF low, 90 pF typical).

In the sizer's model these sizes hold the 20 % margin up to a float of 2.7 ns. The
sizer ``lull::sc`` takes the float from the limit of the float_time row,
3.5 ns, and there its model puts the drawn sizes at 4.21 % of VDD/2 at ss,
3.0 V and 125 C, so it asks for CH 72 units instead (the Sizing section of
the sizer's guide), and the missed margin is listed in ``signoff/pending``.

Gate drive sets the efficiency of the schematic. The four PMOS switches load
their drivers with about 0.6 pF each and the four NMOS switches with 0.18 pF
each, so the switch gates alone cost 3.1 pF x (VDD/2)^2 x fsw, 113 uW at
3.6 V.

Layout
------

``layout/lull_midrail.tcl`` draws the cell in Magic from the kit's device
generators and the procedures in ``layout/lib/``. The capacitor array sits
above one row of switches, drivers and logic, and a grounded p+ guard ring
surrounds both. The array holds 25 um stacked units in 9 rows of 16 columns
inside one ring of dummy units. Its columns run, left to right,
A A A H B B B L L B B B H A A A, so the flying capacitors of half A (A) and
half B (B) share one centroid, and so do the two halves of CH (H from VDD to
MID, L from MID to VSS). No A column touches a B column, and the buses below
and above the array are ordered VSS, CFA_B, VDD, CFB_B and CFA_T, MID, CFB_T
for the same reason. The isolated p-well is one deep n-well region in the
middle of the row that holds SB1 of both halves and the NMOS of the upper
output stages. The switches use fingers of 21 um and the drivers fingers of
10 um to 25 um, each device outside the deep n-well inside a tap ring of its
own, so that every diffusion lies within 15 um of a tap. The extracted
netlist holds 170 transistors. The guard ring measures 565.0 um by 372.25 um
(210 325 um2 by the layout script), and the sign-off's area figure for the
cell is 210 672 um2 (``lull_midrail.area_um2`` of the run in Figures).
``checks/guard_ring.py`` fails the build when the ring is missing, open or
does not surround every device (``make guard``).

Efficiency after extraction
---------------------------

The schematic reaches 68.3 % (ff, 3.6 V, -40 C) to 73.3 % (ss, 3.0 V,
-40 C) efficiency (``signoff sim signoff/lull.toml midlevel --corner
tt_3v3_27c,ss_3v0_125c,ss_3v0_m40c,ff_3v6_m40c --schematic --samples 0`` on
commit 07958c8), but the extracted cell loses about a fifth of that. Each
flying capacitor plate swings by VDD/2 every period, so every picofarad from
a plate to a quiet net costs about C (VDD/2)^2 fsw, 31 uW at 3.3 V. In the
first layout the interleaved A and B columns also coupled the two flying
capacitors to each other, and that coupling sees the whole of VDD. The table
gives the measured figures of every layout.

================================  =========  =========  ==========  ==========
Version                           tt 3.3 V   ff 3.6 V   ss 3.0 V    ss 3.0 V
                                                        125 C       -40 C
================================  =========  =========  ==========  ==========
schematic, commit 07958c8         70.3 %     68.3 %     71.9 %      73.3 %
first layout, commit 1050dae      49.6 %     47.1 %     51.8 %      not run
second layout, commit d7cb18d     56.2 %     53.8 %     not run     not run
third layout, commit a42a30b      56.3 %     54.0 %     58.3 %      59.4 %
start-up path removed             56.7 %     54.5 %     58.5 %      59.7 %
================================  =========  =========  ==========  ==========

The first layout's figures come from ``signoff run signoff/lull.toml`` on
its commit, the second layout's from ``signoff sim signoff/lull.toml
midlevel --corner tt_3v3_27c,ff_3v6_m40c --samples 0``, the third layout's
from ``signoff run signoff/lull.toml --only faults -j 4`` on commit a42a30b
(its clean run), and the last row from the run in Figures. Removing the
start-up path took the VL switch out of the supply of the lower drivers and
the detector's bias out of VDD. On the second layout, removing groups of
extracted capacitors from copies of the tt deck saved 38 uA for the
flying-capacitor nets, 14 uA for the phase and logic nets and 10 uA for the
gate nets, and with no wiring capacitance at all the cell drew 251 uA
(68.7 %). Those copies were edited from the generated deck and
were not committed. The limit needs about 287 uA at tt. About 2.1 pF of the
flying-capacitor load lies inside the array (metal3 bottom plate to
substrate, dummy rows and buses), so the row stays open. The plan for the
converter's second generation is a separate item of work.

Figures
-------

After extraction of the present layout, ``signoff run signoff/lull.toml -j 4``
on commit 07958c8 (ending in SIGNOFF OPEN) measured the following (``parasitics = "c"``, one run per corner
and load, mismatch samples at tt only, as the locked rows ask). The worst MID
deviation of the eight mismatch samples at tt was 2.99 %.

=============  =====  ==========  =========  ==========  ========  ==========
Corner         Load   Deviation   Ripple     Efficiency  Float     Start-up
                      (limit 5 %) (100 mV)   (60 %)      (3.5 ns)  t95 (50 us)
=============  =====  ==========  =========  ==========  ========  ==========
tt 3.3 V 27 C  +350u  2.99 %      40.6 mV    56.7 %      1.01 ns   9.66 us
tt 3.3 V 27 C  -350u  2.42 %      33.4 mV                1.04 ns
ss 3.0 V 125 C +350u  4.12 %      44.3 mV    58.5 %      1.51 ns   9.70 us
ss 3.0 V 125 C -350u  3.44 %      35.7 mV                1.60 ns
ss 3.0 V -40 C +350u  3.55 %      40.5 mV    59.7 %      0.96 ns   9.66 us
ss 3.0 V -40 C -350u  3.51 %      43.2 mV                1.09 ns
ff 3.6 V -40 C +350u  2.26 %      37.4 mV    54.5 %      0.66 ns   9.61 us
ff 3.6 V -40 C -350u  1.79 %      31.2 mV                0.68 ns
=============  =====  ==========  =========  ==========  ========  ==========

MID 100 us after the start of the ramp deviated by the same amount as in
the settled midlevel run at every corner (2.26 % to 4.12 % with the load
drawn, 3.51 % with it sunk at ss and -40 C). Efficiency is below its
limit at every corner and is open in ``signoff/pending``. The worst
deviation, 4.12 % at ss and 125 C, leaves 17.6 % margin, short of
the 20 % the sizing asked for; the schematic had 3.70 % there.

The planted fault ``tests/faults/halved_unit_cap.patch`` draws the units of
both flying-capacitor arrays at half their length and leaves CH and the
dummies whole, so it halves CF in the layout alone. In the same run it raised the worst deviation to 5.69 % at ss and 125 C
and 5.20 % at ss and -40 C, which the row ``mid_level_corners`` catches, but
only to 4.33 % in the tt mismatch samples of the locked row ``mid_level``
(2.99 % without it), which therefore misses it by 0.67 %. That miss is listed
in ``signoff/pending``. Halving CF alone moves the deviation less than the
earlier patch, which halved CH too (6.60 % at ss and 125 C on the third
layout). The design
was not made smaller to catch it.

Supply ripple and no-load current
---------------------------------

The tracking testbench (``benches/tracking.sp``) lets the converter settle
for 40 clock periods with 0.35 mA drawn from MID and then puts a 200 mV
peak-to-peak, 1 MHz square ripple with 1 ns edges on VDD for three ripple
periods, starting upward. Its measurement block averages v(MID) - v(VDD)/2
over one clock period ending at every analysis step, so the switching
ripple of MID drops out, and reports the largest change of that average
during the ripple against the average over the last period before it
(``track_err_mv``), with the largest rise and fall as well. The block fails
when VDD does not carry the ripple of the deck. The locked tracking row
runs its eight mismatch samples at tt only, so the row ``tracking_corners``
holds the same figure at every corner.

The no-load testbench (``benches/noload.sp``) runs the clock for 60 periods
with nothing on MID and averages the VDD current over the last 20
(``idd_ua``). The current covers the clock input, the non-overlap generator,
every driver and the switched wiring, and the bench also prints the idle
offset of MID (``mid_avg_mv``).

``make signoff JOBS=6`` on commit 0a4388c (ending in SIGNOFF OPEN) measured:

=============  ==========  ========  ========  ===========  ==========  ===========
Corner         Tracking    Rise      Fall      MID - VDD/2  No-load     Idle offset
               (30 mV)                         at 0.35 mA   (150 uA)    of MID
=============  ==========  ========  ========  ===========  ==========  ===========
tt 3.3 V 27 C  1.36 mV     1.36 mV   -1.21 mV  -22.1 mV     129.8 uA    -0.93 mV
ss 3.0 V 125 C 1.75 mV     1.48 mV   -1.75 mV  -31.5 mV     117.8 uA    -1.04 mV
ss 3.0 V -40 C 4.90 mV     4.90 mV   -3.40 mV  -26.9 mV     113.1 uA    -0.80 mV
ff 3.6 V -40 C 1.58 mV     1.58 mV   -0.93 mV  -16.2 mV     143.0 uA    -0.85 mV
=============  ==========  ========  ========  ===========  ==========  ===========

The eight mismatch samples at tt gave 1.34 mV to 1.38 mV. Both rows hold,
the no-load current with 7 uA to spare at ff, 3.6 V and -40 C. Tracking is
worst at ss and -40 C, where the switches have the least overdrive. There
the offset of MID under load alone moves by +1.76 mV at 3.1 V and by
-2.34 mV at 2.9 V (``signoff sim signoff/lull.toml midlevel --corner
ss_3v0_m40c --at vdd=2.9,3.1 --at iload=350u --samples 0`` on the same
commit), so less than half of the 4.90 mV comes from the supply dependence
of the droop, and the rest is the transient after each ripple edge, which
was not studied further. A unit test checks the measurement block on a
60 pF over 40 pF capacitive divider, whose hand figure is 10 mV for each
100 mV step, and it reads 10.00 mV with the ripple starting in either
direction.

Crossings
---------

``make crossings`` runs the midlevel, start-up, tracking and no-load
testbenches once on the extracted layout at the crossings of the
architecture, which ``signoff/crossings.toml`` adds as corners: ff at 3.0 V
and 125 C, ss with high MIM capacitance at -40 C and at 125 C, and ff at
3.6 V and -40 C with low capacitance. CI does not run it. On the present
layout it gave:

==================  =====  ==========  ========  ==========  ========  =======
Crossing            Load   Deviation   Ripple    Efficiency  Float     t95
==================  =====  ==========  ========  ==========  ========  =======
ff 3.0 V 125 C      +350u  3.32 %      35.7 mV   58.1 %      1.20 ns   9.66 us
ff 3.0 V 125 C      -350u  2.70 %      27.7 mV               1.28 ns
ss 3.0 V -40 C, Ch  +350u  3.01 %      30.9 mV   59.8 %      0.97 ns   9.66 us
ss 3.0 V -40 C, Ch  -350u  3.03 %      33.9 mV               1.09 ns
ss 3.0 V 125 C, Ch  +350u  3.52 %      33.8 mV   58.6 %      1.52 ns   9.66 us
ss 3.0 V 125 C, Ch  -350u  2.93 %      26.4 mV               1.60 ns
ff 3.6 V -40 C, Cl  +350u  2.72 %      47.9 mV   54.5 %      0.67 ns   9.66 us
ff 3.6 V -40 C, Cl  -350u  2.16 %      40.5 mV               0.69 ns
==================  =====  ==========  ========  ==========  ========  =======

==================  ==========  ========  ========  ==========  ===========
Crossing            Tracking    Rise      Fall      No-load     Idle offset
                    (30 mV)                         (150 uA)    of MID
==================  ==========  ========  ========  ==========  ===========
ff 3.0 V 125 C      1.55 mV     1.28 mV   -1.55 mV  121.2 uA    -0.90 mV
ss 3.0 V -40 C, Ch  5.47 mV     5.47 mV   -3.49 mV  113.0 uA    -0.69 mV
ss 3.0 V 125 C, Ch  1.72 mV     1.51 mV   -1.72 mV  117.9 uA    -0.88 mV
ff 3.6 V -40 C, Cl  1.29 mV     1.29 mV   -0.89 mV  143.0 uA    -1.02 mV
==================  ==========  ========  ========  ==========  ===========

These figures come from ``make crossings JOBS=3`` on the cells, layout and
testbenches of commit 0a4388c. Every row but efficiency holds at the
crossings, and the converter started in every one of them, with the load
drawn and with it sunk (t95 of the sunk load 9.51 us to 9.58 us, MID 100 us
after the ramp within 2.16 % to 3.02 %), so no crossing needed a change.
Tracking is again worst at ss and -40 C, 5.47 mV with high capacitance
against 4.90 mV with low. The efficiency miss is the one already open, and
the target exits non-zero for it.

Mismatch
--------

``make mismatch`` runs the midlevel and tracking testbenches with 40
mismatch samples (seed 7) at tt, 3.3 V and 27 C on the extracted layout,
the corner at which the sampled rows draw their samples. CI runs eight. On
the cells, layout and testbenches of commit 0a4388c (``make mismatch
JOBS=4``) the samples gave:

=====================  =====  ========  ========  ========  ==========
Figure                 Load   Mean      Sigma     Worst     Limit
=====================  =====  ========  ========  ========  ==========
MID deviation          +350u  2.984 %   0.011 %   3.003 %   5 %
MID deviation          -350u  2.421 %   0.003 %   2.427 %   5 %
Tracking               +350u  1.354 mV  0.019 mV  1.391 mV  30 mV
=====================  =====  ========  ========  ========  ==========

Every sample holds both rows. The spread is small. Every device next to MID
is wide (the switches have 6 to 20 fingers of 21 um) and both capacitors are
arrays of 25 um units, so mismatch moves the deviation far less than the
corners do.
