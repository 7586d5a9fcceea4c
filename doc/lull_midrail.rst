lull_midrail mid-rail converter
===============================

``lull_midrail`` makes VDD/2 for the three-level leg from a 3.0 V to 3.6 V
supply. It is a two-phase interleaved 2:1 series-parallel converter with two
flying capacitors, its own non-overlap clock, stacked-domain gate drivers and a
start-up path. The schematic is ``cells/lull_midrail.spice`` and the layout is
drawn by ``layout/lull_midrail.tcl``.

Ports
-----

====  =========  ==========================================================
Port  Direction  Meaning
====  =========  ==========================================================
VDD   supply     3.0 V to 3.6 V
VSS   supply     ground and substrate tap
CLK   input      11.2896 MHz converter clock, 0 to VDD
MID   inout      mid rail, VDD/2, the return of the load
RDY   output     0 to VDD, high once MID and VDD - MID both exceed about
                 1 V; the leg must stay at the mid level while it is low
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

=======  ==========  ====================  ==============================
Switch   Device      Body                  Gate swing
=======  ==========  ====================  ==============================
SA1      PMOS 420 um n-well at VDD         MID (on) to VDD (off)
SA2      PMOS 420 um n-well at MID         VSS (on) to MID (off)
SB1      NMOS 126 um isolated p-well, MID  VDD (on) to MID (off)
SB2      NMOS 126 um substrate             MID (on) to VSS (off)
=======  ==========  ====================  ==============================

Every switch sees at most VDD/2 when off. The gate drivers work in two
stacked domains, VDD to MID for SA1 and SB1 and VSS to a rail VL for SA2 and
SB2, so each gate swings by VDD/2 and the charge drawn for the upper domain is
returned into MID. The output stage of every driver takes the full-swing
phase signal at its input, which is the level shift into the domain. The
device on the rail side (the PMOS of an upper stage, the NMOS of a lower one)
then switches with the full supply across its gate, and only the device on
the MID side works from VDD/2. NMOS whose source sits at MID (SB1, the
pull-downs of the upper domain and the VL switch) sit in one isolated p-well
in deep n-well tied to MID, because on the substrate their threshold rises by
about 0.3 V at ss and -40 C.

The non-overlap generator is a pair of cross-coupled NOR gates with a delay
of four slow inverters in each feedback path. In the schematic at ss, 3.0 V
and 125 C, the longest interval in which no MID-side switch has more than
1.0 V of gate drive is 0.7 ns, well inside the 3.5 ns float budget, and no
pair of switches on one plate conducts at the same time at ss -40 C or ff
-40 C.

Start-up
--------

Before MID exists the lower driver domain has no supply, and a load on MID
can hold MID near 0.7 V. The detector ``lull_uvlo`` compares MID with an NMOS
threshold and VDD - MID with a PMOS threshold. While either is short, RDY is
low, a PMOS ties VL to VDD so that SA2 and SB2 are driven from the full 0 to
VDD domain, and the NMOS that normally ties VL to MID is off. While VDD - MID
is short, an NMOS also pulls MID down, which breaks the mirror-image hang of
MID held near VDD (case S1 of the review table). The detector thresholds in a
DC sweep of the schematic were 1.15 V to 1.36 V for MID and 1.1 V to 1.4 V for
VDD - MID over tt, ss and ff at -40 C to 125 C. The two loads were then
lengthened to cut the bias from 2 uA to 9 uA down to 0.8 uA to 2.5 uA, which
moved the thresholds to 0.95 V to 1.12 V for MID and 1.0 V to 1.27 V for
VDD - MID (ngspice DC sweeps of the detector alone).

Sizing
------

The switch resistance was taken from ngspice operating points of one 10 um
finger at L = 0.5 um with 50 mV across it and 1.5 V of gate drive. Ron times W
was 4.9 kOhm um (ss, -40 C) to 7.6 kOhm um (ss, 125 C) for the NMOS and
25.2 kOhm um for the PMOS. The switches were sized for 60 Ohm at the worse of
the two ss corners, which gives 420 um for SA1 and SA2 and 126 um for SB1 and
SB2.

