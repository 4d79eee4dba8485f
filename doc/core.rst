Core
====

The core is the mirror (doc/mirror.rst) with the steering and the bias, and with the switch gates SWA and SWB as pins,
so that its benches can drive them with ideal pulses until the clock subcell exists. The steering commutates the
collectors CA and CB of groups A and B between the nodes S3 and S4, and two stacked cascodes carry S3 to OUT3 and S4 to
OUT4. The lower cascode of each output is regulated: an amplifier in the steering compares S3 (or S4) with the bias's
reference level VS and drives the lower cascode's gate, so S3 and S4 stay at VS whatever the output voltage. The bias
makes VS, the upper cascode gate G2 and the regulators' current IB from IIN through a replica leg, so that S3 and S4,
and with them the collector of every HBT, track the emitter level over the rppd corners. ``scadiv build`` writes the
schematics of the steering, the bias and the core, and their layouts (``build/CHIP/steering.gds``, ``bias.gds`` and
``core.gds``).

Pins
----

========  =========  ========================================================================
pin       direction  function
========  =========  ========================================================================
SWA       input      gate of SA3 and SB4, 0 to VDD: A to OUT3, B to OUT4
SWB       input      gate of SA4 and SB3, 0 to VDD: A to OUT4, B to OUT3
IIN       input      2I, sunk by the mirror's reference group
OUT3      output     divided current, sunk from the load between 1.0 and 2.5 V
OUT4      output     divided current, sunk from the load between 1.0 and 2.5 V
VDD       supply     3.0 to 3.6 V, the bias mirror and the start-up path
VSS       ground     substrate, emitters, every NMOS bulk
A3, A4    output     output of the regulator of OUT3 (OUT4)
GL3, GL4  input      gate of the lower cascode of OUT3 (OUT4)
========  =========  ========================================================================

Both gates are high during the overlap, so every collector always has a path. A3 and GL3, and A4 and GL4, are separate
ports so that the loop bench can break each regulation loop at a port. Every other bench, and the divider cell, joins
them.

Steering
--------

=======================  ===================================  ================================================
device                   size at 2I = 200 uA                  reason
=======================  ===================================  ================================================
SA3, SB4, SA4, SB3       sg13_hv_nmos w 10 um, l 0.45 um,     about 170 ohm at slow_cold, 17 mV at 100 uA
                         2 fingers
XL3, XL4 (lower)         w 80 um, l 1 um, 8 fingers           regulated, so sized for the commutating slope at
                                                              OUT = 1.0 V rather than for gain
XU3, XU4 (upper)         w 80 um, l 0.5 um, 8 fingers         a small drop at OUT = 1.0 V, and no device above
                                                              1.3 V of drain-source voltage at 2.5 V
XR3, XR4                 regulator (below)                    hold S3 and S4 at VS
=======================  ===================================  ================================================

With 40 um by 1 um lower cascodes the commutating slope at slow_cold was 62 ppm/V on the schematic, set by the step
from 1.1 to 1.0 V, where the lower cascode works in triode. 80 um gave 19.4 ppm/V there, with 16.9 ppm/V at
fast_hot against 13.0 ppm/V (``signoff sim signoff/divider.toml core_compliance --schematic``, commit 05f4d3e and its
predecessor).

The layout stacks each output's devices in a column, the switches at the bottom, the lower cascode over them and the
upper cascode on top, with OUT3's column left of the centre line and OUT4's its mirror image. Each transistor is the
kit's PCell with its fingers joined by a poly bar and a Metal1 strap above them, its sources on a Metal2 bus below
and its drains on one above. The drain bus of each device and the source bus of the device over it lie at the same
height and merge, and a Metal2 strip along each pair of switch drains joins them to the narrower lower cascode. The
gates are led past the fingers to Metal3, and G2 and SWB run on Metal3 between the two columns, SWA on Metal4 over
them. CA runs on Metal3 below the switches and CB on Metal4 over their source buses.

The two regulators are mirror images of each other about the centre line, and each lies in two tiers about one routing
channel that runs the steering's width. In the lower tier its sinks lie beside the column, one 40 um finger to a row,
so that each three-finger sink, 121 um long as one PCell, takes three rows 41 um wide. The stack holds the three
fingers of XNV, the three of XNS and, on top, XBN beside OUT3's column or XBC beside OUT4's. Every other row is
flipped, so that neighbouring rows share their VSS source bus, or their drain bus where both are on FV or both on FS,
and Metal3 spines join the stack's gates and buses. XCV sits between the stack and the upper cascode, over the lower
cascode's drain bus. The upper tier holds the PMOS. The supply block on the centre line has one NWell on VDD for both
regulators, with the tails in its lower row and the loads either side of XBP in its upper row. Further out lie the
clamp in its own NWell on the output, XCS, and the pair in its NWell on T. The gate capacitor XC is turned a quarter,
with its fingers along the row, and lies over the supply block and the clamp's well. Every terminal is led on Metal3 to
a Metal4 track of the channel, and G1 is the lowest track. A p+ ring on VSS surrounds the cell. A p+ rung joined to the
ring's sides runs under the channel, because the upper cascodes lie more than the 20 um of rule LU.b from the ring.

