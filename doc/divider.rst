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
2 um over the steering's ring, inside the core's width, and its ring is joined to the steering's by two Metal1 straps.
SWA, SWB and VDD leave the clock's Metal4 channel on three TopMetal1 columns, 3.4 um apart, that run down over the
steering to the switch gates' lines and to the steering's VDD track. Each regulator's output (A3, A4) is joined to its
lower cascode's gate (GL3, GL4) on Metal5 inside the steering, which is the join that the core leaves to the level
above it. The placement is searched, not fixed: ``scadiv build`` moves the clock along the steering until the three
columns find room to land, and stops with an error where none does.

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
   bottom with its resistor row under it, the bias on its right, the steering over both and the clock over the
   steering's left half.

Area
----

The locked limit on the divider is 20 000 um2. ``signoff run signoff/divider.toml`` measures every cell, and the
divider misses the limit by 30 429 um2. The row stands in signoff/pending with the figure below.

=============================  =========  ==========  ===============================================
part                           area, um2  budget      note
=============================  =========  ==========  ===============================================
mirror                         13 630     13 630      unit grid, dummy ring, guard ring, resistor row
steering with its regulators   14 746     2 400       292.9 by 50.35 um, wider than the mirror
bias                           4 738      1 600
clock                          1 868      1 400
gaps and top-level wiring      15 447     900         the divider's area less the four parts
divider                        50 429     19 930      limit 20 000
=============================  =========  ==========  ===============================================

The figures come from ``signoff run signoff/divider.toml --only drc,lvs,pex`` on the build of the commit that adds the
divider cell. The steering sets the divider's width: its regulators lie beside the cascode columns, and each regulator's
folding sinks XNV and XNS (W 6 um, L 40 um, three fingers) are laid with their 40 um gates along the row. The gate area
of the steering's devices alone is about 2 300 um2, so its budget cannot be met with the regulators as sized.

Attempts on the area
~~~~~~~~~~~~~~~~~~~~

1. The parts as drawn for the regulated core, with the clock placed over the steering inside the core's width:
   50 429 um2.
2. The steering compacted to 117.7 by 74.0 um (8 709 um2): each regulator's sinks laid a finger to a row beside the
   cascode columns, its PMOS over a middle channel and the shared supply devices on the centre line. With it the core
   is 235.7 by 168.3 um (39 666 um2) and the divider 44 532 um2, and DRC, LVS and pex of every cell pass (``signoff run
   signoff/divider.toml --only drc,lvs,pex`` on a trial merge with the divider cell). It is not taken: in a full
   ``signoff run`` of the compacted core the loop bench's operating point at typical with both outputs at 1.0 V failed,
   so core_loop_phase_margin and core_loop_gain gave no value there. With vntol at 1 uV that operating point, and the
   one at 1.75 V, stopped with every node at NaN. The bench's operating point is the open item plan:bench:loop_op of
   signoff/pending, and the compacted steering waits for it.

The third step is not taken either. The clock would sit beside the steering over the bias, where a region of about 104
by 80 um is free once the steering is compacted, so the divider would keep the core's box of 39 666 um2. Its SWA, SWB
and VDD would then reach the steering on TopMetal1 runs that turn a corner, at 3.4 um pitch.

The plan's fallback is a mirror of k = 48 at V_RE = 0.30 V. The sizing mode cannot draw it yet, because the floorplan
fills whole rows and 48 units in each of A and B do not fill 8 rows. For 48 units with segments of the drawn family
(rppd 2 um wide, 21.385 um a leg, 3 bends) ``sizing.predict`` gives a three-sigma D of 0.726 % at fast_hot and 0.548 %
at typical, against the limit of 1 %. The sizing mode's plain-stack estimate of the lowest output at V_RE = 0.30 V is
1.010 V, 10 mV over the 1.0 V that the compliance row needs. That estimate does not model the regulated cascodes. On the
extracted regulated core at slow_cold the smallest HBT VCE over the compliance sweeps is 0.518 V against the 0.4 V of
vce_min (doc/core.rst, "Results"), and the reference level VS, which tracks V_RE, would rise by about 50 mV, which comes
off the cascodes' headroom at OUT = 1.0 V, where the commutating slope already takes its largest steps. The step is
proposed here and not taken.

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