The capacitance follows from the worst MID deviation at ss, 3.0 V and low
MIM capacitance, which must stay below 4 % of VDD/2 (60 mV, 20 % below the
5 % limit). At a total of C = 2 CF + CH from MID to AC ground, the sawtooth of
MID is I / (2 fsw C), the DC-link relation solved for the ripple. With
0.35 mA, 2 fsw = 22.58 MHz and C = 320 pF it is 48 mV for ideal switches, and
the switch resistance lowers it by settling. The hold-up check
C >= 10 P / (V^2 fs), with V = 1.5 V, P = 0.525 mW and fs = 22.58 MHz, asks
for 103 pF, well below the 320 pF chosen.

The choice between CF and CH was made with the transistor-level schematic and
ideal capacitors at ss, 3.0 V and 125 C. Worst deviation against CF and CH
(values at low MIM capacitance):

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

Gate drive sets the efficiency. The four PMOS switches load their drivers
with about 0.6 pF each and the four NMOS switches with 0.18 pF each, so the
switch gates alone cost 3.1 pF x (VDD/2)^2 x fsw, 113 uW at 3.6 V. In an
early version the phase buffers drove the output stages with twice the
present width, and the full-swing logic then drew 68 uA at 3.6 V, which put
the efficiency at ff and 3.6 V at 59.6 %. Halving the output stages and the
buffers raised it to 66 %.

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
middle of the row that holds SB1 of both halves, the NMOS of the upper output
stages and the VL switch. The switches use fingers of 21 um and the drivers
fingers of 10 um to 25 um, each device outside the deep n-well inside a tap
ring of its own, so that every diffusion lies within 15 um of a tap. The
wider fingers cut the extracted netlist from 492 to 192 transistors, which
made an extracted start-up run about three times faster (5 minutes on one
core). The cell measures 565.0 um by 375.0 um (211 850 um2). ``checks/guard_ring.py`` fails the build when the
ring is missing, open or does not surround every device (``make guard``).

Efficiency after extraction
---------------------------

The schematic reaches 67 % to 73 % efficiency, but the extracted cell loses
about a fifth of that. Each flying capacitor plate swings by VDD/2 every
period, so every picofarad from a plate to a quiet net costs about
C (VDD/2)^2 fsw, 31 uW at 3.3 V. In the first layout the interleaved A and B
columns also coupled the two flying capacitors to each other, and that
coupling sees the whole of VDD. The table gives the measured figures of both
layouts. The model runs used the schematic with the extracted capacitances of
the first layout added as fixed capacitors.

================================  =========  =========  ==========
Version                           tt 3.3 V   ff 3.6 V   ss 3.0 V
                                                        125 C
================================  =========  =========  ==========
schematic                         69.2 %     66.1 %     71.2 %
first layout (extracted)          49.6 %     47.1 %     51.8 %
model, A-B coupling moved to MID  55.0 %     52.1 %     57.4 %
second layout (extracted)         56.2 %     53.8 %     not run
================================  =========  =========  ==========

The first layout's figures come from ``signoff run signoff/lull.toml``, the
second layout's from ``signoff sim signoff/lull.toml midlevel --corner
tt_3v3_27c,ff_3v6_m40c --samples 0``. On the second layout, removing groups of
extracted capacitors from copies of the tt deck saved 38 uA for the
flying-capacitor nets, 14 uA for the phase and logic nets and 10 uA for the
gate nets, and with no wiring capacitance at all the cell drew 251 uA
(68.7 %). The limit needs about 287 uA. About 2.1 pF of the flying-capacitor
load lies inside the array (metal3 bottom plate to substrate, dummy rows and
buses), so the row stays open.

The model also showed what smaller switches buy. With SA and SB at half their
width, the drivers at half theirs and CH doubled, efficiency rose to 57.8 %
at ff, 3.6 V, but the worst MID deviation at ss, 3.0 V and 125 C rose to
4.36 %, beyond the 20 % margin of the sizing rule, and the array grew by
36 units. The sizing was therefore kept.

Figures
-------

After extraction of the third layout, ``signoff run signoff/lull.toml -j 2``
in a CI run of ``.ci/run`` on a clean clone of commit c8b52a0 (2 cores, 28 min
23 s, ending in SIGNOFF OPEN) measured the following (``parasitics = "c"``, one run per corner and load,
mismatch samples at tt only, as the locked rows ask). The worst MID
deviation of the eight mismatch samples at tt was 2.97 %.