=========  ==================================================================================
check      result (``signoff run signoff/divider.toml --only drc,lvs,pex``, commit a5599e7)
=========  ==================================================================================
drc        clean in the kit's KLayout deck
lvs        33 devices and 16 ports match
pex        790.1 fF of wiring capacitance and 500 wire resistors
area       8 709 um2 (117.7 um by 74.0 um)
=========  ==================================================================================

The area is 3.6 times the plan's 2 400 um2 for the steering with its regulators. The earlier layout, with each
regulator beside its column and its sinks in two rows 121 um long, took 14 746 um2 (292.9 um by 50.35 um). The width is
now that of the columns with a sink stack either side, 36.5 um less than the mirror's, and the height is made up as
below. The regulators' gate area alone is about 2 320 um2. The area row of the divider (signoff/pending:
divider:spec:area) is taken up with the divider cell.

=================================  =======
part                               height
=================================  =======
columns and sink stacks            36.5 um
rung and channel of eleven tracks  9.6 um
pair, with fingers 20 um wide      23.8 um
ring, top and bottom               4.1 um
=================================  =======

Regulators
----------

Each lower cascode has its own regulator, a folded-cascode amplifier drawn from sg13_hv PCells inside the steering
(subcircuit ``regulator``). Its PMOS pair compares VS with S3 (or S4) and its output drives the lower cascode's gate, so
the loop holds S3 at VS and divides the movement of S3 by the loop gain. The pair's inputs sit at 0.7 to 0.85 V, below
what an NMOS pair with its tail could take, and its output must reach about 1.6 to 2.0 V, so the pair's currents are
folded into NMOS sinks and led up through NMOS cascodes to a PMOS mirror load. The output node, which carries the
lower cascode's gate and the gate capacitor XC, is the loop's dominant pole.

=======  =============================  =============================================================================
device   size (w, l, fingers)           function
=======  =============================  =============================================================================
XT       pmos 8 um, 4 um, 4             tail, 4 IB (5 uA)
XPV      pmos 80 um, 2 um, 4            pair, gate on VS; the pair's bulk is its source T, in an NWell of its own
XPS      pmos 80 um, 2 um, 4            pair, gate on S3 (S4)
XNV/XNS  nmos 6 um, 40 um, 3            folding sinks, 3 IB each
XCV/XCS  nmos 4 um, 1 um, 1             folding cascodes, gates on G1
XLV/XLS  pmos 1 um, 4 um, 1             mirror load, XLV the diode
XK       pmos 4 um, 0.5 um, 1           clamp: source and bulk on the output, gate on G1, drain on VSS
XC       nmos 45 um, 4 um, 2            gate capacitor on the output, about 0.8 pF
XBN      nmos 2 um, 40 um, 1            IB diode, shared by both regulators
XBC      nmos 2 um, 40 um, 1            copy of IB into XBP
XBP      pmos 2 um, 4 um, 1             diode that biases both tails
=======  =============================  =============================================================================

The bias sources IB (1.25 uA) from XPA, a copy of its PMOS mirror at a fifth of the leg current. Each regulator then
draws 8.96 to 9.14 uA from VDD at the three corners, its tail and loads with half of IB and of XBP's current. The
regulators keep their size and their current at any input current, because neither their offset nor their loop depends
on it.

The pair sits in its own NWell on T, so that its threshold carries no body effect. With its bulk on VDD the pair's
threshold rose from 0.7 to 1.16 V at typical, which left it in moderate inversion at 17 uS for 1.6 uA. The pair's
length is 2 um because longer pairs gave less phase margin: with the same gate area (125 um2) and gate capacitor,
lengths of 5 and 10 um gave 58.7 and 56.8 degrees at 6.2 and 3.8 MHz, and 2 um gave 59.2 degrees at 10.4 MHz (probes
of the schematic at typical during the design).

The offset of each regulator is the difference of its pair's thresholds with the sinks' and the loads' current errors
referred to the pair. The kit gives sg13_hv_pmos a delvto of 4.5 mV um and sg13_hv_nmos 7 mV um over the square root of
the gate area, so the 160 um2 of each pair device give 0.50 mV for the pair. The sinks are long, so that their
transconductance is small against the pair's, and the loads are small, because a larger mirror load put the mirror's
pole near the unity-gain frequency (mirror loads of 2 um by 8 um gave 0.65 mV but 52 to 54 degrees of margin).

