Mirror
======

The mirror is the matched core of the divider. The input current 2I is sunk into IIN by the diode-connected reference
group R, and the groups A and B share R's base and sink about I each into CA and CB. Every group has its own rppd
emitter degeneration, sized for the same drop V_RE, so that D = I_A/I_B - 1 is set by the matching of the HBT areas
divided by the degeneration and by the matching of the resistors. The scheme is the one of "Dynamic Element Matching for
High-Accuracy Monolithic D/A Converters" (section "Practical Divider Circuit"), in which D is the static error that
commutation later averages away.

Pins
----

========  =========  ========================================================================
pin       direction  function
========  =========  ========================================================================
IIN       input      2I in, reference collectors and the shared base (about 0.93 V at typical)
CA        output     collectors of group A, about I
CB        output     collectors of group B, about I
VSS       ground     substrate, guard ring, dummies and the far ends of the degeneration
========  =========  ========================================================================

Sizing
------

The sizing mode (doc/sizing.rst) chooses the mirror from a three-sigma target of D and writes it to
``build/CHIP/sizing.json``, from which ``scadiv build`` draws it. For the default chip (2I = 200 uA, a target of 0.75 %)
it is:

=====================  ==========================================================================
V_RE                   0.25 V
A, B                   64 npn13G2 instances of Nx = 1 each, about 1.56 uA per instance
R                      32 npn13G2 instances of Nx = 4 (128 emitters, the same current density)
degeneration segment   rppd, w = 2 um, l = 17.515 um a leg, b = 3 (four legs), 9999.0 ohm in the model
A, B                   four segments in parallel each (2.50 kohm)
R                      eight segments in parallel (1.25 kohm)
dummies                68 npn13G2 of Nx = 1 with collector, base and emitter on VSS
=====================  ==========================================================================

The leg length is solved against the kit's rppd model, whose card widens the body a second time by 6 nm, so the PCell
prints about 0.3 % more on its own layout than the simulator sees. The kit's mismatch terms give 0.133 % a segment
and sigma_R = 0.0665 % for a group of four. With the degeneration factor 1 + V_RE/(n Vt) of 10.49 at typical and 7.57
at fast_hot, sigma(D) is predicted and measured as follows.

==========  =========  ===============  =======================  =======================  ================
corner      predicted  schematic,       schematic, seeds 1-300   extracted, seeds 1-300   extracted, seeds
                       seeds 1-40                                                         1-60 (signoff)
==========  =========  ===============  =======================  =======================  ================
typical     0.1887 %   0.1888 %         0.185 %, mean 0.007 %    0.206 %, mean -0.017 %   0.221 %,
                                                                                          mean -0.002 %
fast_hot    0.2473 %   0.2419 %         0.242 %, mean 0.009 %    0.273 %, mean -0.015 %   0.297 %,
                                                                                          mean 0.006 %
slow_cold                               0.149 %, mean 0.006 %    0.163 %, mean -0.018 %
==========  =========  ===============  =======================  =======================  ================

The 40-seed figures come from ``make mc-proof`` (doc/sizing.rst). The 300-seed figures come from ``signoff sim
signoff/divider.toml mirror_mismatch --corner CORNER --samples 300``, with ``--schematic`` for the schematic, run with
the bench's nodeset on the base, and every sample ran. The extracted 300-seed column is the netlist of ``make extract``,
which carries wire resistance as well as capacitance. ``make mc VIEW=extracted CORNER=CORNER FIRST_SEED=1 SAMPLES=300``
gives every seed's D within 1e-6 % of signoff's at typical and fast_hot, and ``make mc CORNER=CORNER FIRST_SEED=1
SAMPLES=300`` gives 0.1847 % and 0.2421 % on the schematic there. The 60-seed figures come from ``signoff run
signoff/divider.toml`` (the CI run of commit 9565bf5), which prints each
corner's mean plus and minus three sigma. The sizing predicts no figure at slow_cold, where the degeneration is largest in units of the thermal voltage.

Two more runs at fast_hot come from make targets. ``make mc CORNER=fast_hot FIRST_SEED=301 SAMPLES=600`` runs the seeds
301 to 900 on the schematic, one ngspice process each, and gave 0.2454 %, mean -0.0035 %. ``make op-loop`` runs the
extracted netlist (``signoff extract``) 300 times in one ngspice process, seeded once with ``setseed 20261221`` and
reset between samples, as the review's deck did. It gave 0.2509 %, mean -0.0332 %, with all 300 samples run. Both
targets refuse to give a figure when any sample fails.

