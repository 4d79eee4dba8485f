Design review
=============

This table follows every finding against the divider's plan to the test or run that covers it. The findings DR1 to DR8
come from "Design review of the divider plan" (its findings table), the cases S1 to S3 from a second reading of the plan
and the specification, and the findings M1 onwards from the review of the mirror as now planned (doc/mirror.rst) and of
the rules in doc/divider.rst, which was made from those documents and the specification alone. Where no test or run
covers a finding yet, the row says so, and the item stands in signoff/pending.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 8 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The compliance row was to be measured with the switches held, but the cell commutates.
     - Typical, OUT4 at 1.75 V, OUT3 stepped from 1.0 to 1.1 V: S3 moves 21.6 mV/V and the averaged I3 slope is 70 ppm/V
       with no overlap, 250 ppm/V with 1 ns and 485 ppm/V with 2 ns, against 100 ppm/V.
     - high
     - Lower cascodes of 400 um2 or more with L of 2 um or more, overlap held to 0.1 to 0.5 ns, and a commutating
       staircase in the compliance bench.
     - In part, and missed. The core has lower cascodes of 640 um2 with L of 2 um, and core_compliance steps OUT3
       while commutating at 0.3 ns of overlap on the extracted core in ``signoff run`` (doc/core.rst). Held it stays
       below 7.1 ppm/V, commutating it gives 190.6, 270.8 and 150.4 ppm/V at typical, slow_cold and fast_hot (120.4 on
       the schematic at typical), set by the step from 1.0 to 1.1 V (signoff/pending: divider:spec:core_compliance).
       The clock's overlap is held to 0.195 to 0.244 ns by clock_overlap_min and clock_overlap_max. The divider's bench
       is not built.
   * - DR2
     - An input current far from 200 uA breaks compliance, and sign-off only sees 200 uA.
     - 2I = 1 mA with switches and cascodes left at their 200 uA size: switch drop 87 to 100 mV, VCE 0.30 V at fast_hot,
       slope 127, 140 and 291 ppm/V at the three corners.
     - high
     - Sizing scales every device at constant current density, and the configuration accepts only the band that has a
       recorded variant run, the binding point alone at first.
     - In part. tests/test_config.py refuses an input current or commutation rate 1 ppm outside the binding point and
       accepts it exactly there. ``scadiv.sizing`` scales the finger counts of the switches, cascodes and bias
       transistors, the replica count and the widths of the bias resistors with the input current, and refuses a
       current at which a count is not whole (tests/test_sizing.py). No variant run exists.
   * - DR3
     - The ratio budget missed the two ways in which a lower-cascode offset becomes ratio error.
     - 1 mV on one lower cascode gives 5.5, 18.5 and 38.5 ppm at 0, 1 and 2 ns of overlap.
     - medium
     - Both terms in the budget, lower cascodes sized for 0.5 mV sigma, overlap bounded.
     - In part. On the core's schematic, ``make crossings`` gives 59.1 ppm for 3 mV on the gate of one lower cascode at
       0.3 ns, against 54.0 ppm from the two budget terms (doc/core.rst, run at ac56289). On the extracted core
       core_ratio gives 4.2 to 6.5 ppm at 0.1, 0.3 and 0.5 ns at the three corners and core_ratio_mismatch at most
       17.4 ppm over 6 samples at typical and slow_cold. The overlap is bounded by the clock's rows clock_overlap_min
       and clock_overlap_max (doc/clock.rst). The divider's ratio bench is not built.
   * - DR4
     - Mismatch rows were sampled only at typical, where the margin is widest.
     - At fast_hot, V_RE of 0.276 V and n Vt of 35 mV give a three-sigma D of 0.88 % with k = 32 at 0.30 V.
     - medium
     - static_d and static_d_mean at typical and fast_hot with 60 samples, k sized at fast_hot.
     - In part. The mirror rows mirror_d and mirror_d_mean run 60 samples at typical and fast_hot on the extracted mirror
       in ``signoff run signoff/divider.toml`` (0.95 % three sigma at fast_hot). The sizing mode sizes k at the worse of
       typical and fast_hot (doc/sizing.rst, tests/test_sizing.py), and ``make mc-proof`` holds its prediction to a
       40-sample fixed-seed Monte Carlo at both corners within 30 % in every CI run (0.978 at fast_hot, 1.001 at
       typical). The locked rows on the divider are not built.
   * - DR5
     - The S3 and S4 bias moves with the rppd corner, so VCE fell below the model's 0.4 V.
     - fast_hot: VCE 0.406 V, and 0.391 V at ff with bcs at -40 C.
     - medium
     - V_RE of 0.25 V with VCE near 0.5 V, and the locked row vce_min.
     - In part. On the extracted core the smallest HBT VCE is 0.445 V at fast_hot (core_vce_min, edges included). On
       the core's schematic it is 0.413 V at ff with bcs at -40 C and 0.510 V at ss with wcs at 125 C and 3.0 V
       (``make crossings`` at ac56289, doc/core.rst). The divider's bench is not built.
   * - DR6
     - The start-up VCE row could not fail with the outputs at 1.75 V.
     - S3 can't rise above OUT, so VCE stays at 1.42 to 1.48 V whatever G1 does.
     - medium
     - Start-up bench with the outputs at 2.5 V, IIN 10 us late, and a power-down.
     - In part. core_startup on the extracted core, with the outputs at 2.5 V, IIN 10 us late and the supplies ramped
       down 40 us after it, gives a largest VCE of 1.414 V at fast_hot, and the fault startup_strong (the injector three
       times as strong) raises it to 2.04 V and fails core_vce_startup in ``signoff run`` (doc/core.rst). The
       divider's bench is not built.
   * - DR7
     - The geometry check missed a removed corner dummy.
     - The corner sites touch active units only diagonally, and LVS drops dummies.
     - medium
     - Every ring site is checked, corners included, and each active unit needs all eight neighbours.
     - Covered. ``make check-geometry`` (doc/geometry.rst) checks every ring site, the corners included, and all eight
       neighbours of each active unit on the drawn GDS. The faults edge_dummy, corner_dummy and guard_open of
       signoff/divider.toml each fail it in ``signoff run``, and tests/test_geometry.py fails the same cases built from
       source and passes the intact mirror.
   * - DR8
     - Systematic D made by the layout is invisible to the extracted simulation.
     - Signoff's extraction gives npn13G2 wires no resistance. B's segments moved to the ends of their row with the
       centroid kept give about 0.06 % of D and pass every planned check.
     - medium
     - Returns drawn mirror-equal, second moments compared, return resistance estimated from the drawn squares, 60
       samples for the mean.
     - Covered. The geometry check compares second moments and estimates the returns from the drawn metal
       (doc/geometry.rst). Fed from the mirror's own label, the segments_at_row_ends fault (then named unequal_returns)
       gives -0.133 % of D and fails it, while
       ``signoff run`` on the same patch passes (mirror_d 0.901 %, mirror_d_mean 0.057 %). The comb share of that
       estimate, 153 uV, is the 0.06 % of this finding, and the VSS side adds 206 uV. tests/test_geometry.py compares
       both shares with a hand calculation from the drawn squares. With the divider's own VSS pin on the centre line
       the same case gives 23.66 uV, -0.0089 % of D, and fails the check on the row's second moment alone.

