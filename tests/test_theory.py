import itertools

import pytest
import sympy

from scadiv import theory
from scadiv.theory import DELTA_1, DELTA_2, I_REF, TIME_ERROR

NAN = float("nan")

# divider groups of 100.5 uA and 99.5 uA, so dI/I = 0.5 %
I_A = 100.5e-6
I_B = 99.5e-6
CURRENT_ERROR = (I_A - I_B) / (I_A + I_B)
LONG_DUTY = 0.5005
SHORT_DUTY = 0.4995


def exact_ratio_error(i_a, i_b, duty):
    i3, i4 = theory.averaged_outputs(i_a, i_b, duty)
    return i3 / i4 - 1


# single divider

def test_divider_error_of_the_paper_example():
    assert theory.divider_error(1e-3, 0.05) == pytest.approx(5e-5, rel=1e-12)


def test_divider_error_is_the_error_of_one_output():
    i3, _ = theory.averaged_outputs(I_A, I_B, LONG_DUTY)
    mean = (I_A + I_B) / 2
    expected = theory.divider_error(theory.time_error_from_duty(LONG_DUTY), CURRENT_ERROR)
    assert i3 / mean - 1 == pytest.approx(expected, rel=1e-6)


def test_time_error_is_twice_the_duty_error():
    assert theory.time_error_from_duty(LONG_DUTY) == pytest.approx(1e-3, rel=1e-9)
    assert theory.time_error_from_duty(0.5) == 0


def test_group_mismatch_is_twice_the_current_error():
    d = theory.group_mismatch(I_A, I_B)
    assert d == pytest.approx(1 / 99.5, rel=1e-9)
    assert d / (2 * CURRENT_ERROR) == pytest.approx(1, rel=0.02)
    assert d / CURRENT_ERROR != pytest.approx(1, rel=0.5)


def test_ratio_error_matches_the_exact_average():
    d = theory.group_mismatch(I_A, I_B)
    formula = theory.ratio_error(d, theory.time_error_from_duty(LONG_DUTY))
    exact = exact_ratio_error(I_A, I_B, LONG_DUTY)

    assert exact == pytest.approx(formula, rel=0.02)
    assert exact != pytest.approx(2 * formula, rel=0.2)
    assert exact != pytest.approx(formula / 2, rel=0.2)


@pytest.mark.parametrize("i_a, i_b, duty", [(I_B, I_A, LONG_DUTY), (I_A, I_B, SHORT_DUTY)])
def test_ratio_error_changes_sign(i_a, i_b, duty):
    reference = exact_ratio_error(I_A, I_B, LONG_DUTY)
    exact = exact_ratio_error(i_a, i_b, duty)
    formula = theory.ratio_error(theory.group_mismatch(i_a, i_b), theory.time_error_from_duty(duty))

    assert reference > 0
    assert exact < 0
    assert formula < 0
    assert exact == pytest.approx(formula, rel=0.02)


@pytest.mark.parametrize("i_a", [100.5e-6, 110e-6, 50e-6, 1e-9])
def test_equal_phases_give_no_ratio_error(i_a):
    i3, i4 = theory.averaged_outputs(i_a, I_B, 0.5)
    assert i3 == i4
    assert theory.ratio_error(theory.group_mismatch(i_a, I_B), theory.time_error_from_duty(0.5)) == 0


# cascade at one switching frequency

def test_charge_is_conserved_in_every_phase_and_on_average():
    for routing in (theory.LONG_PHASE, theory.SHORT_PHASE):
        currents = theory.phase_currents(routing)
        assert set(currents) == {"I*", "I/2", "I/4", "rest"}
        assert sympy.expand(sum(currents.values()) - 2 * I_REF) == 0

    assert sympy.expand(sum(theory.cascade_averages().values()) - 2 * I_REF) == 0


def test_i2_follows_the_derivation_in_the_text():
    # numerator of the printed average, with t = 1 so that dt stands for dt/t
    t, dt = 1, TIME_ERROR
    printed = (I_REF * (1 + DELTA_1) * sympy.Rational(1, 2) * (1 + DELTA_2) * (t + dt)
               + I_REF * (1 - DELTA_1) * sympy.Rational(1, 2) * (1 - DELTA_2) * (t - dt)) / (2 * t)
    assert sympy.expand(theory.cascade_averages()["I/2"] - printed) == 0


def test_print_differences_are_exactly_the_listed_ones():
    listed = [record[:4] for record in theory.PRINT_DIFFERENCES]
    found = theory.print_differences()
    assert len(set(listed)) == len(listed)
    assert sorted(map(str, found)) == sorted(map(str, listed))
    assert set(found) == set(listed)


def test_every_other_term_agrees_with_the_print():
    derived = theory.normalised_cascade()
    for label, (output, printed) in theory.PRINTED_CASCADE.items():
        correction = sum(
            (record.derived - record.printed) * record.term
            for record in theory.PRINT_DIFFERENCES
            if record.expression == label and record.term != TIME_ERROR
        )
        assert sympy.expand(derived[output] - theory.read_print(printed) - correction) == 0, label


def test_every_difference_has_a_reason():
    assert all(record.reason.strip() for record in theory.PRINT_DIFFERENCES)


def test_damaged_term_is_read_as_the_time_error():
    assert theory.read_print(DELTA_1 * theory.DAMAGED_TERM) == DELTA_1 * TIME_ERROR


