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

The first sizing is taken from the configuration by ``scadiv build`` and written to ``build/CHIP/sizing.json``. At the
binding point (2I = 200 uA) it is:

=====================  ==========================================================================
V_RE                   0.25 V
A, B                   64 npn13G2 instances of Nx = 1 each, about 1.56 uA per instance
R                      32 npn13G2 instances of Nx = 4 (128 emitters, the same current density)
degeneration segment   rppd, w = 2 um, l = 17.46 um a leg, b = 3 (four legs), 10.0 kohm nominal
A, B                   four segments in parallel each (2.50 kohm)
R                      eight segments in parallel (1.25 kohm)
dummies                68 npn13G2 of Nx = 1 with collector, base and emitter on VSS
=====================  ==========================================================================

The leg length is solved from the kit's rppd model (sheet resistance, width growth, bend and end terms) and agrees with
the resistance that the PCell prints on its own layout within 0.01 ohm. One segment has an effective area of 154 um2, so
the kit's mismatch terms (1.5 %um on the sheet resistance, 0.01 um^1.5 on width and length) give 0.134 % a segment and
sigma_R = 0.067 % for a group of four.

With the degeneration factor 1 + V_RE/(n Vt) of 10.5 at typical and 7.6 at fast_hot, the matching formula of the plan
predicts sigma(D) as follows.

==========  ================  ====================================  ==========================================
corner      predicted sigma   300 samples, schematic (seeds 1-300)  60 samples, extracted (signoff run)
==========  ================  ====================================  ==========================================
typical     0.189 %           0.185 %                               0.226 %, three sigma 0.70 %, mean 0.022 %
fast_hot    0.247 %           0.243 %                               0.305 %, three sigma 0.95 %, mean 0.032 %
==========  ================  ====================================  ==========================================

The 300-sample figures come from ``signoff sim signoff/divider.toml mirror_mismatch --schematic --samples 300`` at each
corner. The 60-sample figures come from ``signoff run signoff/divider.toml`` on the extracted netlist. Both runs use the
seeds 1 to 60 for their first samples, but the extracted netlist lists the devices in another order, so each seed draws
a different set of values. The 60 extracted samples fall about 25 % above the prediction at both corners. That is the
same draw scaled by each corner's sensitivity, not a second effect, and the five sets of 60 in the 300-sample run at
fast_hot spread from 0.193 % to 0.305 %. The three-sigma row mirror_d is met at fast_hot with 5 % of margin on this
draw.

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

The array is point-symmetric about its centre with every unit on a unit of its own group, and its mirror image about
the vertical centre line exchanges A and B. The emitter centroids of A, B and R coincide, and their second moments in x
and y agree within 0.4 %.

The degeneration segments stand in one row below the guard ring, with both terminals of each segment facing the array:

::

    A B R R B A R R R R B A R R A B

A and B exchange under the mirror about the centre line, and each of A, B and R has its centroid on that line. The row
is not point-symmetric as the plan asks. A point-symmetric order puts A and B at different distances from the centre, so
their second moments differ (89 against 73 square pitches for the order R A B R R B A R R A B R R B A R) and their
returns can't be drawn alike. The order above gives A and B equal second moments and returns that are mirror images.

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

EA tracks are fed from the left bus and EB tracks from the right bus, so that each group's return is the mirror image of
the other's. ER and IIN are fed from both sides. In odd rows A's collector trunk and emitter track take the lower and
upper places, in even rows B's do, so that CA and CB see the same neighbours. The extracted wiring capacitance of CA and
CB to the emitter nets is then 47 fF and 49 fF. The emitter nodes EA, EB and ER are internal and carry no pin.

Checks
------

================  =========================================================================================
check             result (``signoff run signoff/divider.toml``)
================  =========================================================================================
drc               clean in the kit's KLayout deck
lvs               244 devices and 4 ports match (dummies shorted and dropped)
pex               1651 fF of wiring capacitance; wires carry no resistance in this extraction
mirror.area_um2   13 621 um2 (154.2 um by 88.3 um)
mirror_d          0.95 % at fast_hot, 0.70 % at typical, three sigma of 60 samples, limit 1 %
mirror_d_mean     0.032 % at fast_hot, 0.022 % at typical, limit +-0.1 %
================  =========================================================================================

The extraction gives no resistance to any wire, so neither row sees an IR drop in the emitter or VSS returns. The
geometry check that estimates the return resistance of A and B from the drawn squares is not built yet and stands in
signoff/pending.