=============  =====  ==========  =========  ==========  ========  ==========
Corner         Load   Deviation   Ripple     Efficiency  Float     Start-up
                      (limit 5 %) (100 mV)   (60 %)      (3.5 ns)  t95 (50 us)
=============  =====  ==========  =========  ==========  ========  ==========
tt 3.3 V 27 C  +350u  2.96 %      40.3 mV    56.3 %      0.97 ns   9.66 us
tt 3.3 V 27 C  -350u  2.45 %      33.6 mV                1.01 ns
ss 3.0 V 125 C +350u  4.13 %      44.5 mV    58.3 %      1.74 ns   9.71 us
ss 3.0 V 125 C -350u  3.48 %      35.8 mV                1.77 ns
ss 3.0 V -40 C +350u  3.54 %      40.4 mV    59.4 %      0.68 ns   9.66 us
ss 3.0 V -40 C -350u  3.55 %      43.5 mV                0.88 ns   9.54 us
ff 3.6 V -40 C +350u  2.26 %      37.6 mV    54.0 %      0.59 ns   9.61 us
ff 3.6 V -40 C -350u  1.82 %      31.5 mV                0.62 ns
=============  =====  ==========  =========  ==========  ========  ==========

MID 100 us after the start of the ramp deviated by the same amount as in
the settled midlevel run at every corner (2.26 % to 4.13 % with the load
drawn, 3.54 % with it sunk at ss and -40 C), and RDY rose 5.7 us to 8.1 us
after the start of the ramp. Efficiency is below its limit at every corner
and is open in ``signoff/pending``. The worst deviation, 4.13 % at ss and
125 C, leaves 17.5 % margin, short of the 20 % the sizing asked for; the
schematic had 3.68 % there.

The halved unit capacitor (``tests/faults/halved_unit_cap.patch``) raised the
worst deviation to 6.60 % at ss and 125 C, which the row
``mid_level_corners`` catches, but only to 4.95 % in the tt mismatch samples
of the locked row ``mid_level``, which therefore misses it by 0.05 %. That
miss is listed in ``signoff/pending``. The design was not made smaller to
catch it.

Crossings
---------

``make crossings`` runs the midlevel and start-up benches once on the
extracted layout at the crossings of the architecture, which
``signoff/crossings.toml`` adds as corners: ff at 3.0 V and 125 C, ss with
high MIM capacitance at -40 C and at 125 C, and ff at 3.6 V and -40 C with low
capacitance. CI does not run it. On the third layout it gave:

==================  =====  ==========  ========  ==========  ========  =======
Crossing            Load   Deviation   Ripple    Efficiency  Float     t95
==================  =====  ==========  ========  ==========  ========  =======
ff 3.0 V 125 C      +350u  3.32 %      35.8 mV   57.8 %      1.50 ns   9.66 us
ff 3.0 V 125 C      -350u  2.72 %      27.7 mV               1.53 ns   9.54 us
ss 3.0 V -40 C, Ch  +350u  3.00 %      30.7 mV   59.5 %      0.69 ns   9.66 us
ss 3.0 V -40 C, Ch  -350u  3.04 %      33.8 mV               0.87 ns   9.54 us
ss 3.0 V 125 C, Ch  +350u  3.52 %      34.0 mV   58.4 %      1.74 ns   9.66 us
ss 3.0 V 125 C, Ch  -350u  2.97 %      26.5 mV               1.77 ns   9.51 us
ff 3.6 V -40 C, Cl  +350u  2.74 %      48.3 mV   53.9 %      0.59 ns   9.66 us
ff 3.6 V -40 C, Cl  -350u  2.19 %      40.8 mV               0.62 ns   9.58 us
==================  =====  ==========  ========  ==========  ========  =======

Every row but efficiency holds at the crossings, and the start-up path
brought MID up in every one of them, so no crossing needed a change. The
efficiency miss is the one already open. An earlier run of the same crossings
on the first schematic (before the detector bias and the finger split
changed) gave deviations of 2.34 % to 3.12 % and efficiencies of 66.2 % to
72.8 %. The 40 mismatch samples of the plan belong to a later issue and
were not run.