Second reading of the plan
--------------------------

Each case was found by reading the plan and the specification. None of the three parts that they concern is built, so
none was simulated. The rule of each is written into doc/divider.rst ("Rules for the parts not built yet").

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 8 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - No corner pairs a high VDD with a low VDDL, where a level shifter can stick.
     - ss, -40 C, VDDL 1.08 V, VDD 3.6 V: a pull-down six times the load's width sinks about 228 uA while the load
       grows from 170 uA at 3.0 V to about 240 uA. A stuck shifter leaves the static D (up to 0.7 %) at the outputs, and
       every locked row still passes.
     - high
     - Size the shifters at that point, and give the clock bench a row of the project's own there that needs both gates
       to toggle.
     - Covered. The clock's shifters have 10 um pull-downs, and clock_toggle needs eight commutations of both gates in
       eight CLK periods at ss and at sf, both at -40 C, VDD 3.6 V and VDDL 1.08 V, on the extracted cell (doc/clock.rst).
       The fault shifter_weak, pull-downs of 3.09 um, must fail it in ``signoff run``.
   * - S2
     - The start-up run ends too soon after the IIN step for the settling row to fail.
     - Supplies ramped in 1 us, IIN at about 11 us and a run of 25 us leave 14 us, so the printed settling time stays
       under the 20 us limit. A bias tail of 10 % with a 10 us time constant needs 46 us to come within 0.1 %.
     - medium
     - Power-down 40 us or more after the IIN step, final value from the last periods before it, and a failed run
       when I3 still drifts there.
     - Covered on the core. core_startup powers down 40 us after the IIN step, and a run whose last 10 us before the
       power-down lie outside 0.1 % of the final value reports the whole window as its settling time (doc/core.rst).
       The divider's bench is not built.
   * - S3
     - The test mux uses up the output headroom at 1.0 V, and no pin row measures it.
     - 500 ohm at 100 uA drops 50 mV, so the divider output sits at 0.95 V with the pad at 1.0 V, the lowest usable
       output at slow_cold, which the rppd factor of 1.089 raises to about 0.97 V.
     - medium
     - The mux drop in the headroom budget, the mux sized for it, and a row that runs the compliance bench on the pin
       cell from the pad.
     - Nothing yet. The pin is not built (signoff/pending: pin:spec:compliance_at_pad).

