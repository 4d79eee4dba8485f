Divider
=======

The divider takes 2I into IIN and delivers two currents near I at OUT3 and OUT4. The mirror (doc/mirror.rst) makes the
two group currents I_A and I_B, the steering commutates them between the outputs at the commutation rate, and the
averaged outputs then differ by D times the phase time error, as in "Dynamic Element Matching for High-Accuracy
Monolithic D/A Converters" (section "New Divider Circuit"). The locked rows in signoff/divider.limits.toml hold the
assembled cell.

Subcells
--------

=========  =========  =================================================================================
subcell    state      contents
=========  =========  =================================================================================
mirror     built      reference group R, groups A and B, rppd degeneration, dummy ring, guard ring
steering   built      switches SA3, SA4, SB3, SB4 and the stacked cascodes of OUT3 and OUT4 (doc/core.rst)
bias       built      replica leg, PMOS mirror, rppd level resistors, start-up path (doc/core.rst)
core       built      mirror, steering and bias with the switch gates SWA and SWB as pins (doc/core.rst)
clock      built      toggle flip-flop, non-overlap generator, level shifters to VDD, switch drivers
                      (doc/clock.rst)
divider    built      the core and the clock, wired and labelled (below)
=========  =========  =================================================================================

Every subcell that is not built stands in signoff/pending, and so does every locked row that needs it.

Floorplan
---------

The divider cell holds the core (doc/core.rst, "Layout of the core") and the clock, each placed once. The clock sits
right of the steering over the bias, in the column that the core leaves free above its gap rows, so the divider's box
is the core's. It keeps 2 um from every subcell of the core and 0.25 um from the core's own wiring on every layer, and
its top lies no higher than the steering's. Its ring is joined to the steering's by two Metal1 straps. SWA, SWB and VDD
leave the clock's Metal5 risers and VDD strap on three TopMetal1 runs, each one polygon that leaves its TopVia1
sideways and turns once down over the steering, 3.4 um apart, to the switch gates' lines and to the steering's VDD
track. Each regulator's output (A3, A4) is joined to its lower cascode's gate (GL3, GL4) on Metal5 inside the steering,
which is the join that the core leaves to the level above it. The placement is searched, not fixed. ``scadiv build``
tries origins beside the steering, nearest to it first, and where none is clear or the three runs find no room to land,
it places the clock over the steering with the same runs. Where neither serves, it stops with an error.

======  =========================================================================================
pin     label in the top cell
======  =========================================================================================
CLK     the clock's CLK track, Metal4
EN      the clock's EN track, Metal4
VDDL    the clock's VDDL track, Metal4
IIN     the mirror's left IIN bus, Metal5
OUT3    the drain bus of the upper cascode XU3, Metal2
OUT4    the drain bus of the upper cascode XU4, Metal2
VDD     the bias's VDD track, Metal4
VSS     the mirror's VSS bus over the lower side of its guard ring, Metal2, on the mirror's centre line
======  =========================================================================================

The VSS pin lies on the mirror's centre line, so the return currents of A and B enter the bus at one point the same
distance from each group's segments.

.. figure:: divider.png
   :width: 100 %

   The divider of the default chip, drawn by ``make picture`` (``python3 -m scadiv.picture``) from
   build/default/divider.gds with the kit's layer colours, metals, wells and actives shown. The mirror is at the
   bottom with its resistor row under it, the bias on its right, the steering over the mirror and the clock right of
   the steering over the bias.

Area
----

The locked limit on the divider is 20 000 um2. ``signoff run signoff/divider.toml`` measures every cell, and the
divider misses the limit by 14 281 um2 after three recorded attempts. The row stands in signoff/pending as unmet with
its best figure, the one below.

=============================  =========  ==========  ===============================================
part                           area, um2  budget      note
=============================  =========  ==========  ===============================================
mirror                         13 630     13 630      unit grid, dummy ring, guard ring, resistor row
steering with its regulators   8 709      2 400       117.7 by 74.0 um, in two tiers
bias                           3 007      1 600       49.98 by 60.16 um, one column
clock                          1 813      1 400       49.94 by 36.30 um, two sections
gaps and top-level wiring      7 122      900         the divider's area less the four parts
divider                        34 281     19 930      203.7 by 168.3 um, limit 20 000
=============================  =========  ==========  ===============================================

The figures come from ``signoff run signoff/divider.toml -j 6`` at commit fd63d4d. The box is set by the mirror's width
with the bias column beside it (154.2 and 49.5 um) and by the height of the mirror with its resistor row, the gap and
the steering. The four parts alone take 27 159 um2, and the mirror and the steering 22 339 um2, so the limit cannot be
met by packing the present parts. The steering's devices have a gate area of about 2 300 um2 alone, its regulators'
folding sinks XNV and XNS (W 6 um, L 40 um, three fingers) the largest of them, so its budget cannot be met with the
regulators as sized. The bias's five resistors take about 1 110 um2 of bounding box, and its four resistors in one row
need 47.1 um of width, which sets the column's width. The clock's height is mostly its two routing channels.

Attempts on the area
~~~~~~~~~~~~~~~~~~~~

