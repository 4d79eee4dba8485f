Equations of the reference
==========================

``scadiv.theory`` holds the equations of "Dynamic Element Matching for High-Accuracy Monolithic D/A Converters" that
the divider rests on, and tests/test_theory.py holds them to the paper's own numbers.

=====================================  ========================================  ==========================================
equation                               section of the paper                      test value
=====================================  ========================================  ==========================================
(Δt/t)(ΔI/I), error of one output      "New Divider Circuit"                     5e-5 from Δt/t = 0.1 % and ΔI/I = 5 %
I3/I4 - 1 = D · Δt/t                   "New Divider Circuit", for two outputs    exact average of the switching sequence
error terms of I*, I/2 and I/4         "Current Network with One Switching       derived with sympy, compared term by term
                                       Frequency", Fig. 5 and Table II
(1 + D + 1/(1 + D))/2 - 1 and D²/2     "Accurate Current Mirror", Fig. 6         1.25e-5 at D = 0.5 %, exact 1.2438e-5
R2 = (Vg + kT0/q (n - 1))/Iref         "Current Reference Source"                1215.3 ohm at 1.205 V, 1.4, 1 mA, 300 K
=====================================  ========================================  ==========================================

Divider
-------

With D = I_A/I_B - 1 and phases of t + Δt and t - Δt, the averaged outputs differ by I3/I4 - 1 = D · Δt/t to first
order. D is about twice ΔI/I of the paper, and Δt/t is twice the duty-cycle error of one phase, so the ratio error of
the two outputs is twice the error of one output in the paper's equation. For I_A = 100.5 uA, I_B = 99.5 uA and a duty
of 0.5005 the exact average gives 1.0000e-5 against 1.005e-5 from the formula. The sign follows the longer phase.

Cascade at one switching frequency
----------------------------------

Stage 1 splits 2 Iref into Iref(1 ± Δ1), and each later stage splits its input x into (x/2)(1 ± Δn). All stages
commutate together. In the phase t + Δt stage 2 is fed Iref(1 + Δ1), as in the paper's derivation of I/2, I/2 takes the
(1 + Δ2) part, stage 3 the (1 - Δ2) part, and I/4 the (1 + Δ3) part of stage 3. In the phase t - Δt every stage
exchanges its halves. The averages, derived from this sequence:

::

    I*  / Iref       = 1 - Δ1 Δt/t
    I/2 / (Iref/2)   = 1 + Δ1Δ2 + (Δ1 + Δ2) Δt/t
    I/4 / (Iref/4)   = 1 - Δ1Δ2 + Δ1Δ3 - Δ2Δ3 + (Δ1 - Δ2 + Δ3) Δt/t - Δ1Δ2Δ3 Δt/t

I* plus every stage's outputs equals 2 Iref at every instant. The printed expressions differ from the derivation in
these terms, each a listed case of tests/test_theory.py:

=================  ============  ========  =======  =====================================================================
printed in         term          derived   printed  reason
=================  ============  ========  =======  =====================================================================
Fig. 5(b), I*      Δ1 Δt/t       -1        +1       I* is the complement of the stage-2 feed, so it carries the
                                                    opposite sign. No routing of the 64 tried gives both the printed I*
                                                    and the printed I/2.
Fig. 5(b), I/4     1             1         0        the leading 1 is left out in Fig. 5(b), and Table II has it
Fig. 5(b), I/4     Δ1Δ2Δ3 Δt/t   -1        0        third order, which the paper drops
Table II, I/I      Δt/t          Δt/t      Δ1²/T    damaged in the text extraction, read as Δt/t
Table II, I/I      Δ1 Δt/t       -1        +1       as for Fig. 5(b), I*
Table II, I/2I     Δt/t          Δt/t      Δ1²/T    damaged in the text extraction, read as Δt/t
Table II, I/4I     Δt/t          Δt/t      Δ1²/T    damaged in the text extraction, read as Δt/t
Table II, I/4I     Δ1Δ2Δ3 Δt/t   -1        0        third order, which the paper drops
=================  ============  ========  =======  =====================================================================

Every other term agrees with the print. The column "Without Cap C" of Table II is not derived, because the copy of the
paper lacks Fig. 6(a) and so the place of the mirror's summing point in the 3-bit network.

Mirror without averaging capacitor
----------------------------------

Without the capacitor the output alternates between I_in(1 + D) and I_in/(1 + D), so the average lies above I_in by
D²/(2(1 + D)). At D = 0.5 % that is 1.2438e-5, against 1.25e-5 from the paper's approximation D²/2.

Reference resistor
------------------

R2 = (Vg + kT0/q (n - 1))/Iref gives 1215.3 ohm at Vg = 1.205 V, n = 1.4, Iref = 1 mA and T0 = 300 K. The paper's
practical circuit uses 1237 ohm, found with an extended model and temperature data for its compensation resistor, so
that value is printed beside the result and never used as a pass mark.
