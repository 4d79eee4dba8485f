Clock
=====

The clock subcell turns CLK, at twice the commutation rate, into the switch gates SWA and SWB of the steering. A
toggle flip-flop divides CLK by two, so each commutation phase lasts exactly one CLK period whatever the duty cycle of
CLK. A non-overlap generator makes the phases PH1 and PH2, two cross-coupled level shifters take them from VDDL to VDD,
and a NOR latch and two inverters in the VDD domain make SWA = not PH2 and SWB = not PH1. ``scadiv build`` writes its
schematic (``build/CHIP/clock.spice``) and its layout (``build/CHIP/clock.gds``).

Pins
----

========  =========  ========================================================================
pin       direction  function
========  =========  ========================================================================
CLK       input      0 to VDDL, twice fchop (2 MHz at the binding point)
EN        input      0 to VDDL; low holds the flip-flop in reset with SWA at VDD and SWB at VSS
SWA       output     gate of SA3 and SB4, 0 to VDD, high when PH2 is low
SWB       output     gate of SA4 and SB3, 0 to VDD, high when PH1 is low
VDDL      supply     1.08 to 1.32 V, the flip-flop, the non-overlap generator and the shifters' inputs
VDD       supply     3.0 to 3.6 V, the shifters, the latch and the drivers
VSS       ground     substrate, every NMOS bulk
========  =========  ========================================================================

Operation
---------

With EN low the reset holds Q high, so PH1 is high, PH2 low, SWA high and SWB low. This is the state in which the
static D is measured. With EN high the flip-flop toggles on the next rising edge of CLK and on every rising edge after
it. Q and QB feed two cross-coupled NOR gates that make PH1 and PH2, which are never high together.

Each shifter's output HxB falls quickly when its phase rises, because the pull-down is driven from VDDL against a
weak PMOS load, and rises slowly when its phase falls. The NOR latch takes H1B and H2B, so the slow rise of one of them
flips it. Both of its outputs LA and LB are low for one NOR delay at each flip, and the inverters turn that into the
overlap in which both SWA and SWB are high. The overlap is therefore formed in the VDD domain after the shifters, and
it does not depend on the skew between the two shifters.

Sizes
-----

Each size is the finger width, the length and the finger count. ``scadiv.sizing.BINDING_CLOCK`` holds them.

==================  ===========================  ===========================================================
devices             size                         reason
==================  ===========================  ===========================================================
lv NMOS             0.5 um, 0.13 um, 1           every sg13_lv gate of the flip-flop and the phases
lv PMOS             1.0 um, 0.13 um, 1
phase PMOS          1.0 um, 0.13 um, 2           the series pair of each non-overlap NOR
shifter pull-down   1.0 um, 0.45 um, 10          2.9 times the 3.4 um with which a shifter flips on time at
                                                 sf, -40 C, VDD 3.6 V, VDDL 1.08 V
shifter load        1.0 um, 0.4 um, 1
latch NMOS          1.0 um, 0.45 um, 1
latch PMOS          1.0 um, 0.4 um, 6            the series pair that sets the overlap
driver NMOS         1.0 um, 0.45 um, 2           each gate drives two 10 um switches and its wiring
driver PMOS         1.0 um, 0.4 um, 4
==================  ===========================  ===========================================================

A first sizing with a 6 um pull-down and a latch PMOS of 2 um gave 0.22 to 0.27 ns of overlap on the schematic, but
0.36 to 0.52 ns and a phase time error of -2.1e-3 at sf on the extracted cell (``signoff sim signoff/divider.toml
clock``), so the pull-down and the latch PMOS were widened to the sizes above.

The shifter widths come from schematic runs of the whole clock at -40 C, VDD 3.6 V and VDDL 1.08 V with the pull-down
swept and six fingers kept. At sf a pull-down of 2.8 to 3.1 um sticks, 3.2 to 3.3 um flips a phase late and 3.4 um
flips on time. At ss 3.0 to 3.05 um flips a phase late and 3.1 um flips on time. These runs were made on scratch decks
that are not in the repository. A lone shifter with ideal inputs flipped at sf from 3.6 to 3.8 um, so the 4.52 um
that finding M1 of doc/design_review.rst gives for sf did not come out in these runs.

Layout
------

The cell is two sections stacked in one p+ ring, each a PMOS row over an NMOS row facing its own routing channel, so
that it is under 50 um wide and fits the column beside the steering (doc/divider.rst, "Floorplan"). The upper section
holds the sg13_lv logic, its PMOS in a VDDL NWell with two ntap1 ties, and the NMOS of the two switch drivers. The
lower section holds the sg13_hv PMOS in a VDD NWell with its ties, under one ThickGateOx shape, over the shifters'
pull-downs and the latch. Every terminal is led on Metal3 to a Metal4 track of its net, and nets whose spans allow share
a track row. The NMOS sources on VSS go down on Metal2 to the ring's lower side or to a contacted p+ bar across the ring
between the sections. The eight nets used in both sections (SWA, SWB, LA, LB, PH1, PH2, PH1B and PH2B) join on Metal5
risers 0.62 um wide. SWA and SWB, and LA and LB, rise at the same offsets from their drivers, and each net of the two
phases carries the same length of Metal4 track and Metal5 riser as its partner. A Metal5 strap from the VDD track at its
far end from the risers, and the SWA and SWB risers, take the divider's TopVia1. ``scadiv.layout.channel`` routes the
channels, and the bias uses the same router.