The clamp XK conducts when the output rises more than a PMOS threshold above G1. Its bulk is on its source, the output,
in an NWell of its own, so that its threshold carries no body effect. In normal operation the output lies 0.058 to 0.092
V above G1 and the clamp is off. When an output falls below its range and S3 with it, the regulator drives its output
up, and the clamp limits it (2.74 V at typical for an output that falls to 0.5 V, against 3.36 V with the clamp's bulk
on VDD), so that S3 overshoots less when the output returns. With the clamp's bulk on VDD the output had risen 1.2 to
1.3 V above G1, and an output that fell to 0.5 V and returned in 10 ns put 1.75 V (typical) and 1.80 V (fast_hot) across
group A. The clamp in its own well gave 1.33 and 1.07 V, and a fall to 0 V 0.98 to 1.11 V at the three corners (probe
decks of the review, doc/design_review.rst, RG1). No bench of the project drives an output outside 1.0 to 2.5 V. While
IIN is absent the start-up injector holds G1 at 1.7 to 1.8 V (finding RG2), and the regulators, unbiased, let their
outputs drift down. The clamp's bulk is the output, in an NWell of its own, because with its bulk on VDD the body effect
added about 0.5 V to its threshold and it clamped only 1.2 to 1.3 V above G1, too high to protect the HBTs when an
output dips and recovers.

The loop's gain at low frequency is the pair's transconductance times the output resistance, times the lower cascode's
gain as a follower. A hand estimate at typical with both outputs at 1.75 V: the pair devices carry 2.5 uA each in weak
inversion, 2.5 uA / (1.3 x 25.85 mV) = 74 uS with a slope factor of 1.3. The output resistance is that of the load XLS,
because the cascoded side lies far above it. A single 2 um by 10 um sg13_hv_pmos at 1.6 uA gave 3.06 nS (probe), an
Early voltage of 52 V per um of length, so 4 um at 1.25 uA gives 166 Mohm. The follower's gain is 1/(1 + gmb/gm) = 0.82
with gmb/gm = 0.22 from the operating point of a lower cascode of 40 um by 1 um (probe). That makes 74 uS x 166 Mohm x
0.82 = 10 100, or 80.1 dB, against 80.41 dB from the loop bench on the extracted core (run of commit f3b2b64) and 80.34
dB on the schematic.

The gate capacitor sets the loop's unity-gain frequency near 5 MHz, well above the 2 MHz of the commutation edges, so
that the loop settles within a tenth of a half period. The mirror load's pole and the folding nodes lie above it. The
phase margin is 64.7 to 66.4 degrees on the extracted core at every corner and output level (Results).

Bias
----

A replica of four npn13G2 units at the groups' current density, degenerated by 40 kohm to the groups' V_RE and cascoded
by G1 like the groups, sinks 6.25 uA into the diode XPD. XPL mirrors it into the level leg, where it flows through XRT
(G2 to G1), the diode XND and XRL to VSS. XRL sets the diode's source, and with it S3 and S4, at about V_RE + 0.5 V. XNR
and XND are a sixteenth of a lower cascode at a sixteenth of its current, so their gate-source voltages cancel. Every
resistor is one rppd with bent legs, because chains of segments with floating middle nodes stalled the core's operating
point.

The loop has a zero-current state. XPC copies the leg current onto SU against the 1.8 Mohm rhigh XRW, so SU sits at
VDD and the injector XPI is off while the leg conducts. With the leg dead, SU falls and XPI feeds G1 through XRI.

``scadiv.sizing`` keeps these sizes at 2I = 200 uA and scales every finger count, the replica count and the width of
the leg's resistors with the input current, so that each device keeps its current density (finding DR2). A current at
which a count is not whole is refused.

XRI and XRW have many short legs (19 bends of 20.49 um and 25 bends of 20.735 um), so that all five resistors are about
20 um long and fit one row. The kit's model gives both the same effective length as the six and ten legs of 70 um and
55 um that they replace, within 0.01 %.

The layout is a column about 50 um wide about one routing channel, so that it leaves room beside the steering for the
clock (doc/divider.rst, "Floorplan"). Over the channel, XNR and XND and the four replicas at the mirror's unit pitch
lie in one row, with XRE beside the replicas, turned so that its terminals face down. Above them the PMOS lie in one
NWell with its tie in the middle, within the kit's 20 um latch-up distance of every PMOS, and their Metal3 stubs drop
past the row below, 0.21 um clear of its stubs and gate pads. Under the channel XRT, XRL, XRI and XRW lie in one row,
XRT and XRL side by side and alike in orientation, their terminals facing the channel. Each terminal is led on Metal3
straight up or down to a Metal4 track of its net, and tracks whose spans do not overlap share a row (seven rows at 0.8
um pitch). A p+ ring on VSS surrounds the cell, and the VSS track ends on its right side, because on the left its via
stack came within the Metal2 space of the mirror's guard.

