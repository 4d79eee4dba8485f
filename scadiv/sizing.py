from dataclasses import asdict, dataclass

# rppd, from the kit's resistor model (resistors_mod.lib) at the typical corner
RPPD_SHEET = 260.0  # ohm per square
RPPD_WIDTH_GROWTH = 0.006e-6  # weff = w + this
RPPD_KAPPA = 1.85
RPPD_POLY_SPACE = 0.18e-6
RPPD_END = 35e-6  # ohm m, each end divided by w
RPPD_GRID = 0.01  # um, the length is rounded to this


@dataclass(frozen=True)
class MirrorSizing:
    """Sizes of the mirror subcell. Each of A and B holds units npn13G2 instances of Nx = 1, R the same emitter count
    in instances of Nx = reference_nx. Every group's degeneration is made of equal rppd segments in parallel."""

    input_current: float
    v_re: float
    units: int
    reference_nx: int
    segment_w: float  # um
    segment_l: float  # um, each leg
    segment_bends: int
    segments: int  # in each of A and B, twice as many in R

    @property
    def segment_ohms(self):
        return segment_resistance(self.segment_w, self.segment_l, self.segment_bends)

    def as_dict(self):
        return asdict(self) | {"segment_ohms": self.segment_ohms}


def segment_resistance(w_um, l_um, bends):
    """Nominal rppd resistance of a segment of w and l (one leg) with bends, as the kit's model computes it."""
    w = w_um * 1e-6
    weff = w + RPPD_WIDTH_GROWTH
    leff = (bends + 1) * l_um * 1e-6 + (2 / RPPD_KAPPA * weff + RPPD_POLY_SPACE) * bends
    return RPPD_SHEET * leff / weff + 2 * RPPD_END / w


def segment_length(ohms, w_um, bends):
    """Leg length that gives ohms, on the length grid."""
    w = w_um * 1e-6
    weff = w + RPPD_WIDTH_GROWTH
    body = (ohms - 2 * RPPD_END / w) * weff / RPPD_SHEET
    leg = (body - (2 / RPPD_KAPPA * weff + RPPD_POLY_SPACE) * bends) / (bends + 1)
    return round(leg * 1e6 / RPPD_GRID) * RPPD_GRID


def first_sizing(config, v_re=0.25, units=64, reference_nx=4, segment_w=2.0, segment_bends=3, segments=4):
    """The starting point of the divider: V_RE = 0.25 V and 64 units in each of A and B."""
    group_current = config.input_current / 2
    segment_ohms = segments * v_re / group_current
    length = segment_length(segment_ohms, segment_w, segment_bends)
    return MirrorSizing(config.input_current, v_re, units, reference_nx, segment_w, round(length, 4), segment_bends, segments)