def test_no_sequence_gives_both_printed_i_star_and_i2():
    printed_i_star = theory.read_print(theory.PRINTED_CASCADE["Fig. 5(b) I*"][1])
    printed_i2 = theory.read_print(theory.PRINTED_CASCADE["Fig. 5(b) I/2"][1])
    choices = [(("feed", "I*"), ("I*", "feed")), (("I/2", "feed"), ("feed", "I/2")), (("I/4", "rest"), ("rest", "I/4"))]
    routings = list(itertools.product(*choices))

    matches_i2 = 0
    for long, short in itertools.product(routings, repeat=2):
        first, second = theory.phase_currents(long), theory.phase_currents(short)
        weights = ((1 + TIME_ERROR) / 2, (1 - TIME_ERROR) / 2)
        average = {name: sympy.expand(first[name] * weights[0] + second[name] * weights[1]) for name in first}
        i_star = sympy.expand(average["I*"] / I_REF)
        i2 = sympy.expand(average["I/2"] / (I_REF / 2))
        if i2 == printed_i2:
            matches_i2 += 1
            assert i_star != printed_i_star

    assert matches_i2 > 0


# mirror without averaging capacitor

def test_mirror_closed_form_from_the_half_periods():
    d = sympy.Symbol("D")
    first_half = 1 + d
    second_half = 1 / (1 + d)
    error = (first_half + second_half) / 2 - 1

    assert sympy.simplify(error - d**2 / (2 * (1 + d))) == 0
    assert sympy.series(error, d, 0, 3).removeO() == d**2 / 2
    for value in (0.005, -0.005, 0.1):
        assert theory.mirror_error_exact(value) == pytest.approx(float(error.subs(d, value)), rel=1e-9)


def test_mirror_error_at_half_a_percent():
    approx = theory.mirror_error_approx(0.005)
    exact = theory.mirror_error_exact(0.005)
    print(f"D = 0.5 %: approx {approx:.5e}, exact {exact:.5e}")

    assert approx == pytest.approx(1.25e-5, rel=1e-12)
    assert exact == pytest.approx(1.24378e-5, rel=1e-5)
    assert exact == pytest.approx(approx, rel=0.01)


@pytest.mark.parametrize("d", [0.005, -0.005])
def test_mirror_output_is_above_the_input(d):
    assert theory.mirror_error_exact(d) > 0
    assert theory.mirror_error_approx(d) > 0


# reference source

def test_reference_resistor():
    r2 = theory.reference_resistor(1.205, 1.4, 1e-3, 300.0)
    print(f"R2 from the simplified model {r2:.1f} ohm, published {theory.PUBLISHED_R2:.0f} ohm")

    assert r2 == pytest.approx(1215.3, abs=0.5)
    assert abs(r2 / theory.PUBLISHED_R2 - 1) > 0.01


# refusals

@pytest.mark.parametrize(
    "function, arguments",
    [
        (theory.divider_error, (NAN, 0.05)),
        (theory.divider_error, (1e-3, NAN)),
        (theory.group_mismatch, (NAN, I_B)),
        (theory.group_mismatch, (I_A, NAN)),
        (theory.time_error_from_duty, (NAN,)),
        (theory.ratio_error, (NAN, 1e-3)),
        (theory.ratio_error, (0.01, NAN)),
        (theory.averaged_outputs, (NAN, I_B, 0.5)),
        (theory.averaged_outputs, (I_A, NAN, 0.5)),
        (theory.averaged_outputs, (I_A, I_B, NAN)),
        (theory.mirror_error_exact, (NAN,)),
        (theory.mirror_error_approx, (NAN,)),
        (theory.reference_resistor, (NAN, 1.4, 1e-3, 300.0)),
        (theory.reference_resistor, (1.205, NAN, 1e-3, 300.0)),
        (theory.reference_resistor, (1.205, 1.4, NAN, 300.0)),
        (theory.reference_resistor, (1.205, 1.4, 1e-3, NAN)),
    ],
)
def test_nan_is_refused(function, arguments):
    with pytest.raises(ValueError):
        function(*arguments)


@pytest.mark.parametrize("duty", [0.0, 1.0, -0.1, 1.5])
def test_duty_outside_the_period_is_refused(duty):
    with pytest.raises(ValueError):
        theory.time_error_from_duty(duty)
    with pytest.raises(ValueError):
        theory.averaged_outputs(I_A, I_B, duty)


@pytest.mark.parametrize("time_error", [1.0, -1.0, 2.0])
def test_time_error_beyond_a_whole_phase_is_refused(time_error):
    with pytest.raises(ValueError):
        theory.ratio_error(0.01, time_error)
    with pytest.raises(ValueError):
        theory.divider_error(time_error, 0.05)


def test_zero_group_b_is_refused():
    with pytest.raises(ValueError):
        theory.group_mismatch(I_A, 0.0)


def test_mirror_mismatch_of_minus_one_is_refused():
    with pytest.raises(ValueError):
        theory.mirror_error_exact(-1.0)


@pytest.mark.parametrize("i_ref, temperature", [(0.0, 300.0), (-1e-3, 300.0), (1e-3, 0.0), (1e-3, -300.0)])
def test_reference_resistor_refuses_non_positive_inputs(i_ref, temperature):
    with pytest.raises(ValueError):
        theory.reference_resistor(1.205, 1.4, i_ref, temperature)