Layout of the core
------------------

The steering lies centred over the mirror, 6.2 um above its outline, and the bias lies right of the mirror with its
ring abutting the mirror's guard ring, so the three grounds are joined by the rings and by two Metal1 straps across the
gap, 4 um inside the ends of the steering's ring. CA and CB leave the mirror's left and right Metal5 buses and take
mirror-image paths, up into the gap, along one Metal4 row and up a Metal5 riser to the far end of the steering's CA or
CB line. G1 and G2 rise on Metal5 from their bias tracks, run left along their own Metal4 rows in the gap and rise
either side of the steering's centre line. VS, IB and VDD rise on Metal5 from their bias tracks to rows 3 to 5 of the
gap, run left on Metal4 to risers just right of the steering, rise to the height of their steering tracks and join the
tracks' ends on Metal4. IIN leaves the pad of the mirror's right IIN bus on the lowest row clear of the bias's channel
(row 6 for the default chip) on Metal4 and drops onto the bias's IIN track. Above the gap's rows the core draws nothing
right of its supply risers, which leaves a column about 63 um wide over the bias for the clock. Every port is labelled
in the top cell on the subcells' metal, and A3, A4, GL3 and GL4 apart on the steering's metal.

=========  ======================  ======================  ==========================================
check      bias                    core                    run
=========  ======================  ======================  ==========================================
drc        clean                   clean                   signoff run signoff/divider.toml -j 6 at
                                                           commit fd63d4d
lvs        16 devices, 7 ports     293 devices, 11 ports
pex        244.7 fF of wiring,     2 731 fF of wiring,
           135 wire resistors      1 956 wire resistors
area       3 007 um2               34 281 um2
=========  ======================  ======================  ==========================================

The core is 203.7 um by 168.3 um. Of its 34 281 um2 the mirror takes 13 630, the steering with its regulators 8 709 and
the bias 3 007. The steering lies within the mirror's width, and the bias, 49.98 um wide, lies right of the mirror, so
the core is 49.5 um wider than the mirror, and the column over the bias holds the clock in the divider. With the bias
82.0 um wide the core was 235.7 um by 168.3 um (39 666 um2), and with the earlier steering 305.0 um by 144.7 um (44 130
um2). The divider's limit is 20 000 um2 (signoff/pending: divider:spec:area).

Benches
-------

Each bench is a project row of signoff/divider.toml that stands for a locked row of the divider, with the same limit,
and runs on the extracted core at typical, slow_cold and fast_hot. The gate pulses are ideal, with 100 ps edges and the
overlap counted between their 50 % points.

=================  =========================================================================  ===============
bench              what it does                                                               locked row
=================  =========================================================================  ===============
core_compliance    with SWA held high, a DC sweep of OUT3 and then one of OUT4 from 2.5 V     compliance,
                   down to 1.0 V in 0.1 V steps with the other output at 1.75 V, each         vce_static,
                   started from the levels of a power-up run; then a transient from its       vce_min
                   operating point commutating at 1 MHz with 0.3 ns overlap while OUT3 steps
                   down through 2.5, 2.4, 2.3, 2.2, 1.75, 1.3, 1.2, 1.1 and 1.0 V, each
                   level held three periods and averaged over the last two. Prints the
                   largest slope of either part and the HBT VCE range
core_ratio         commutating at 1 MHz with both outputs at 1.75 V, \|I3/I4 - 1\| formed     ratio,
                   from the integral of I3 - I4 over two whole periods after four, at 0.1,    ratio_mismatch,
                   0.3 and 0.5 ns of overlap, and under 6 mismatch samples at typical and     supply
                   slow_cold; the VDD current over the same periods, IIN fed from VDD