Review of the mirror as planned now
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 8 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The level-shifter rule sized the shifters at ss, but sf is harder.
     - At -40 C, VDD 3.6 V and VDDL 1.08 V a shifter with W 1 um, L 0.4 um loads needs 3.71 um of pull-down at ss and
       4.52 um at sf. A 4.0 um pull-down flips at ss and sticks at sf, also at VDD 3.3 V.
     - high
     - The rule in doc/divider.rst now sizes the shifters at sf and asks for toggle rows at ss and sf.
     - Covered, with other widths. Schematic runs of the whole clock at that point stick at sf with 2.8 to 3.1 um of
       pull-down, flip a phase late with 3.2 to 3.3 um and on time from 3.4 um, and flip on time at ss from 3.1 um. A
       lone shifter with ideal inputs flipped at sf from 3.6 to 3.8 um, so the 4.52 um of the finding did not come out.
       The pull-downs are 10 um, clock_toggle runs at ss and sf, and the fault shifter_weak (3.09 um) must fail it
       (doc/clock.rst).
   * - M2
     - The start-up rule took its final value from the end of its own window, so a slow tail passed.
     - I3 = I(1 + 0.5 exp(-t/2 us) + 0.01 exp(-t/200 us)) drifts 0.016 % over the last five periods before 40 us, is
       0.83 % high there, and settles to 0.1 % only after 461 us, yet the rule reports 17 us.
     - medium
     - The final value comes from a held-switch operating point of the same deck, (I_A + I_B)/2.
     - In part. core_startup takes its final value as (I_A + I_B)/2 from a held run of the same deck, which reaches the
       operating point from zero because the extracted core has no Newton start (doc/core.rst). No test feeds this
       waveform to the figure yet (signoff/pending: plan:rule:startup_window).
   * - M3
     - doc/mirror.rst called the high 60-sample sigma a draw of the seeds without showing it.
     - The extracted sigma was 24 % above the prediction at fast_hot. For 60 Gaussian samples that is a 0.6 % tail.
     - medium
     - The same deck was run with 900 seeds on the schematic and on the extracted netlist of the earlier leg length of
       17.46 um (0.245 % and 0.264 % at fast_hot, against 0.247 % predicted), by a script that is not in the repository.
       Those figures are taken out of doc/mirror.rst. For the mirror as now sized, ``make mc CORNER=fast_hot
       FIRST_SEED=301 SAMPLES=600`` gives 0.2454 % on the schematic over the seeds 301 to 900. On the netlist
       extracted with wire resistance ``make op-loop`` gives 0.2509 % over 300 samples of one seeded process, and
       signoff gives 0.2731 % over the seeds 1 to 300, against 0.2473 % predicted. The gap between the two netlists
       under the same seeds comes from the order of the draws (doc/mirror.rst).
     - The runs named in doc/mirror.rst ("Sizing").
   * - M4
     - The plan's conversion of a return difference into D (0.33 V) is 20 to 25 % short.
     - 0.1 mV in series with A's resistors gives 0.036 % of D at typical and 0.038 % at fast_hot (operating point of
       the schematic), so a 0.1 mV threshold lets 0.038 % through against a budget of 0.03 %.
     - medium
     - The geometry check takes 0.08 mV for 0.03 % of D, from this sensitivity.
     - Covered. The geometry check takes 1/(V_RE + n Vt) from the sizing's prediction at the steepest corner, 79 uV for
       0.03 % of D at fast_hot (doc/geometry.rst), and tests/test_geometry.py holds the limit at 78 and 80 uV.
   * - M5
     - A VSS tap off the centre of the resistor row's bus leaves A's and B's returns unequal.
     - A single tap between the slots of the second and fifth segments gives four segment pitches of bus at 25 uA,
       about 96 uV on the Metal2 alone and 50 uV with the guard ring's Metal1 beside it (0.036 % and 0.019 % of D at
       fast_hot).
     - medium
     - The top cell joins VSS symmetrically (doc/divider.rst), and the geometry check includes the bus and its taps.
     - Covered. The divider's VSS pin lies on the mirror's centre line on its Metal2 VSS bus (doc/divider.rst,
       "Floorplan"), and ``make check-geometry`` estimates the returns from that pin (``--feed``, doc/geometry.rst):
       -6.13 uV, +0.0023 % of D at fast_hot as drawn. Because A's and B's segments alternate about the centre line, a
       tap anywhere on the bus moves both returns alike; the mirror's own label at the left side of its guard ring gave
       -6.1 uV. The narrow_comb fault (B's resistor bus half as wide) fails the check on the returns.
   * - M6
     - The plan's centroid and moment test can't judge the resistor row as now drawn.
     - Applied to all groups it fails a good row, because R sits nearer the centre (13.25 against 29.25 square pitches).
       Left out, nothing catches B's segments moved to the row ends (49.25 against 29.25).
     - medium
     - On the row the check compares A with B only, centroid, second moment and the exchange under the mirror.
     - Covered. The segments_at_row_ends fault moves B's segments to the row ends, and the check fails it on the
       row's second moment (432 % apart). Fed from the divider's pin its returns differ by 23.66 uV only, so the row
       rule is the one that catches it (doc/geometry.rst, "Results").
   * - M7
     - The mirror_d figure is the mean plus three sigma, not three sigma alone.
     - 0.032 + 3 x 0.305 = 0.948 % is the figure at fast_hot, where three sigma alone is 0.915 %.
     - low
     - None. Signoff forms the figure for every three-sigma row, the locked static_d included, and its reading includes
       the mean. doc/mirror.rst now says how the figure is formed.
     - Not applicable.
   * - M8
     - The LVS count of 244 devices includes the 68 dummies, so it was unclear whether LVS drops them.
     - Not a failure of the design.
     - low
     - LVS was run with one dummy and with all dummies left out of the schematic, and passed both times, so the dummies
       are dropped. doc/mirror.rst says so.
     - The two LVS runs named in doc/mirror.rst ("Checks").
   * - M9
     - The origin of an Nx = 4 instance lies 2.775 um from its emitter centroid.
     - A check that took instance origins would misplace R by that much against a 10 nm limit.
     - low
     - The geometry check takes positions from the emitter windows. scadiv.layout.floorplan already computes its
       moments from emitter positions.
     - In part. tests/test_floorplan.py and tests/test_mirror_layout.py use emitter positions. The geometry check is not
       built.
   * - M10
     - doc/mirror.rst claimed that no point-symmetric order gives A and B equal second moments.
     - A B R B R A R R R R A R B R B A is point-symmetric with 31.25 square pitches for each.
     - low
     - The claim was corrected. The mirror-exchanged order is kept because it makes the returns congruent without
       trimming.
     - Not applicable.

Review of the regulated cascodes
--------------------------------

The findings DR9 to DR13 come from "Design review of the divider plan" ("Review of the regulated cascodes"). The
regulated lower cascodes are built (doc/core.rst, "Regulators"), and every finding has its row.

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 8 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - DR9
     - CI's time cannot take the change.
     - CI took 74 minutes on two cores at commit e6c5d1b, with extraction of capacitance only.
     - high
     - The held part of the compliance bench is two DC sweeps, or where a sweep fails a transient with steps of up
       to 200 ns, in place of 128 us of Gear transient at steps of 10 ns, the commutating
       compliance transient starts from an operating point, the ratio bench settles three periods in place of six, the
       clock bench takes steps of up to 1 ns with trtol 1, the start-up bench steps of up to 10 ns, and targets that
       read the chip no longer build it again after ``make all`` (doc/core.rst, doc/clock.rst).
     - Covered. A clean-clone CI run of commit 6cebe2f under ``taskset -c 0,1`` took 33 min 11 s (README, "CI"),
       against 63 min 44 s for commit d63f2ba. The loop bench at typical and 1.0 V took 84 s and a ratio run 31 to
       39 s, because every deck runs on one OpenMP thread and the decks of the core on KLU (doc/core.rst, "Solver").
   * - DR10
     - An amplifier offset of 0.5 mV sigma does not fit the steering's area.
     - The kit's delvto of 4.5 mV um for sg13_hv_pmos needs 162 to 324 um2 for each input device at 0.5 mV; the overlap
       term of the ratio budget was added up as 15 ppm where it is 21 ppm.
     - medium
     - Each regulator is sized for 0.8 mV sigma: pair devices of 160 um2, long folding sinks and small mirror loads
       (doc/core.rst, "Regulators"). The budget carries 61 ppm of collector charge and 34 ppm of overlap at three
       sigma.
     - The rows regulator3_offset and regulator4_offset hold sigma(S3 - VS) and sigma(S4 - VS) at 0.8 mV over 60
       fixed-seed samples of the extracted steering in ``signoff run``, and core_ratio_mismatch holds the ratio under
       mismatch. ``make crossings`` puts 3 mV in series with one regulator's input and compares the ratio error with the
       budget's two terms (doc/core.rst, "Runs outside CI").
   * - DR11
     - The loop bench cannot break the loop on the extracted netlist.
     - The amplifier's output is an inner net, and with R-C extraction it is a chain of pieces that a deck cannot split,
       so a phase-margin row could not run.
     - medium
     - The regulator's output (A3, A4) and the lower cascode's gate (GL3, GL4) are separate ports of the steering and of
       the core, and every deck and the divider join them. The loop bench (scadiv/loop.py, benches/loop.sp) breaks each
       loop there with Tian's voltage and current injections.
     - The rows core_loop_phase_margin and core_loop_gain at OUT = 1.0, 1.75 and 2.5 V and three corners on the
       extracted core in ``signoff run``. tests/test_loop.py compares the bench once with an open-loop ac of the
       schematic broken at the regulator's sense input at typical and OUT = 1.0 V (65.95 against 65.94 degrees, 80.43
       against 80.77 dB), and checks Tian's combination against a hand-built loop.
   * - DR12
     - A held sweep can land on the bias's collapsed equilibrium.
     - Slow_cold with V_RE = 0.30 V and lower cascodes of 80/1 um: the DC sweep found I3 = 19 uA with the start-up
       already off.
     - medium
     - Each held sweep starts from the levels of a power-up transient, the bias nodes included, and every held point
       fails where I3 + I4 lies more than 2 % from IIN (scadiv/compliance.py).
     - tests/test_compliance.py feeds the guard a sweep of the extracted core with one point at the collapsed state
       and requires the failure. The compliance bench runs at slow_cold in ``signoff run``.
   * - DR13
     - 40 dB of amplifier gain is not 40 dB of loop gain at S3.
     - Near triode the loop gain at S3 is A gm/(gm + gds + gmb): at slow_cold with a gain of 100, S3 moved 0.49 mV/V
       with an 80/1 lower cascode and 1.04 mV/V with 20/0.5.
     - low
     - The loop bench measures the whole loop through the lower cascode, so its gain is the loop gain at S3, and the
       hold bench gives the movement of S3 for a step of its output from 1.0 to 1.1 V.
     - The rows core_loop_gain (40 dB or more, OUT = 1.0 V at slow_cold included) and core_s3_movement (1 mV/V or
       less for a step from 1.0 to 1.1 V, benches/hold.sp) in ``signoff run``. The planted fault regulator_bypassed
       (XL3's gate on G1) must fail the movement row. tests/test_loop.py compares the hold bench's transient with the
       difference of two operating points with XL3's gate on G1 at typical (17.735 against 17.739 mV/V).

Review of the regulators as built
---------------------------------

The regulators as built were examined against the specification and the plan from their description and schematics
alone, with short ngspice probes of the core's schematic at the three corners, by a review that had no part in their
design. The findings, with the commit of the design they were found on (05f4d3e), follow.

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 8 20 22

   * - id
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - RG1
     - The clamp XK did not hold the regulator's output near G1 plus a PMOS threshold. With its bulk on VDD and 1 um by
       1 um it held the output 1.2 to 1.3 V above G1.
     - SWA high, OUT4 at 2.5 V, OUT3 dropped to 0.5 V in 10 ns, held 1 us and returned in 10 ns: the output rose to
       2.86 V and group A's VCE reached 1.748 V at typical and 1.795 V at fast_hot against 1.5 V.
     - high
     - XK has its bulk on its source, the output, in an NWell of its own, and is 4 um by 0.5 um. The same events then
       gave 1.33 V (typical) and 1.07 V (fast_hot), and a dip to 0 V 0.98 to 1.11 V at the three corners.
     - The probe decks only. No bench of the project drives an output outside 1.0 to 2.5 V, and the locked rows do not
       ask for it, so a return from an output dip is not run in CI.
   * - RG2
     - The start-up injector holds G1 at 1.7 to 1.8 V while IIN is absent, and the replica's VCE comes close to the
       limit.
     - Fast_hot, VDD ramped in 20 us, IIN 10 us later, outputs at 2.5 V: the replica's VCE reached 1.465 V against
       1.5 V. With the 1 us ramp of the start-up bench it is 1.444 V.
     - medium
     - None yet. The reviewer proposes a smaller injector current or a clamp from J to VS.
     - core_vce_startup runs the 1 us ramp at three corners. The 20 us ramp is not run in CI.
   * - RG3
     - The description gave a supply of 8.75 uA for each regulator and an output 0.15 to 0.3 V above G1.
     - Each regulator draws 8.96 to 9.14 uA with its share of the bias devices, and its output lies 0.058 to 0.092 V
       above G1 (operating points at the three corners and three output levels).
     - low
     - doc/core.rst gives the measured figures.
     - core_supply holds the core's VDD current at 260 uA in ``signoff run``.
   * - RG4
     - The shared IB node settles with a time constant of about 1 us, so it has not settled when the 5 us power-up
       levels are taken.
     - Slow_cold: IB was 1.323 V at 5 us and 1.386 V at 20 us. While commutating with OUT3 at 1.0 V and OUT4 at 2.5 V,
       S3 - S4 shifted by about 20 uV (0.35 ppm of collector charge).
     - low
     - The loop bench takes its levels after 12 us, because Newton failed on the R-C core at typical from the 5 us
       levels, and the ratio bench settles four periods in place of three. The design is unchanged.
     - The loop and ratio rows in ``signoff run``.