The bench holds the base at 0.9 V as a nodeset. Without it the schematic lost the operating point of fast_hot seed 48
("Transient op failed, timestep too small", IIN at nan), and tests/test_mc.py keeps that case on a copy of the default
chip's schematic, with the nodeset and without. The sample at the review that failed, the 41st of the loop on the
extracted netlist of an earlier layout, could not be seen again on the present one, where the loop without the nodeset
also ran all 300 samples and gave the same figures.

The extracted netlist holds the same 244 devices as the schematic, with the same w, l and b for every segment and the
same Nx for every npn13G2. It adds postsim=1 to each segment, which lowers the model's end resistance and capacitance
but not its mismatch. The devices come in another order (the segments, then A, the dummies, R and B, where the schematic
lists R, A, B, the dummies and then the segments). ngspice draws every device's mismatch from one stream per seed in the
order of the netlist, so the same seed gives each device another value in the two netlists.

Over the seeds 1 to 300 the extracted sigma(D) lies 11 % above the schematic's at typical, 13 % at fast_hot and 9 % at
slow_cold. The order of the draws makes all of it, and the wire resistance takes about 2 % off it. The schematic's
device lines rewritten in the extraction's order and run with ``scadiv mc --netlist`` on the same seeds gave 0.2102 % at
typical and 0.2798 % at fast_hot, and the extracted netlist with its wire resistors and capacitors left out gave the
same D for every seed within 0.0003 %. Nearly all of sigma(D) comes from the difference of the mean HBT area of A and B.
The areas of every device, read from ngspice's expanded listing for each seed, show that over the seeds 1 to 300 this
difference spreads 0.93 times its expected 0.1 sqrt(2/64) in the schematic's order and 1.10 times in the extraction's.

The gap is a property of these seeds, not of the extraction. ``make mc CORNER=fast_hot FIRST_SEED=301 SAMPLES=600`` and
the same with VIEW=extracted put the extracted figure 2.7 % above the schematic's over the seeds 301 to 600 and 0.3 %
below it over 601 to 900, and over 301 to 900 the extracted netlist gave 0.2485 %, mean -0.0131 %. Eight random orders
of the schematic's devices gave 0.164 % to 0.196 % at typical over the seeds 1 to 300. The corners share their seeds,
so the three corners make one comparison, not three. Sets of 60 consecutive seeds spread by about 25 % either way, and
the seeds 1 to 60 on the extracted mirror are a high draw, on which mirror_d is met at fast_hot with 10 % of margin.

Floorplan
---------

The units sit on a grid of 26 by 10 sites with a pitch of 5.80 um by 6.21 um. At this pitch the p+ substrate rings of
neighbouring PCells coincide, so the rings of the whole array form one p+ mesh that the guard ring ties to VSS. The
plan's figures of 6.70 um by 7.11 um are the PCell's outline, which abuts without sharing. The outer ring of sites holds
the dummies, the corners included, and every active unit has all eight of its neighbours.

An R instance of Nx = 4 takes two sites. Each active row holds eight A, eight B and four R, so the three groups have the
same distribution in y. The R slots of each pair of rows that are point images of each other are chosen by
``scadiv.layout.floorplan`` so that the second moments of the emitter positions of B and R agree with those of A. A and
B alternate on a checkerboard, so each row and each column holds both. The drawn array (row 8 at the top, dummies as
dots, R as Rr):

::

    ..........................
    .BABABABARrRrRrRrBABABABA.
    .ARrBARrBABABABABARrBARrB.
    .BABRrABABARrRrBABABRrABA.
    .RrABRrABABABABABABRrABRr.
    .RrBARrBABABABABABARrBARr.
    .ABARrBABABRrRrABABARrBAB.
    .BRrABRrABABABABABRrABRrA.
    .ABABABABRrRrRrRrABABABAB.
    ..........................

The array is point-symmetric about its centre with every unit on a unit of its own group, and its mirror image about the
vertical centre line exchanges A and B. The emitter centroids of A, B and R coincide, and their second moments in x and
y agree within 0.4 %.

The degeneration segments stand in one row below the guard ring, with both terminals of each segment facing the array:

::

    A B R R B A R R R R B A R R A B

A and B exchange under the mirror about the centre line, and each of A, B and R has its centroid on that line. A and B
have the same second moment (29.25 square pitches), and their returns are congruent by construction, because each is the
mirror image of the other. The row is not point-symmetric as the plan asks. A point-symmetric order can give A and B
equal second moments too (A B R B R A R R R R A R B R B A gives 31.25 square pitches each), but it puts A's and B's
segments at different distances from wherever their buses are fed, so the returns would have to be trimmed to match.