=========  ====================================  ============================================
check      clock                                 run
=========  ====================================  ============================================
drc        clean                                 signoff run signoff/divider.toml -j 6 at
                                                 commit fd63d4d
lvs        58 devices, 7 ports
pex        310 fF of wiring, 765 wire resistors
area       1 813 um2 (49.94 by 36.30 um)
=========  ====================================  ============================================

The plan budgets 1 400 um2 for the clock. Most of the cell's height is its two routing channels, of 13 and 12 track
rows, and the layout keeps a separate pair of buses for every device, which neighbours could share. The one-section
layout was 97.56 by 19.15 um (1 868 um2).

Bench
-----

benches/clock.sp runs the extracted cell from a CLK of 0 to VDDL at twice fchop with 100 ps edges. Each of SWA and SWB
drives the gates of two sg13_hv_nmos switches of w 10 um, l 0.45 um and two fingers, with drain and source at 0.8 V,
and 20 fF of wiring. EN is high for ten CLK periods and then low for three. The deck runs at trtol 1, so that the
truncation-error control resolves every edge, with steps of at most 1 ns between them. On the extracted cell of the
earlier one-section layout at typical this gave overlaps of 0.2178 and 0.2243 ns and a phase time error of 1.56e-4 in
25 s, against 0.2182 and 0.2265 ns and 1.40e-4 with steps of at most 10 ps (36 minutes) and 0.2166 and 0.2233 ns and
1.34e-4 with the earlier steps of at most 50 ps (399 s), wall times on a shared machine, each run by ngspice on the
deck of ``signoff sim signoff/divider.toml clock --corner typical``. ``python3 -m scadiv.clock_figures`` (the bench's
post script) takes the figures over the eight whole CLK periods after the first two. A gate counts as on above 1.585 V,
which is the 0.8 V of the switch source plus the 0.785 V threshold that the kit's model gives the switch at that source
level (an operating point at typical). The overlap of each commutation is the outgoing gate's fall through that level
less the incoming gate's rise, so a gap reads negative. The phase time error is the time for which SWA is on less the
time for which SWB is, over their sum. A gate that does not cross the level as often as the periods require prints only
the count of commutations, on which clock_toggle fails, and no overlap or phase figure, so those rows fail too.

=================  ===========  ===========  =====================  ===========  ======================
corner             overlap, ns  overlap, ns  phase time error       VDDL, uA     VDD, uA
                   smallest     largest
=================  ===========  ===========  =====================  ===========  ======================
typical            0.213        0.225        3.4e-4                 0.59         1.91
slow_cold          0.213        0.225        6.2e-4                 0.52         1.76
fast_hot           0.231        0.243        2.2e-4                 0.80         2.14
ss_shifter         0.244        0.246        5.7e-4                 0.53         2.28
sf_shifter         0.209        0.211        3.9e-4                 0.53         2.49
limit              0.1          0.5          1e-3 either way
=================  ===========  ===========  =====================  ===========  ======================

The shifter points ss_shifter and sf_shifter run at -40 C with VDD at 3.6 V and VDDL at 1.08 V. The figures come from
``signoff run signoff/divider.toml -j 6`` at commit fd63d4d, on the cell extracted with wire resistance, and are the
bench's post script's output in each corner's post.log. With EN low, SWA sits at VDD and SWB below 0.1 mV at every
corner. Both gates commutate eight times in the eight periods at the two shifter points, which the row clock_toggle
requires. The phase time error of the two-section layout is two to five times that of the one-section layout (1.6e-4,
1.8e-4, 1.2e-4, 1.2e-4 and 9.0e-5 in the CI run of commit 9565bf5). The schematic gives 1.3e-4 to 3.0e-4 by itself
(``signoff sim`` with ``--schematic``). The one-section layout carried 3.6 to 5.9 fF more wiring on PH2, PH2B and H2
than on their phase-1 partners, which offset part of the circuit's own error, and the two-section layout wires each
pair alike. Variants of the two-section wiring gave 6.2e-4 to 1.08e-3 in ``signoff sim`` runs that were not kept, and
the one drawn is the best of them.

Two planted faults cover the cell. tests/faults/shifter_weak.patch cuts both shifter pull-downs to 3.09 um in six
fingers and must fail clock_toggle, and tests/faults/overlap_latch_cut.patch feeds each latch NOR its own shifter
input twice and must fail clock_overlap_min.

Not run
-------

No Monte Carlo of the clock, no fs corner, no power-up order of VDD against VDDL, and no EN edge that coincides with a
CLK edge were run. The shifters' rising edge is not compared with a hand estimate.

tests/test_clock_delay.py compares two delays at typical, from the drawn widths, with hand estimates. The first is that
of one switch driver with the bench's load. Each edge is estimated as C (VDD/2) / I, with C the 56.2 fF that the load
and the driver's own drains take from 0 to VDD, and I the mean on-current at VDS of VDD and VDD/2. The simulation gives
217.1 ps for both edges together and the estimate 190.0 ps, inside the test's 30 %. The estimate puts the rising edge
slower and the simulation the falling one, so the edges are compared only as a sum. The second is the fall of a
shifter's H1B after PH1 rises, estimated as C (VDD/2) / (I_down - I_up), with C the 18.9 fF of the node, I_down the
pull-down's mean current at a gate of VDDL and I_up the load's against it. The simulation gives 81.3 ps and the estimate
63.8 ps, again inside 30 %.