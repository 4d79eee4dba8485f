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
steering   not built  switches SA3, SA4, SB3, SB4 and the stacked cascodes of OUT3 and OUT4
bias       not built  replica leg, PMOS mirror, rppd level resistors, start-up path
clock      not built  toggle flip-flop, non-overlap generator, level shifters to VDD, switch drivers
divider    not built  the top cell
=========  =========  =================================================================================

Every subcell that is not built stands in signoff/pending, and so does every locked row that needs it.

Rules for the parts not built yet
---------------------------------

These rules come from cases found in a second reading of the plan. Each case stands in signoff/pending until the part
that it concerns is built and the named row passes.

Level shifters
   VDD and VDDL are separate supplies, and no corner of the specification pairs the highest VDD with the lowest VDDL.
   At that point the pull-down of a cross-coupled shifter keeps the current it has at VDDL = 1.08 V, while the
   cross-coupled PMOS load gains about 40 % between VDD = 3.0 V and 3.6 V. The shifters are therefore sized at ss,
   -40 C, VDD = 3.6 V and VDDL = 1.08 V, and the clock bench carries a row of the project's own at that point that
   requires both switch gates to toggle. A shifter that sticks holds the switches in one state, which leaves the static
   D (up to 0.7 %) at the outputs while every locked row passes.

Start-up bench
   The settling time is measured from the late IIN step, so the final value of I3 must come from a window well after
   it. The power-down starts at least 40 us after the IIN step, the final value is the mean of I3 over the last periods
   before the power-down, and the run fails when I3 still drifts by more than the settling tolerance across those
   periods. A shorter window reports a settling time below the 20 us limit whatever the bias does.

Output compliance with the pin
   The test mux of the pin (up to 500 ohm) drops 50 mV at 100 uA in series with the output. With the pad at 1.0 V the
   divider's output sits at 0.95 V, which is the plan's lowest usable output at slow_cold, and scaling S3 by the rppd
   factor of 1.089 raises that limit to about 0.97 V. The mux drop therefore enters the headroom budget, the mux is
   sized for it, and a row of the project's own runs the compliance bench on the pin cell with 1.0 to 2.5 V applied at
   the pad.