Wiring
------

=======  =================================================================================================
layer    use
=======  =================================================================================================
Metal1   the PCells' collector and base strips, the guard ring, the resistor terminals
Metal2   the PCells' emitter plates, collector stubs up and base stubs down into the channels between rows,
         the dummies' ties to the guard ring, the VSS bus of the resistor row
Metal3   CA, CB and IIN trunks in each channel between rows, emitter pads, resistor emitter stubs
Metal4   EA, EB and ER tracks over each active row, EA, EB and ER buses over the bottom dummy row
Metal5   vertical buses over the dummy columns: CA, IIN, ER and EA on the left, their images on the right
=======  =================================================================================================

EA tracks are fed from the left bus and EB tracks from the right bus. Each group's return runs from its emitters over
its own tracks and metal5 bus to its own metal4 bus over the bottom dummy row, and from there down to each of its
segments, so no two groups share a conductor until the VSS ends of the segments. A's return is the mirror image of B's,
apart from the vertical offset of the tracks in each row and of the two metal4 buses (1.5 um). The returns are combs fed
at one end rather than stars with a wire of their own to each segment, because sixteen separate wires would need sixteen
tracks across the row. ER and IIN are fed from both sides. In odd rows A's collector trunk and emitter track take the
lower and upper places, in even rows B's do, so that CA and CB see the same neighbours. The extracted wiring capacitance
of CA and CB to the emitter nets is then 47 fF and 49 fF. The emitter nodes EA, EB and ER are internal and carry no pin.

Checks
------

================  =========================================================================================
check             result
================  =========================================================================================
geometry          passes; returns differ by 6 uV, 0.0023 % of D at fast_hot (``make check-geometry``)
drc               clean in the kit's KLayout deck
lvs               244 devices and 4 ports match
pex               1624 fF of wiring and 600 wire resistors, none in the npn13G2 cells (``make extract``)
mirror.area_um2   13 630 um2 (154.2 um by 88.4 um)
mirror_d          0.898 % at fast_hot, 0.665 % at typical, limit 1 %
mirror_d_mean     0.006 % at fast_hot, -0.002 % at typical, limit +-0.1 %
================  =========================================================================================

All results come from ``signoff run signoff/divider.toml``, which reports the worse corner of each row and writes
every corner's figure into spec/values.csv, where the typical figures are read. The mirror_d figure is the larger end of the mean plus or minus three sigma of the 60 samples, as signoff
computes a three-sigma row, so it includes the mean. LVS drops the shorted dummies before the match: it passes with one
dummy or with all of them left out of the schematic, so it can't see a missing dummy in the layout either.

The extraction gives resistance to every wire outside the npn13G2 cells. Of its 600 wire resistors, 546 lie on VSS, 22
on EA, 10 on EB and 22 on ER, and 16 more resistors of 1e15 ohm tie floating pieces along the bottom edge of the cell to
ground. It joins every terminal of a net at the transistors in one node, so the collector trunks, the base and the
emitter tracks in the array carry no resistance, and each group's 64 emitters meet in one point. A DC solve of the
extracted network with nominal segments gives 35.4 ohm from that point to the segments for A and 34.8 ohm for B, and
1.5 ohm on the VSS side of each. The added 35 ohm in series lowers sigma(D) by about 2 %, and the 0.67 ohm more on A's
side moves mean D by -0.024 % at typical and -0.025 % at fast_hot, both measured per seed against the extracted netlist
with its wires left out. That shift, 67 uV between the emitters of A and B, doesn't come from the drawn returns. Magic
puts A's joined node at the unit in row 5, column 13 and B's at the unit in row 5, column 14, which are not mirror
images about the centre line, so A's current enters its comb at another place than B's.

The geometry check (Geometry check, section Return estimate) lets each group's current in at every emitter window and
remains the judge of the array, the guard ring and the returns. It takes positions from the emitter windows (EmWind),
because the origin of an Nx = 4 instance lies 2.775 um from its emitter centroid, and on the resistor row it compares A
with B only, because R's segments set only the gain and sit closer to the centre line (13.25 square pitches against
29.25). Its return threshold follows from the degeneration. A probe of the schematic gave 0.036 % of D at typical and
0.038 % at fast_hot for 0.1 mV in series with A's resistors, which is 1/(V_RE + n Vt), so 0.03 % of D is 79 uV at
fast_hot. The mirror as drawn gives 6 uV (0.0023 %).
