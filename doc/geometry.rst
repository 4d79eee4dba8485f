Geometry check
==============

The geometry check holds the drawn mirror to its floorplan where neither LVS nor the extracted simulation can. LVS drops
the shorted dummies before it matches, and signoff's extraction gives the wires of an npn13G2 no resistance, so a missing
dummy, an open guard ring or unequal emitter returns pass every signoff row (findings DR7 and DR8 of
doc/design_review.rst). ``make check-geometry`` builds the default chip and runs the check on it:

::

    python3 -m scadiv.geometry build/default/mirror.gds build/default/floorplan.json build/default/sizing.json

It prints one line for each rule, a line ``FAIL rule: ...`` for each finding, and ends with ``GEOMETRY PASS`` or
``GEOMETRY FAIL``. Exit status 1 means findings, 2 an input that can't be read (a missing file, a garbled GDS or record, a
layout that names no VSS), which is a failure too.

Inputs
------

====================================  =================================================================================
input                                 use
====================================  =================================================================================
mirror.gds                            the drawn mirror, top cell ``mirror``
floorplan.json                        sites, pitch and planned units, written by ``scadiv build`` from the floorplan
sizing.json                           input current, segment resistance and the predicted V_RE at each corner
kit layer properties                  GDS numbers of every layer by name (sg13g2.lyp of the kit's KLayout folder)
kit interconnect technology file      sheet resistance of Metal1 to Metal5 and resistance of each via cut
                                      (sg13g2_typ.itf of the kit's parasitics folder)
====================================  =================================================================================

Site (0, 0) is the lower left dummy, with its emitter window centred on the layout's origin, and the pitch is 5.80 um by
6.21 um. A unit's position is the centroid of its emitter windows (EmWind), never the instance origin.

Rules
-----

==============  ===============================================================================  ====================
rule            fails when                                                                       limit
==============  ===============================================================================  ====================
units           a unit is neither a dummy (collector, base and emitter on VSS) nor A, B or R
                (collector on CA, CB or IIN, base on IIN), its collector or base pin has no
                Cont, its emitter windows lie on different nets, or a group's emitters lie on
                more than one net
windows         an emitter window differs in size from the others, or a segment's PolyRes body
                from the other segments' bodies
segments        a segment's pin has no Cont, or its pins are not one emitter net and VSS
sites           a unit's emitter centroid lies off its site, two units share a site, or a unit   2.5 nm
                lies outside the floorplan
ring            a site of the outer ring, the four corners included, holds no dummy
neighbours      any of the eight sites around an active unit is empty
plan            a site holds another group or Nx than the floorplan, or a planned unit is not
                drawn
centroids       the emitter-window centroids of any two of A, B and R lie apart                  10 nm
moments         a second moment of B or R differs from A's (xx and yy relative to A's own, xy    1 %
                relative to the square root of A's xx times yy)
row             A's and B's segment centroids lie apart, or their second moments differ          10 nm, 1 % of A's xx
                (relative to A's xx, because the row has no height)
returns         the mean return voltage of A's and B's emitters differs by more than 0.03 % of   0.03 % of D
                D at the steepest corner of the prediction
guard           no polygon of p+ active (Activ and pSD) outside the array, or of Metal1, has a    0.15 um
                hole that holds the whole array, after the ring is shrunk by half the kit's
                least Activ width so that sides meeting at a point don't count as joined
==============  ===============================================================================  ====================

The groups are read from the metal, not from cell names. Metal1 to Metal5 and Via1 to Via4 are extracted with
klayout.db, nets take the names of the CA, CB, IIN and VSS labels, and each npn13G2 terminal is probed under the PCell's
own C and B labels on Metal1 and at the centre of every emitter window on Metal1, so that an emitter strip that has lost
its vias to the emitter plate stands on a net of its own. Cont is not extracted, but each C and B pin and each segment
pin must hold at least one Cont cut of its own cell. A segment belongs to the group whose emitter net one of its Metal1
pins reaches, and its other pin must be on VSS. Metal with a slanted edge on a return net, two nets under one label, or
a floorplan or sizing value that is not finite and positive stop the check as unreadable. R's segments are left out of the row rule, because
they set only the gain.

Return estimate
---------------

Each of the emitter nets of A and B and the VSS net becomes a resistor mesh. On every metal the grid lines run through
every edge of that net's shapes and of the via cuts that land on it, so a grid cell is either all metal or none, and two
neighbouring cells are joined by the conductance of the strip between their centres. Each via cut joins the cells above
and below it with the kit's resistance of one cut. A degeneration segment is a resistor of the sizing's segment_ohms
between two nodes, each joined to the Metal1 of its pin. Each group's current (I = 100 uA for A and B) is let in equally
at its emitter windows on Metal1, R's 200 uA at the VSS ends of its eight segments, and VSS is held at 0 V at its pin.
``make check-geometry`` passes ``--feed build/CHIP/divider.gds``, and the check then holds VSS at the divider's VSS pin,
which lies on the mirror's centre line on its Metal2 VSS bus, taken into the mirror's coordinates through the mirror's
placement in the divider. A feed layout that is missing, holds the mirror other than once or carries no VSS label stops
the check as unreadable. Without ``--feed`` the check takes the mirror's own VSS label on the left side of its guard
ring.

The mean emitter voltage of a group stands for a voltage in series with all its units, so D moves by
-(V_A - V_B)/(V_RE + n Vt). The check takes V_RE and n Vt from the prediction of sizing.json at the corner where that slope
is largest (fast_hot, 3.79 per volt), where 0.03 % of D is 79 uV.

The mesh uses the typical sheet resistances (0.110 ohm per square on Metal1, 0.088 on Metal2 to Metal5, 9 ohm a cut). The
kit's Magic extraction file gives 17 % more at its high corner, and the estimate scales with them. Cont resistance, the
p+ mesh of the substrate rings and the PCells' base and collector metal are not in the mesh, because no return current
flows through them.

Results
-------

All figures come from ``make check-geometry`` on the default chip, with the named patch applied in a copy where there is
one.

==============================  ===========  =========  ==============  =========================================
layout                          VSS held at  A - B      D from returns  other findings
==============================  ===========  =========  ==============  =========================================
as drawn                        divider pin  -6.13 uV   +0.0023 %       none; moments agree within 0.39 %
narrow_comb.patch               divider pin  -662.3 uV  +0.2504 %       none
segments_at_row_ends.patch      divider pin  +23.66 uV  -0.0089 %       row: B's xx 432 % above A's
as drawn                        mirror's     -6.1 uV    +0.0023 %       none
                                label
segments_at_row_ends.patch      mirror's     +351.5 uV  -0.133 %        row: B's xx 432 % above A's
                                label
==============================  ===========  =========  ==============  =========================================

In the narrow_comb case B's Metal4 resistor bus is 0.5 um wide where A's is 1 um. In the row-ends case B's segments
stand at both ends of the row and A's near the middle, with both centroids on the centre line. The share of each metal
is the change of A - B when that metal's sheet resistance is doubled, and it is compared with a hand calculation from
the drawn squares in tests/test_geometry.py (test_returns_against_the_drawn_squares).

=========================================  ============  ============  =======================================
share                                      hand formula  check         drawn squares
=========================================  ============  ============  =======================================
Metal4 resistor buses (combs)              153.0 uV      153.3 uV      1 um wide, fed from the Metal5 bus at
                                                                       1.7 um (A) and 143.3 um (B), 25 uA a tap
Metal1 and Metal2 on the guard's bottom    210.1 uV      205.9 uV      1.2 um of Metal1 beside 1.0 um of
side                                                                   Metal2, every segment's 25 uA to the left
=========================================  ============  ============  =======================================

Finding DR8 gave about 0.06 % of D for this layout. The combs alone give 153 uV, or 0.058 % at fast_hot, which agrees. The
VSS side adds about 206 uV with the mirror fed from its one VSS label, because B's two right-hand segments sit at the far
end of the bottom side from that pin. Fed from the divider's pin on the centre line, the VSS side takes back most of the
combs' share, and A - B falls to 23.66 uV, under the limit. That case is then caught by the row's second moment alone,
and the returns are held by the narrow_comb case, whose asymmetry lies in the wiring and not in the placement.

Planted faults
--------------

Each fault is a patch in tests/faults/ and a ``[[fault]]`` of signoff/divider.toml, which signoff applies to a copy of
the project. tests/test_geometry.py builds the dummy, guard and row-ends cases from source and edits the GDS with
klayout.db; the narrow_comb case runs as a fault only.

====================  ====================================================  ============================================
fault                 patch                                                 make check-geometry prints
====================  ====================================================  ============================================
edge_dummy            the dummy at row 0, column 7 left out of the          ring: the ring site at row 0, column 7
                      floorplan                                             holds no unit, and three missing neighbours
corner_dummy          the dummy at row 9, column 25 left out                ring: the ring site at row 9, column 25
                                                                            holds no unit, and the one diagonal
                                                                            neighbour of the A unit at row 8, column 24
guard_open            the top side of the guard ring left out               guard: not closed on Activ and pSD, and on
                                                                            Metal1; the top row's dummies lose VSS
segments_at_row_ends  B's segments at the ends of the row                   row: the second moment xx of B differs from
                      (BBRRAARRRRAARRBB)                                    A's by 432.45 %
narrow_comb           B's Metal4 resistor bus 0.5 um wide, A's 1 um         returns: -662.3 uV, +0.2504 % of D
resistor_short        one segment of A drawn and netlisted 20 % short       fails mirror_d_mean in signoff, not this
                      (l = 14.01 um)                                        check
====================  ====================================================  ============================================

The tests add a unit moved by 20 nm and by 3 nm (both fail) and by 2 nm (passes), a truncated GDS and each input missing.

Probe of the check
------------------

Copies of the built mirror were edited with klayout.db by a probe that was given only the check's rules and its
sources, and the check was run on each. Eight faults were shown, and each is now caught and has a case in
tests/test_geometry.py.

=============================================  ================================  ==========================================
case that passed or crashed                    now                               test
=============================================  ================================  ==========================================
an R emitter strip, or a dummy's, cut from     units: emitter windows on more    ``test_an_emitter_cut_from_its_plate``
its plate                                      than one net
a Cont bar removed from a unit or a segment    units or segments: no contact     ``test_a_dummy_collector_without_contact``,
pin                                                                              ``test_a_segment_without_contact``
an emitter window twice as wide, a segment 40  windows or segments: unlike the   ``test_a_wider_emitter_window``
nm narrower                                    others
a slanted Metal4 bridge meshed as its          refused as unreadable             ``test_slanted_metal_in_a_return_is_refused``
bounding boxes
guard sides that meet at a corner point        guard: not closed                 ``test_guard_sides_that_meet_at_a_point``
a segment whose VSS pin lost its vias (a       segments: not an emitter net and  ``test_a_segment_without_contact`` takes
traceback)                                     VSS; a segment of no group is     the same path
                                               left out of the estimate
NaN or zero current, resistance or V_RE in     refused as unreadable             ``test_an_unusable_value``
sizing.json
a NaN pitch, a site listed twice in            refused as unreadable             ``test_an_unusable_value``
floorplan.json
=============================================  ================================  ==========================================

The probe also found that a gap on pSD alone passes. The dummies' own pSD still covers 0.2 um of the guard's Activ
there, so the p+ stays continuous, and the check is left as it is. Refining the mesh two and three times moved A - B by
at most 0.02 uV and A's own potential by up to 20 uV, because each window's current enters a single cell. Moving the
VSS label to any other side of the ring moved A - B by at most 0.14 uV.
