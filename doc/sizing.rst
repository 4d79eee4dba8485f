Sizing
======

The sizing mode chooses the mirror of one chip from a three-sigma target of D = I_A/I_B - 1, the emitter degeneration
drop V_RE and the input current. ``scadiv size configs/CHIP.toml`` prints the sizing and writes
``build/CHIP/sizing.json``, and ``scadiv build`` draws the mirror and writes its netlist from that file alone. The
default target is 0.75 % at the worse corner of static_d, which leaves room under the 1 % limit for the scatter of a
60-sample estimate, and the default V_RE is 0.25 V.

======================  ==============================================================================
option                  meaning
======================  ==============================================================================
``--target``            three-sigma D at the worse corner, percent, above 0 and at most 1 (default 0.75)
``--v-re``              V_RE at the typical corner, 0.25 to 0.5 V (default 0.25)
``--build``             output folder (default build)
======================  ==============================================================================

A missing, zero, negative or non-numeric target, a target above the static_d limit and a V_RE outside its band stop
``scadiv size`` with a message and write nothing. A sizing that misses its target or the compliance margin is written
with the failing rows listed under ``fails``, the command exits with 1, and ``scadiv build`` refuses it.

Kit facts
---------

``scadiv.kit`` reads every figure that the sizing uses from the kit under PDK_ROOT. A missing file, a missing parameter
or a value that is not a number stops it with the file and line, and a kit other than ihp-sg13g2 is refused.

=====================================  ================================  ==============================================
fact                                   value                             read from
=====================================  ================================  ==============================================
rppd sheet resistance                  260, 234 and 286 ohm per square   cornerRES.lib, sections res_typ_mismatch,
                                                                         res_bcs_mismatch and res_wcs_mismatch
rppd width                             w + 0.006 um, then xw 0.006 um    subcircuit rppd and its res_rppd card
rppd end resistance                    35 ohm um at each end             rzspec of subcircuit rppd
rppd temperature coefficients          170e-6, 0.4e-6; ends -950e-6      tc1, tc2 and tc1rc of res_rppd
rppd mismatch                          1.5 %um; w and l 0.01 um^1.5      smm_rsh, smm_w and smm_l of res_rppd
npn13G2 area sigma                     10 % for each instance            agauss of qarea in subcircuit npn13G2
npn13G2 emission coefficient           1.018                             nf of npn13G2_NX_vbic
npn13G2 VCE range                      0.4 to 2.0 V measured, 1.6 V max  comment above npn13G2, vce_max
rppd PCell limits                      w and l 0.5 um or more, b up to   sg13g2_tech.json of the KLayout PCells
                                       100, 5 nm grid
=====================================  ================================  ==============================================

The model card's xw widens a body that the subcircuit has already widened by 6 nm, so the simulated segment is 0.3 %
below the resistance that the PCell prints on its layout (9970.6 against 10000.3 ohm for w = 2 um, l = 17.46 um, b =
3). The sizing solves the leg length against the model, so V_RE is the drop that the simulator sees. tests/test_kit.py
compares the resistance with an ngspice operating point at the three corners within 10 ppm, and the mismatch formula
below with a 1500-sample fixed-seed Monte Carlo of two segments within 6 %.

Prediction
----------

With k npn13G2 instances in each of A and B, each group's resistance made of N equal segments in parallel, and
x = V_RE/(n Vt) at the corner,

::

    sigma(D)^2 = 2 [ 0.10^2 / (k (1 + x)^2) + sigma_R^2 (x / (1 + x))^2 ]

V_RE at a corner is the group current times the segments' resistance there, from the corner's sheet resistance and the
temperature coefficients of body and ends, and n Vt is nf k T/q. sigma_R is one segment's sigma over the square root of
N. The R3 model draws the sheet resistance with 1.5 %um over the square root of the body's area, and the width and
length with 0.01 um^1.5 over the square root of the other dimension, so a segment of model width W and length L (um)
has

::

    sigma_segment^2 = (0.015^2 / (W L) + (0.01 / W)^2 / L + (0.01 / L)^2 / W) (R_body / R)^2

where the ends, which carry no mismatch, dilute it by R_body/R. For a single-unit pair at V_RE = 0.25 V over one
segment of w = 1 um, l = 40 um the formula gives 1.395 %, which tests/test_sizing.py also works out step by step from
the kit's numbers.

Choice of the mirror
--------------------

The resistors may take one eighth of the target's variance at the worse corner, so they stay well below the HBT term
while the resistor row of sixteen segments stays about as wide as the array. Every segment that holds this share is a
candidate: four segments in each of A and B and eight in R, as the resistor row is drawn, an odd number of bends so that
both terminals face the array, widths from 0.5 to 10 um in steps of 0.5 um, and the leg solved on the 5 nm grid for
4 V_RE/I.

