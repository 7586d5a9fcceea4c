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
                 1.2 V; the leg must stay at the mid level while it is low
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
phase signal at its input, which is the level shift into the domain: its
PMOS then pulls up with the full supply across its gate and only the device
on the MID side works from VDD/2. NMOS whose source sits at MID (SB1, the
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
VDD - MID over tt, ss and ff at -40 C to 125 C, with 2 uA to 9 uA of bias.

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

Figures
-------

The figures below come from ``signoff run signoff/lull.toml --only spec`` on
the schematic (layout not yet drawn, MIM models at the corner's capacitance),
and the crossings from ``make crossings`` run on the schematic.
