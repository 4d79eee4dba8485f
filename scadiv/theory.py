"""Equations of "Dynamic Element Matching for High-Accuracy Monolithic D/A Converters" (R. J. van de Plassche)."""

import math
from typing import NamedTuple

import sympy
from scipy.constants import e as ELEMENTARY_CHARGE
from scipy.constants import k as BOLTZMANN

# R2 of the practical reference source, found in the paper with an extended model
PUBLISHED_R2 = 1237.0  # ohm


def _finite(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, got {value}")
    return value


def _duty(duty):
    _finite("duty", duty)
    if not 0 < duty < 1:
        raise ValueError(f"duty must lie strictly between 0 and 1, got {duty}")
    return duty


def _time_error(time_error):
    _finite("time_error", time_error)
    if not -1 < time_error < 1:
        raise ValueError(f"time_error must lie strictly between -1 and 1, got {time_error}")
    return time_error


# single divider

def divider_error(time_error, current_error):
    """Averaged error of one output, (dt/t)(dI/I), section "New Divider Circuit"."""
    return _time_error(time_error) * _finite("current_error", current_error)


def group_mismatch(i_a, i_b):
    """D = I_A/I_B - 1. For a small mismatch D is close to 2 dI/I."""
    _finite("i_a", i_a)
    if _finite("i_b", i_b) == 0:
        raise ValueError("i_b must not be zero")
    return i_a / i_b - 1


def time_error_from_duty(duty):
    """dt/t of the two phases t + dt and t - dt, where duty is the part of the period in which A feeds OUT3."""
    return 2 * (_duty(duty) - 0.5)


def ratio_error(d, time_error):
    """Signed I3/I4 - 1 to first order, D dt/t."""
    return _finite("d", d) * _time_error(time_error)


def averaged_outputs(i_a, i_b, duty):
    """Exact averages (I3, I4) over one commutation period."""
    _finite("i_a", i_a)
    _finite("i_b", i_b)
    _duty(duty)

    # (fraction of the period, current on OUT3, current on OUT4)
    phases = ((duty, i_a, i_b), (1 - duty, i_b, i_a))
    i3 = sum(fraction * out3 for fraction, out3, _ in phases)
    i4 = sum(fraction * out4 for fraction, _, out4 in phases)
    return i3, i4


# cascade at one switching frequency

DELTA_1, DELTA_2, DELTA_3 = sympy.symbols("Delta1 Delta2 Delta3")
TIME_ERROR = sympy.Symbol("dt/t")
I_REF = sympy.Symbol("I_ref", positive=True)
STAGE_ERRORS = (DELTA_1, DELTA_2, DELTA_3)
CASCADE_TERMS = (*STAGE_ERRORS, TIME_ERROR)

# destinations of the (1 + Delta) and (1 - Delta) halves of stages 1 to 3 in the phase t + dt
LONG_PHASE = (("feed", "I*"), ("I/2", "feed"), ("I/4", "rest"))
SHORT_PHASE = tuple(halves[::-1] for halves in LONG_PHASE)

CASCADE_SCALE = {"I*": I_REF, "I/2": I_REF / 2, "I/4": I_REF / 4}


def phase_currents(routing):
    """Output currents of the three stages for one phase. Stage 1 is fed 2 Iref, every later stage the "feed" half."""
    outputs = {}
    feed = 2 * I_REF
    for error, halves in zip(STAGE_ERRORS, routing):
        parts = dict(zip(halves, (feed / 2 * (1 + error), feed / 2 * (1 - error))))
        feed = parts.pop("feed", None)
        outputs.update(parts)
    return outputs


def cascade_averages():
    """Averages over the period 2t, with the phase t + dt routed as LONG_PHASE and t - dt as SHORT_PHASE."""
    long = phase_currents(LONG_PHASE)
    short = phase_currents(SHORT_PHASE)
    long_weight = (1 + TIME_ERROR) / 2
    short_weight = (1 - TIME_ERROR) / 2
    return {name: sympy.expand(long[name] * long_weight + short[name] * short_weight) for name in long}


def normalised_cascade():
    """I*/Iref, (I/2)/(Iref/2) and (I/4)/(Iref/4), expanded."""
    averages = cascade_averages()
    return {name: sympy.expand(averages[name] / scale) for name, scale in CASCADE_SCALE.items()}


# printed text of Fig. 5(b) and of Table II, column "With Cap C" (rows I/I, I/2I and I/4I are I*, I/2 and I/4)
PRINTED_T = sympy.Symbol("T")
DAMAGED_TERM = DELTA_1**2 / PRINTED_T
PRINTED_CASCADE = {
    "Fig. 5(b) I*": ("I*", 1 + DELTA_1 * TIME_ERROR),
    "Fig. 5(b) I/2": ("I/2", 1 + DELTA_1 * DELTA_2 + (DELTA_1 + DELTA_2) * TIME_ERROR),
    "Fig. 5(b) I/4": (
        "I/4",
        -DELTA_1 * DELTA_2 + DELTA_1 * DELTA_3 - DELTA_2 * DELTA_3 + (DELTA_1 - DELTA_2 + DELTA_3) * TIME_ERROR,
    ),
    "Table II I/I": ("I*", 1 + DELTA_1 * DAMAGED_TERM),
    "Table II I/2I": ("I/2", 1 + DELTA_1 * DELTA_2 + (DELTA_1 + DELTA_2) * DAMAGED_TERM),
    "Table II I/4I": (
        "I/4",
        1 - DELTA_1 * DELTA_2 + DELTA_1 * DELTA_3 - DELTA_2 * DELTA_3 + (DELTA_1 - DELTA_2 + DELTA_3) * DAMAGED_TERM,
    ),
}


class PrintDifference(NamedTuple):
    expression: str
    term: sympy.Expr
    derived: sympy.Expr
    printed: sympy.Expr
    reason: str


_COMPLEMENT = (
    "I* is the complement of the stage 2 feed, and both add up to 2 Iref at every instant. The sequence that gives "
    "the printed I/2 feeds stage 2 with Iref(1 + Delta1) in the longer phase, so I* must carry the opposite sign."
)
_THIRD_ORDER = "Third-order term, dropped because the paper keeps terms to second order."
_EXTRACTION = "Text extraction damage. Read as dt/t, which Fig. 5(b) and the text have in the same place."

PRINT_DIFFERENCES = [
    PrintDifference("Fig. 5(b) I*", DELTA_1 * TIME_ERROR, sympy.Integer(-1), sympy.Integer(1), _COMPLEMENT),
    PrintDifference(
        "Fig. 5(b) I/4", sympy.Integer(1), sympy.Integer(1), sympy.Integer(0),
        "Fig. 5(b) prints the I/4 bracket without the leading 1 that Table II has.",
    ),
    PrintDifference("Fig. 5(b) I/4", DELTA_1 * DELTA_2 * DELTA_3 * TIME_ERROR, sympy.Integer(-1), sympy.Integer(0), _THIRD_ORDER),
    PrintDifference("Table II I/I", TIME_ERROR, TIME_ERROR, DAMAGED_TERM, _EXTRACTION),
    PrintDifference("Table II I/I", DELTA_1 * TIME_ERROR, sympy.Integer(-1), sympy.Integer(1), _COMPLEMENT),
    PrintDifference("Table II I/2I", TIME_ERROR, TIME_ERROR, DAMAGED_TERM, _EXTRACTION),
    PrintDifference("Table II I/4I", TIME_ERROR, TIME_ERROR, DAMAGED_TERM, _EXTRACTION),
    PrintDifference("Table II I/4I", DELTA_1 * DELTA_2 * DELTA_3 * TIME_ERROR, sympy.Integer(-1), sympy.Integer(0), _THIRD_ORDER),
]


def read_print(expression):
    """Printed expression with the damaged Delta1**2/T read as dt/t."""
    return sympy.expand(expression.subs(PRINTED_T, DELTA_1**2 / TIME_ERROR))


def polynomial_terms(expression):
    """Coefficient of every monomial in Delta1, Delta2, Delta3 and dt/t."""
    poly = sympy.Poly(expression, *CASCADE_TERMS)
    return {
        sympy.Mul(*(symbol**power for symbol, power in zip(CASCADE_TERMS, powers))): coefficient
        for powers, coefficient in poly.terms()
    }


def print_differences():
    """(expression, term, derived, printed) for every place where the derivation and the print disagree."""
    derived = normalised_cascade()
    found = []
    for label, (output, printed) in PRINTED_CASCADE.items():
        if printed.has(PRINTED_T):
            found.append((label, TIME_ERROR, TIME_ERROR, DAMAGED_TERM))

        derived_terms = polynomial_terms(derived[output])
        printed_terms = polynomial_terms(read_print(printed))
        for term in derived_terms.keys() | printed_terms.keys():
            ours = derived_terms.get(term, sympy.S.Zero)
            theirs = printed_terms.get(term, sympy.S.Zero)
            if ours != theirs:
                found.append((label, term, ours, theirs))
    return found


# mirror without averaging capacitor

def mirror_error_exact(d):
    """I_out/I_in - 1 averaged over I_in (1 + D) and I_in/(1 + D), section "Accurate Current Mirror"."""
    if _finite("d", d) <= -1:
        raise ValueError(f"d must be greater than -1, got {d}")
    return (1 + d + 1 / (1 + d)) / 2 - 1


def mirror_error_approx(d):
    """D**2/2 as given in Fig. 6(b)."""
    return _finite("d", d) ** 2 / 2


# reference source

def reference_resistor(v_gap, n, i_ref, temperature):
    """R2 for zero temperature coefficient of Iref at T0, section "Current Reference Source"."""
    _finite("v_gap", v_gap)
    _finite("n", n)
    if _finite("i_ref", i_ref) <= 0:
        raise ValueError(f"i_ref must be positive, got {i_ref}")
    if _finite("temperature", temperature) <= 0:
        raise ValueError(f"temperature must be positive, got {temperature}")

    thermal_voltage = BOLTZMANN * temperature / ELEMENTARY_CHARGE
    return (v_gap + thermal_voltage * (n - 1)) / i_ref