k is the smallest count that the floorplan draws whose prediction meets the target at the worse of typical and
fast_hot, each count taken with the candidate segment of least mirror area. The floorplan draws 32 and 64 units, and
the search for R's slots grows past memory beyond two slots a side. The mirror area is estimated from the sites, the
guard ring and the resistor row, whichever is wider, and must stay within 14 900 um2, the divider's 20 000 um2 less the
plan's estimates for steering (1 600), bias (1 000), clock (1 000) and guard ring and routing (1 500). The estimate
lies within 1 % of the drawn outline at 32 and 64 units (tests/test_sizing.py). Where no count meets the target, the
sizing gives the least sigma(D) that any drawable count and segment reach within the area, and lists static_d as
failing.

The compliance margin is taken at slow_cold, where the stack below the lowest output is highest. S3 and S4 are copies
of IIN through rppd, so V_RE, VCE and the switch drop scale with the segment's resistance at slow_cold (1.089 of its
typical value). The lower cascode's saturation voltage and the upper cascode's drop are planning figures until the
steering is drawn.

=========================  =======  =========================================
term                       typical  at slow_cold
=========================  =======  =========================================
V_RE                       0.25 V   0.272 V
VCE                        0.50 V   0.545 V
switch drop                17 mV    18.5 mV (10 um switch, 2.2 V gate drive)
lower cascode Vdsat        0.10 V   0.10 V
upper cascode drop         20 mV    20 mV
lowest usable output                0.956 V against 1.0 V
=========================  =======  =========================================

A negative margin lists compliance as failing.

Default chip
------------

``scadiv size configs/default.toml`` at the commit that added this page gives:

=====================  ==============================================================
k                      64 npn13G2 of Nx = 1 in each of A and B, R 32 of Nx = 4
segment                rppd, w = 2 um, l = 17.515 um a leg, b = 3, 9999.0 ohm
segments               4 in each of A and B, 8 in R
area estimate          13 631 um2 (drawn 154.20 by 88.39 um, 13 630 um2)
=====================  ==============================================================

==========  ========  ==========  =======  ========  =======
corner      V_RE      1 + x       sigma_R  sigma(D)  3 sigma
==========  ========  ==========  =======  ========  =======
typical     0.2500 V  10.494      0.0665 % 0.1887 %  0.566 %
fast_hot    0.2296 V  7.573       0.0665 % 0.2473 %  0.742 %
==========  ========  ==========  =======  ========  =======

The static_d margin at fast_hot is 0.258 %, and the compliance margin at slow_cold is 44.5 mV. The same command prints
the trade over V_RE at the same target. Every V_RE from 0.30 V up loses the compliance margin, while k could fall to 32
from 0.40 V, where the narrower array makes a row of single-bend segments the smallest.

====  ===  ===  =======  =  ========  ==========
V_RE  k    w    l        b  3 sigma   compliance
====  ===  ===  =======  =  ========  ==========
0.25  64   2    17.515   3  0.742 %   44.5 mV
0.30  64   2    21.385   3  0.639 %   -10.0 mV
0.35  64   2    25.255   3  0.562 %   -64.5 mV
0.40  32   2    60.6     1  0.682 %   -119.0 mV
0.45  32   2    68.335   1  0.616 %   -173.4 mV
0.50  32   1.5  57.115   1  0.588 %   -227.9 mV
====  ===  ===  =======  =  ========  ==========

Monte Carlo proof
-----------------

``make mc-proof`` runs ``python3 -m scadiv mc configs/default.toml --corner typical --corner fast_hot --first-seed 1
--samples 40 --jobs 2 --proof``. Every sample is the mirror_mismatch bench on the mirror's schematic with the kit's
mismatch libraries of the corner, its temperature and supply, and ``.option seed`` set to the sample's seed, in an
ngspice run of one thread and a folder of its own. A sample that prints no single number fails the whole run, and no
figure is then given. sigma(D) is the sample standard deviation (n - 1), and the proof passes when it lies within 30 %
of the prediction at every corner.

==========  =====  =========  ========  =========  =====
corner      seeds  mean D     sigma(D)  predicted  ratio
==========  =====  =========  ========  =========  =====
typical     1-40   -0.0040 %  0.1888 %  0.1887 %   1.001
fast_hot    1-40   0.0003 %   0.2419 %  0.2473 %   0.978
==========  =====  =========  ========  =========  =====

The proof runs in every CI run after the tests.

Steering and bias
-----------------

The steering and the bias keep the sizes of doc/core.rst at 2I = 200 uA, and ``scadiv size`` writes them into
sizing.json under ``steering`` and ``bias``. At another input current every finger count of the switches, cascodes and
bias transistors, the replica count and the width of the replica and level resistors grow in proportion to it, so each
device keeps its current density (finding DR2). The start-up pull-down and injector are left as they are. A current at
which a count is not whole, or a width falls off the 5 nm grid, stops ``scadiv size`` with the name of the device.