1. The parts as drawn for the regulated core, with the clock placed over the steering inside the core's width: 50 429
   um2.
2. The steering compacted to 117.7 by 74.0 um (8 709 um2): each regulator's sinks laid a finger to a row beside the
   cascode columns, its PMOS over a middle channel and the shared supply devices on the centre line. The core became
   235.7 by 168.3 um (39 666 um2) and the divider 44 532 um2. It waited until the loop deck's operating point no longer
   failed on its extracted core (doc/core.rst, "Solver"), and its full run at commit 79348b4 met every core row.
3. The bias re-laid as a column 49.98 um wide (3 007 um2), its PMOS row over its NMOS and replicas and four resistors
   under its channel, and the clock re-laid in two sections 49.94 um wide (1 813 um2) and placed right of the steering
   over the bias. The core became 203.7 by 168.3 um, and the divider keeps the core's box, 34 281 um2.

The clock's matched phase wiring in the third attempt raised its phase time error to 6.2e-4 at slow_cold
(doc/clock.rst), where the one-section layout's heavier phase-2 wiring had offset the circuit's own error. The row's
limit is 1e-3 either way.

The plan's fallback is a mirror of k = 48 at V_RE = 0.30 V. The sizing mode cannot draw it yet, because the floorplan
fills whole rows and 48 units in each of A and B do not fill 8 rows. For 48 units with segments of the drawn family
(rppd 2 um wide, 21.385 um a leg, 3 bends) ``sizing.predict`` gives a three-sigma D of 0.726 % at fast_hot and 0.548 %
at typical, against the limit of 1 %. The sizing mode's plain-stack estimate of the lowest output at V_RE = 0.30 V is
1.010 V, 10 mV over the 1.0 V that the compliance row needs. That estimate does not model the regulated cascodes. On
the extracted regulated core at slow_cold the smallest HBT VCE over the compliance sweeps is 0.517 V against the 0.4 V
of vce_min (doc/core.rst, "Results"), and the reference level VS, which tracks V_RE, would rise by about 50 mV, which
comes off the cascodes' headroom at OUT = 1.0 V, where the commutating slope takes its largest steps at slow_cold. The
step is proposed here and not taken. With that mirror at about 11 000 um2, the present steering, bias and clock would
still bring the four parts alone to about 24 500 um2, so the row also needs a smaller steering.

Rules for the parts not built yet
---------------------------------

These rules come from cases found in a second reading of the plan. Each case stands in signoff/pending until the part
that it concerns is built and the named row passes.

Level shifters
   VDD and VDDL are separate supplies, and no corner of the specification pairs the highest VDD with the lowest VDDL.
   At that point the pull-down of a cross-coupled shifter keeps the current it has at VDDL = 1.08 V, while the
   cross-coupled PMOS load gains about a third between VDD = 3.0 V and 3.6 V. The hardest point is the sf MOS corner
   (slow NMOS, fast PMOS) at -40 C, VDD = 3.6 V and VDDL = 1.08 V, where a shifter needs about 22 % more pull-down width
   than at ss. The shifters are sized there, and the clock bench carries rows of the project's own at ss and at sf, both
   at -40 C, VDD = 3.6 V and VDDL = 1.08 V, that require both switch gates to toggle and print the overlap. A shifter
   that sticks holds the switches in one state, which leaves the static D (up to 0.7 %) at the outputs while every
   locked row passes.

Start-up bench
   The settling time is measured from the late IIN step, so its final value must not come from the same transient. It
   is taken from an operating point of the same deck with the switches held, as (I_A + I_B)/2, which the averaged
   output matches within a few ppm. The power-down starts at least 40 us after the IIN step, and the run fails when I3,
   averaged per period over the last 10 us before the power-down, lies more than the settling tolerance from that final
   value. A window ending soon after the IIN step, or a final value taken from the window's own end, reports a settling
   time below the 20 us limit whatever the bias does.

Output compliance with the pin
   The test mux of the pin (up to 500 ohm) drops 50 mV at 100 uA in series with the output. With the pad at 1.0 V the
   divider's output sits at 0.95 V, which is the plan's lowest usable output at slow_cold, and scaling S3 by the rppd
   factor of 1.089 raises that limit to about 0.97 V. The mux drop therefore enters the headroom budget, the mux is
   sized for it, and a row of the project's own runs the compliance bench on the pin cell with 1.0 to 2.5 V applied at
   the pad.

VSS of the mirror's resistor row
   Every degeneration segment returns 25 uA into the row's Metal2 VSS bus, which lies on the Metal1 of the guard ring.
   A single tap on that bus between the slots of the second and fifth segments (or their images) leaves A's mean return
   voltage four segment pitches of bus times 25 uA away from B's. With 0.103 ohm per square for Metal2 and 0.135 for
   Metal1 (the kit's technology LEF) that is about 96 uV on the Metal2 alone and about 50 uV with the Metal1 beside it,
   or 0.036 % and 0.019 % of D at fast_hot. The top cell therefore joins VSS to the mirror symmetrically about its
   centre line, and the geometry check estimates the returns with the bus and its actual taps.