core_loop          both outputs at 1.0, 1.75 or 2.5 V with SWA high, from the levels of a     none (the
                   12 us power-up run: each regulation loop broken between A3 and GL3 (A4     plan's loop
                   and GL4) by Tian's voltage and current injections from 10 Hz to 1 GHz      rows)
core_hold          a transient from power-up with SWA high and both outputs at 1.0 V: S3      none (the
                   and S4 read at 12 us, then 3 us after OUT3 and again 3 us after OUT4       plan's
                   steps to 1.1 V; prints the larger movement in mV/V, and fails where        movement
                   I3 + I4 lies more than 2 % from IIN at a reading                           row)
regulator_offset   the steering alone with SWA high, CA and CB sinking 100 uA each, and VS,   none (the
                   G1, G2 and IB held at the core's typical levels: S3 - VS and S4 - VS       plan's offset
                   over 60 fixed-seed mismatch samples of the extracted steering              row)
core_startup       VDD ramped in 1 us with IIN absent, IIN 10 us later, VDD ramped down 40    startup,
                   us after that, outputs at 2.5 V. The final value is (I3 + I4)/2 at the     vce_startup
                   end of a held run of the same deck with IIN ramped up together with VDD
=================  =========================================================================  ===============

The compliance bench is a command, ``python3 -m scadiv.compliance``, that runs its decks in the run folder
(benches/compliance_powerup.sp, compliance_held.sp, compliance_staircase.sp and compliance_commutating.sp). For each
sweep a power-up transient of 5 us, with the supplies and IIN ramped in 1 us, SWA high and the swept output at 2.6 V,
writes the level of every named net of the core. Those levels, the bias nodes among them, are the nodesets of the DC
sweep, and the levels of the OUT3 power-up also those of the commutating transient. Nodesets on the pieces that
extraction splits off a net (NET__*) stalled the operating point in a trial, so they are left out. Each sweep starts a
step above 2.5 V and drops that point.

Every held point fails where I3 + I4 lies more than 2 % from IIN, because a DC sweep can land on the bias's collapsed
state (finding DR12), where I3 is about 19 uA. I3 + I4 lies 0.3 % below IIN on the schematic at typical, where the
base currents take their share, and about 1 % above it on the extracted core at every corner (201.9 to 202.3 uA).
The first level of the commutating transient is checked the same way.

A DC sweep is refused where a point fails this check or converged only through ngspice's transient operating point,
which ngspice keeps unrefined. The levels of that output then come from a transient with the same power-up, after which
the output steps down a level every 4 us and each level is read at its end, with Gear integration and steps of up to 200
ns. On the extracted core both sweeps fall back on it at slow_cold, where the plain sweeps fell back on the transient
operating point. A shunt of 1e12 ohm from every node (ngspice's rshunt), tried in its place, left the OUT4 sweep at
slow_cold with points that the check refused and stopped the OUT3 sweep at typical. Where both converge, the transient's
levels lie within 0.2 pA of the sweep's at typical (both outputs) and at fast_hot (OUT3), so the held slope agrees
within 0.003 ppm/V. At fast_hot the OUT4 sweep, reached by source stepping, lies 40 pA below the transient's levels and
gives 7.96 ppm/V against the transient's 7.66 ppm/V. tests/test_compliance.py feeds the guard a sweep of the extracted
core with one point at the collapsed state and requires the failure, checks the slope of a linear sweep against its hand
value, and checks the fallback with an ngspice stand-in.

The held part of the earlier bench was 32 levels of 4 us in a Gear transient, because one node settles slowly. That
node is G1. On the schematic at typical a step of OUT3 from 1.1 to 1.0 V kicks G1 by about 3 mV, and it settles with
a single time constant of about 0.26 us (0.45 mV left after 1 us, 10 uV after 2 us), the gates of both lower cascodes,
about 3.8 pF, on the diode XND at 6.25 uA. I3 moved by 0.7 ppm between its averages over 0.5 to 1 us and 2.5 to 3 us
after the step. It is an ordinary pole and not a flaw such as an injector or an rhigh node that never settles, so
the design is unchanged. The regulated lower cascodes will take the cascode gates off G1. A DC sweep does not wait for
it.

The ratio and start-up benches start from zero with ``uic``, because the operating point of the extracted core failed
on four of six mismatch samples at typical in an earlier trial, with or without nodesets, and the start-up path
brings the bias up. The regulated core reaches its levels in the fourth period after power-up. The error of each
period of the extracted core at 0.3 ns was -741 ppm in the fourth period at typical (-3 373 ppm at slow_cold), then
0.62, 0.51 and 0.46 ppm (0.94, 0.76 and 0.71 ppm) in the next three, and 0.44 ppm (0.68 ppm) from the ninth on (a run
of sixteen periods of the bench at commit 7211366). The bench therefore lets four periods pass before it measures two,
within 0.2 ppm of the settled figure. With three, as before the regulators, the rows gave 363 to 762 ppm and, under
mismatch, up to 8 743 ppm (the first extracted run of the regulators). It runs at reltol 1e-5, which leaves the
schematic's error at typical and 0.3 ns at 1.3e-7 ppm against under 1e-5 ppm at 1e-6.

The commutating compliance transient runs at reltol 1e-5 with steps of at most 5 ns, which moved its slope at fast_hot
by 1.2 ppm/V against steps of 1 ns (163.7 against 162.4 ppm/V), and takes its VCE range from its second period on. The
held sweeps run at reltol 1e-5.

The start-up runs with Gear integration at reltol 1e-4 and steps of at most 10 ns. Against 1e-5 the coarser tolerance
moved the largest VCE by 3.4 mV at slow_cold and by under 1 mV at typical and fast_hot, and left the final value within
0.01 % and the settling time unchanged. Against 2 ns the longer steps moved the largest VCE at typical by 0.15 mV. The
held run ramps IIN up together with VDD, because both switched on at once stopped that run of the extracted core at
slow_cold in its first 20 ps (timestep too small at G1).

tests/test_core_benches.py compares the ratio bench with a second simulation. With the gates held and a mismatch sample
at typical (seed 5), the averaged error of the transient must equal \|I3/I4 - 1\| of an operating point within 5 ppm.

Solver
------

Every deck sets ``.option num_threads=1``, and scadiv.spice writes the same line after the title of each deck that it
runs. ngspice 45 as installed starts two OpenMP threads whatever OMP_NUM_THREADS says, and the second spins at full
load beside the first: the ratio deck of the extracted core at typical and 0.3 ns took 36.5 s with two threads and
36.2 s with one on an idle machine, and on the two cores of CI two runs at once kept four threads busy.

The decks of the core run on KLU in place of ngspice's default Sparse 1.3, except the held DC sweeps of the compliance
bench. Each figure below comes from one deck run with each solver on the same extracted netlist, the
netlists of two ``signoff run`` of the working tree of this change.

=========================================  =======================  =======================  ===========
deck, corner                               Sparse 1.3               KLU                      time, KLU
=========================================  =======================  =======================  ===========
ratio, typical, 0.3 ns                     1.2946 ppm, 230.0173 uA  1.2857 ppm, 230.0173 uA  36 s of 89
loop, operating point, typical, 1.0 V      I3 101.26396 uA          I3 101.26396 uA          18 s of 47
loop, fast_hot, 1.0 V                      64.86 deg, 59.97 dB      64.86 deg, 59.97 dB
hold, typical, fast_hot, slow_cold         0.009, 0.021, 0.006      the same
                                           mV/V
start-up, typical                          4 us, 1.24786 V          4 us, 1.24786 V
clock, typical                             0.21781 to 0.224336 ns   0.217809 to 0.224334 ns
compliance, fast_hot, commutating          18.29 ppm/V              18.34 ppm/V
=========================================  =======================  =======================  ===========

The held DC sweeps stay on Sparse 1.3: with KLU the sweep of OUT4 at typical ran for 529 s before its operating point
failed, where Sparse 1.3 reached ngspice's transient operating point in 189 s. The bench refuses both and falls back on
its held transient. The clock deck stays on Sparse 1.3 too. With KLU the planted fault shifter_weak stopped the clock
deck at ss_shifter at 411 ns (timestep too small) in the CI run of commit 6cebe2f, so clock_toggle gave no value and
the fault was not caught, where Sparse 1.3 runs the same deck and netlist to its end.

The loop deck takes ngspice's transient operating point by Gear's method from zero, 40 us in steps of 100 ns, and skips
Newton's method, gmin stepping and source stepping (``optran 0 0 0 100n 40u 0`` with ``method=gear``). Newton's method
from the power-up levels failed at typical and fast_hot on the R-C core, and on the core of the two-tier steering it
ended with every node at NaN at typical with both outputs at 1.0 V and 1.75 V. The transient operating point that
ngspice then fell back on was trapezoidal. It left I3 + I4 0.33 % low at typical in the CI run of commit 6cebe2f, and
started from zero it left I3 3.4 % low on the earlier core and 4.3 % low on the two-tier one, where the nodes of the
mirror's VSS wiring lay at twice their level while the named nets lay within 0.2 mV of the power-up run (op decks on
the netlists of the two steerings, outside signoff, not kept). The likely cause is the trapezoidal rule's undamped
ringing on the wiring's fast modes. On the extracted core of ``signoff run signoff/divider.toml -j 6`` at commit
79348b4 (the two-tier steering) with both outputs at 1.75 V, Newton's method from the power-up levels converges at
slow_cold and fast_hot and fails at typical. Where it converges, the Gear transient operating point gives the same I3
and I4 within 2e-10 and the same S3, S4 and VS within 1 nV (I3 100.912189 uA at slow_cold, 101.077905 uA at fast_hot).
At IB, which settles slowest, runs of 40 and 80 us agree within 0.1 nV and a run of 20 us lies 26 nV lower, and the
nodesets leave the result unchanged (the two-tier core at typical and 1.0 V).

The bench requires that the point came from the transient operating point, that I3 + I4 passes the guard of 2 % against
IIN, and that it lies within 0.05 % of I3 + I4 at the end of the 12 us power-up run. In the run of commit 79348b4 the
nine points lie within 3e-7 of the power-up run. Each ``ac`` analysis repeats the operating point, about 5 s at
typical.

Results
-------

The rows run on the extracted core of the default chip in ``signoff run signoff/divider.toml``. The figures below come
from ``signoff run signoff/divider.toml -j 6`` at commit fd63d4d, the two-tier steering with the narrow bias and the
loop deck's Gear operating point, run outside CI, in which every planted fault was caught. The held slopes are printed
by the compliance bench into its command.log. At typical the held figure of OUT3, and at slow_cold that of OUT4, come
from the held transient, because the DC sweeps fell back on it. The largest commutating step is read from the charges
that the commutating run prints, whose six digits resolve about 0.5 ppm/V.

=====================================  ===============  ===============  ===============  ==========  =======
figure                                 typical          slow_cold        fast_hot         limit       row
=====================================  ===============  ===============  ===============  ==========  =======
compliance, held                       0.227 ppm/V      0.084 ppm/V      0.228 ppm/V      100 ppm/V
compliance, commutating at 0.3 ns      32.96 ppm/V      16.10 ppm/V      19.88 ppm/V      100 ppm/V   met
largest commutating step               2.3 to 2.2 V     2.4 to 2.3 V     1.3 to 1.2 V
smallest HBT VCE                       0.489 V          0.517 V          0.453 V          0.4 V       met
largest HBT VCE                        0.682 V          0.776 V          0.537 V          1.5 V       met
loop phase margin at 1.0/1.75/2.5 V    65.9/67.9/68.0   66.9/67.9/68.0   66.7/67.6/67.1   60 deg      met
                                       deg              deg              deg
loop gain at 1.0/1.75/2.5 V            80.1/80.5/80.4   77.6/78.9/78.9   59.7/60.9/61.0   40 dB       met
                                       dB               dB               dB
loop unity-gain frequency              4.7 to 4.8 MHz   5.2 to 5.7 MHz   3.7 to 3.8 MHz
held movement of S3, 1.0 to 1.1 V      0.012 mV/V       0.006 mV/V       0.025 mV/V       1 mV/V      met
regulator offset, sigma of 60 samples  0.68 mV (XR3),                                     0.8 mV      met
                                       0.57 mV (XR4)
ratio at 0.1 ns overlap                7.34 ppm         7.63 ppm         7.64 ppm         200 ppm     met
ratio at 0.3 ns overlap                1.76 ppm         2.49 ppm         1.53 ppm         200 ppm     met
ratio at 0.5 ns overlap                1.72 ppm         2.45 ppm         1.40 ppm         200 ppm     met
ratio, 6 mismatch samples at 0.3 ns    8.30 to 24.3     6.89 to 25.8                      200 ppm     met
                                       ppm              ppm
supply, VDD with IIN from it           230.3 uA         229.5 uA         231.5 uA         260 uA      met
start-up settling after IIN            4 us             4 us             2 us             20 us       met
largest HBT VCE in start-up            1.240 V          1.097 V          1.385 V          1.5 V       met
=====================================  ===============  ===============  ===============  ==========  =======

The run of commit 79348b4, with the bias 82.0 um wide, gave the same figures within 0.02 V, 1 dB, 1 degree, 0.01 ppm/V
for the held slope, 0.001 mV/V for the movement and 0.25 ppm for the ratio without mismatch, except the commutating
slope (13.86, 41.30 and 20.22 ppm/V) and the mismatch samples (0.54 to 41.7 and 0.70 to 42.4 ppm). The two layouts
differ in the bias and in the core's routing of VS, IB, VDD and IIN only. The mismatch samples follow the extracted
netlist's device numbering, so a changed layout draws other samples. With the earlier steering, one 292.9 um wide row,
the CI run of commit 6cebe2f gave a commutating slope of 27.81, 29.76 and 18.05 ppm/V and a largest mismatch sample of
35.7 ppm.

The commutating slope did not repeat from run to run while the steering's tracks followed a set's order. At typical it
was 7.18, 19.10 and 21.38 ppm/V in the runs of commits f3b2b64, 97a89c9 and d63f2ba, and 22.19, 36.85 and 22.04 ppm/V at
slow_cold. The cores were not the same: the routing channel of the steering packed nets of one reach in the order of a
Python set, which changes from process to process, so the Metal4 tracks of VS, IB and VDD changed places between builds
of one commit. Two builds of commit 0ec272a with PYTHONHASHSEED 1 and 2 gave steering and core layouts that KLayout's
LayoutDiff found different, and the extracted netlists of two runs differed in the resistances of the VDD wires (32.80
against 32.88 ohm on one piece). The channel now takes nets of one reach by name: two builds with PYTHONHASHSEED 1 and 2
give the same layouts, and tests/test_clock_layout.py packs five nets of one reach under eight hash seeds and requires
one order. Whether the track order accounts for all of the earlier scatter is not shown. The largest step lay between
1.1 and 1.0 V at slow_cold and between 1.3 and 1.2 V at fast_hot in all three earlier runs.

The commutating slope, 150 to 271 ppm/V with plain cascodes, now lies under 42 % of the limit in every run, the largest
being 41.30 ppm/V at slow_cold in the run of commit 79348b4. Where its largest step lies moves from layout to layout.
With the narrow bias it lies near the top of the range at typical and slow_cold (2.3 to 2.2 V and 2.4 to 2.3 V) and at
1.3 to 1.2 V at fast_hot. With the wide bias it lay at 1.1 to 1.0 V at slow_cold, where the lower cascode works in
triode, and in every run S3 itself does not move (the held slope is under 0.3 ppm/V). A likely cause is that the switch
edges see a different impedance at S3 than at S4, so that the share of each switch's channel charge that stays with its
output changes with the output's level and with the wiring. No run has separated it. The loop gain at fast_hot is 17 dB
below the other corners. Before the clamp XK had its own NWell on the output it was 77.4 to 77.7 dB there (the first
extracted run of the regulators, commit 7211366), so the clamp and its well load the output at 125 C, below the clamp's
threshold. The ratio under mismatch comes from the regulators' offsets, as the plan's budget gives it. Its largest
sample, 25.8 ppm (42.4 ppm with the wide bias, 35.7 ppm on the earlier steering), lies in the budget's 95 ppm of
collector charge and overlap at three sigma.

The start-up settles in 2 to 4 us, against 1 us with plain cascodes, because the regulators' shared IB node settles
with a time constant of about 1 us (doc/design_review.rst, RG4). The start-up margin is 115 mV at fast_hot.

With the start-up injector three times as strong (tests/faults/startup_strong.patch), ``signoff run`` at commit fd63d4d
gives a largest VCE of 1.739 V at typical, 1.478 V at slow_cold and 2.001 V at fast_hot on the extracted core, so
core_vce_startup fails at typical and fast_hot. At slow_cold the fault now stays 22 mV inside the limit, where it
passed it by 21 mV in the CI run of commit 9565bf5.

Runs outside CI
---------------

``make crossings`` runs the compliance bench at the two corners that cross the rppd and the transistor corners (finding
DR5), and the ratio bench with 3 mV in series with the sense input of the regulator of OUT3 (finding DR3), on the
core's schematic. The figures below are from ``python3 -m scadiv.crossings build/default/core.spice``, which ``make
crossings`` runs, on commit f3b2b64 with the present benches. On commit 05f4d3e, before the clamp had its own well,
they gave 29.0 and 135.5 ppm/V commutating and 37.2 ppm for the 3 mV case. With plain cascodes (commit 9565bf5) they
were 105.9 and 425.3 ppm/V.

==============================  ============  ============  =========  =========
crossing                        held          commutating   VCE min    VCE max
==============================  ============  ============  =========  =========
ff, bcs, -40 C, VDD 3.6 V       0.3 ppm/V     27.2 ppm/V    0.425 V    0.771 V
ss, wcs, 125 C, VDD 3.0 V       0.0 ppm/V     133.6 ppm/V   0.507 V    0.601 V
==============================  ============  ============  =========  =========

The commutating slope misses at ss, wcs, 125 C and 3.0 V, set by the step from 1.1 to 1.0 V. VS lies at 0.854 V there,
the highest of any corner, so the lower cascode has the least drain-source voltage at OUT = 1.0 V (signoff/pending:
plan:run:crossings).

At typical and 0.3 ns of overlap, 3 mV at the sense input of XR3 gives 41.2 ppm of ratio error against 0.000 ppm
without it. The plan's budget gives 36.0 ppm for the collector charge, 4 C_C ΔV_S f / I with C_C = 0.3 pF, and 18.0 ppm
for the overlap, 4 ΔV_S t_ov f / (R_b I) with R_b = 2 kohm, together 54.0 ppm. With the regulator the offset is held at
S3 exactly, where the earlier case put 3 mV on the gate of a plain lower cascode and gave 59.0 ppm. The budget's terms
hold within 25 %, on the safe side.

The held comparison of tests/test_core_benches.py gave 1531.865 ppm from the averaged transient and 1531.865 ppm from
the operating point for mismatch seed 5 at typical, against its allowance of 5 ppm.