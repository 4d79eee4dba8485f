import math
from dataclasses import asdict, dataclass, field, replace

from scipy import constants

from scadiv.corners import CORNERS
from scadiv.layout import floorplan
from scadiv.layout.draw import GRID
from scadiv.layout.mirror import SEGMENT_ORDER, SEGMENT_SPACE

TARGET_3SIGMA_PCT = 0.75
V_RE_BAND = (0.25, 0.5)  # V

# static_d and its corners, and the compliance row's lowest output
D_LIMIT_PCT = 1.0
D_CORNERS = ("typical", "fast_hot")
COMPLIANCE_CORNER = "slow_cold"
LOWEST_OUTPUT = 1.0  # V

# the resistors take this share of the target variance, which keeps them well below the HBT term while the row of
# sixteen segments stays about as wide as the array
RESISTOR_SHARE = 1 / 8
WIDTH_STEP = 0.5  # um
WIDEST = 10.0  # um

# the divider's 20 000 um2 less the plan's estimates for steering, bias, clock, guard ring and routing
MIRROR_AREA_BUDGET = 14_900.0  # um2

# outline of the drawn mirror beyond its sites and its resistor row, from the drawn default chip, and of one rppd
# segment beyond its legs, from the PCell (the head's height is a fit within 1.1 um for w of 1.5 to 3 um)
EDGE_X = 3.40
EDGE_Y = 4.875
SEGMENT_EDGE = 0.4
SEGMENT_HEAD = 1.9

REFERENCE_NX = 4
SEGMENTS = SEGMENT_ORDER.count("A")


class SizingError(ValueError):
    pass


@dataclass(frozen=True)
class Stack:
    """Levels between an HBT emitter and the lowest output, at the typical corner unless named. S3 and S4 are copies of
    IIN through rppd, so V_RE, VCE and the switch drop move with the rppd corner together."""

    vce: float = 0.5
    switch_drop: float = 0.017  # 10 um switch, 170 ohm at 100 uA
    lower_vdsat: float = 0.10
    upper_drop: float = 0.02  # upper cascode out of saturation


@dataclass(frozen=True)
class MirrorSizing:
    """Sizes of the mirror subcell. Each of A and B holds units npn13G2 instances of Nx = 1, R the same emitter count in
    instances of Nx = reference_nx. Every group's degeneration is made of equal rppd segments in parallel."""

    input_current: float
    v_re: float
    units: int
    reference_nx: int
    segment_w: float  # um
    segment_l: float  # um, each leg
    segment_bends: int
    segments: int  # in each of A and B, twice as many in R
    segment_ohms: float  # the model's, typical corner

    @classmethod
    def from_dict(cls, record):
        names = [name for name in cls.__dataclass_fields__]
        missing = [name for name in names if name not in record]
        if missing:
            raise SizingError(f"sizing record lacks {', '.join(missing)}")
        return cls(**{name: record[name] for name in names})


@dataclass(frozen=True)
class CornerPrediction:
    v_re: float  # V
    degeneration: float  # 1 + V_RE/(n Vt)
    sigma_r_pct: float  # one group's resistance
    sigma_d_pct: float

    @property
    def resistor_variance(self):
        """The resistors' term of the variance of D, as a fraction squared."""
        return 2 * (self.sigma_r_pct / 100 * (1 - 1 / self.degeneration)) ** 2


@dataclass
class Result:
    mirror: MirrorSizing
    target_3sigma_pct: float
    predictions: dict
    worst_corner: str
    area_um2: float
    lowest_output: float
    fails: list = field(default_factory=list)
    steering: object = None
    bias: object = None

    @property
    def three_sigma_pct(self):
        return 3 * self.predictions[self.worst_corner].sigma_d_pct

    @property
    def d_margin_pct(self):
        return D_LIMIT_PCT - self.three_sigma_pct

    @property
    def compliance_margin(self):
        return LOWEST_OUTPUT - self.lowest_output

    def as_dict(self):
        return {"mirror": asdict(self.mirror),
                "prediction": {name: asdict(value) for name, value in self.predictions.items()},
                "worst_corner": self.worst_corner, "target_3sigma_pct": self.target_3sigma_pct,
                "three_sigma_pct": self.three_sigma_pct, "d_margin_pct": self.d_margin_pct,
                "area_um2": self.area_um2, "lowest_output": self.lowest_output,
                "compliance_margin": self.compliance_margin, "fails": list(self.fails),
                "steering": asdict(self.steering) if self.steering else None,
                "bias": asdict(self.bias) if self.bias else None}


def thermal_voltage(celsius):
    return constants.k * (celsius + constants.zero_Celsius) / constants.e


def _positive(name, value):
    if value is None:
        raise SizingError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, not {value!r}")
    return float(value)


def _v_re(value):
    value = _positive("v_re", value)
    low, high = V_RE_BAND
    if not low - 1e-12 <= value <= high + 1e-12:
        raise SizingError(f"v_re {value:g} V is outside {low:g} to {high:g} V")
    return value


def predict(kit, input_current, units, w, l, bends, segments, corners=D_CORNERS):
    """sigma(D) of A against B at each corner, from the area draw of every instance divided by the degeneration and
    from the resistance draw of each group's segments."""
    group_current = input_current / 2
    out = {}
    for name in corners:
        corner = CORNERS[name]
        ohms = kit.rppd.resistance(w, l, bends, corner.library, corner.temperature)
        v_re = group_current * ohms / segments
        loop = v_re / (kit.npn.emission * thermal_voltage(corner.temperature))
        sigma_r = kit.rppd.mismatch(w, l, bends, corner.library, corner.temperature) / math.sqrt(segments)
        variance = 2 * (kit.npn.area_sigma ** 2 / (units * (1 + loop) ** 2) + (sigma_r * loop / (1 + loop)) ** 2)
        out[name] = CornerPrediction(v_re, 1 + loop, 100 * sigma_r, 100 * math.sqrt(variance))
    return out


def worst_corner(predictions):
    """The corner of the largest sigma(D); the first named wins a tie."""
    return max(predictions, key=lambda name: predictions[name].sigma_d_pct)


def mirror_area(kit, units, w, leg, bends):
    """Outline of the drawn mirror: its sites and guard ring above the resistor row, whichever is wider."""
    interior, _ = floorplan.array_shape(units, REFERENCE_NX)
    columns, rows = interior + 2, floorplan.ROWS + 2
    segment = (bends + 1) * w + bends * kit.rppd.poly_space + SEGMENT_EDGE
    row = len(SEGMENT_ORDER) * (segment + SEGMENT_SPACE) - SEGMENT_SPACE
    width = max(columns * floorplan.PITCH_X + EDGE_X, row)
    return width * (rows * floorplan.PITCH_Y + EDGE_Y + leg + w + SEGMENT_HEAD)


def unit_counts():
    """Unit counts that the floorplan can draw, smallest first."""
    found = []
    for units in range(1, 1025):
        try:
            floorplan.array_shape(units, REFERENCE_NX)
        except ValueError:
            continue
        found.append(units)
    return found


def lowest_output(kit, v_re, w, l, bends, stack=Stack()):
    corner = CORNERS[COMPLIANCE_CORNER]
    scale = kit.rppd.resistance(w, l, bends, corner.library, corner.temperature) / kit.rppd.resistance(w, l, bends)
    return scale * (v_re + stack.vce + stack.switch_drop) + stack.lower_vdsat + stack.upper_drop


def resistor_variance(kit, input_current, w, leg, bends):
    """The resistors' part of the variance of D at the worse corner of static_d; it does not depend on k."""
    return max(value.resistor_variance for value in predict(kit, input_current, 1, w, leg, bends, SEGMENTS).values())


def segment_choices(kit, input_current, v_re, budget):
    """Every drawable segment (w, l, bends) of the group resistance whose resistor term stays within budget. Bends are
    odd, so that both terminals of a segment face the array."""
    ohms = SEGMENTS * v_re / (input_current / 2)
    steps = int(round((WIDEST - kit.rppd.min_w) / WIDTH_STEP))
    found = []
    for step in range(steps + 1):
        w = round(kit.rppd.min_w + step * WIDTH_STEP, 6)
        for bends in range(1, kit.rppd.max_bends + 1, 2):
            leg = round(kit.rppd.leg_length(ohms, w, bends), 6)
            if leg < kit.rppd.min_l:
                break
            if kit.rppd.legal(w, leg, bends) is None and (budget is None or
                                                          resistor_variance(kit, input_current, w, leg, bends) <= budget):
                found.append((w, leg, bends))
    return found


def closest(kit, input_current, v_re):
    """The least sigma(D) that any drawable k and segment give within the area budget, for a target out of reach."""
    best = None
    segments = segment_choices(kit, input_current, v_re, None)
    for units in unit_counts():
        fitting = [segment for segment in segments if mirror_area(kit, units, *segment) <= MIRROR_AREA_BUDGET]
        for segment in fitting:
            predictions = predict(kit, input_current, units, *segment, SEGMENTS)
            sigma = predictions[worst_corner(predictions)].sigma_d_pct
            if best is None or sigma < best[0]:
                best = (sigma, units, segment, mirror_area(kit, units, *segment), predictions)
    return best[1:] if best else None


def size(kit, input_current, target_3sigma_pct=TARGET_3SIGMA_PCT, v_re=0.25, stack=Stack()):
    """The least k that meets a three-sigma target of D at the worse corner of static_d, each k with the segment of
    least mirror area among those that hold the resistors to their share of the target."""
    input_current = _positive("input_current", input_current)
    target = _positive("target_3sigma_pct", target_3sigma_pct)
    if target > D_LIMIT_PCT:
        raise SizingError(f"target_3sigma_pct {target:g} % lies above the static_d limit of {D_LIMIT_PCT:g} %")
    v_re = _v_re(v_re)

    segments = segment_choices(kit, input_current, v_re, RESISTOR_SHARE * (target / 300) ** 2)

    chosen = None
    for units in unit_counts() if segments else ():
        area, segment = min((mirror_area(kit, units, *segment), segment) for segment in segments)
        if area > MIRROR_AREA_BUDGET:
            break
        predictions = predict(kit, input_current, units, *segment, SEGMENTS)
        if 3 * predictions[worst_corner(predictions)].sigma_d_pct <= target:
            chosen = (units, segment, area, predictions)
            break
    if chosen is None:
        chosen = closest(kit, input_current, v_re)
    if chosen is None:
        raise SizingError(f"no mirror can be drawn within {MIRROR_AREA_BUDGET:.0f} um2")

    units, (w, leg, bends), area, predictions = chosen
    mirror = MirrorSizing(input_current, v_re, units, REFERENCE_NX, w, leg, bends, SEGMENTS,
                          round(kit.rppd.resistance(w, leg, bends), 3))
    result = Result(mirror, target, predictions, worst_corner(predictions), area,
                    lowest_output(kit, v_re, w, leg, bends, stack), [], *steering_and_bias(input_current))
    if result.three_sigma_pct > target:
        result.fails.append("static_d")
    if result.compliance_margin < 0:
        result.fails.append("compliance")
    return result


def trade(kit, input_current, target_3sigma_pct=TARGET_3SIGMA_PCT, step=0.05, stack=Stack()):
    """The sizing over the band of V_RE, to show where D and compliance part."""
    low, high = V_RE_BAND
    count = int(round((high - low) / step))
    return [size(kit, input_current, target_3sigma_pct, round(low + index * step, 6), stack) for index in range(count + 1)]


# steering and bias, scaled from their sizes at the binding point at constant current density
BINDING_CURRENT = 200e-6


@dataclass(frozen=True)
class Fet:
    """One sg13_hv transistor: finger width and length in um, and its finger count."""

    w: float
    l: float
    ng: int

    @property
    def width(self):
        return round(self.w * self.ng, 6)


@dataclass(frozen=True)
class RegulatorSizing:
    """One folded-cascode amplifier of a lower cascode: a PMOS pair in its own NWell, NMOS folding sinks and cascodes
    on G1, a PMOS mirror load, a PMOS clamp of the output on G1 and an NMOS gate capacitor; the bias devices are shared
    by both amplifiers and run from IB."""

    tail: Fet  # four times IB
    pair: Fet
    sink: Fet  # three times IB
    cascode: Fet
    load: Fet
    clamp: Fet
    capacitor: Fet
    bias_nmos: Fet  # the IB diode and the copy into the tail's diode
    bias_pmos: Fet  # the tail's diode


@dataclass(frozen=True)
class SteeringSizing:
    switch: Fet
    lower: Fet
    upper: Fet
    regulator: RegulatorSizing = None


@dataclass(frozen=True)
class Rppd:
    """One rppd with its legs bent, width and leg length in um."""

    w: float
    l: float
    b: int


@dataclass(frozen=True)
class BiasSizing:
    replicas: int  # npn13G2 of Nx = 1 at the group's current density
    replica_resistor: Rppd  # the replicas' degeneration
    replica_cascode: Fet
    mirror_pmos: Fet  # each of the diode, the leg source and the start-up copy
    regulator_source: Fet  # the copy of the leg current that the regulators run from (IB)
    leg_diode: Fet
    top_resistor: Rppd  # G2 to G1
    bottom_resistor: Rppd  # the diode's source to VSS
    pulldown: Rppd  # the start-up pull-down, an rhigh
    injector: Fet
    injector_resistor: Rppd


# the regulators run from IB alone and keep their size at any input current; their pair and loads are sized for an
# input offset sigma of 0.8 mV or less from the kit's delvto, and the gate capacitor for a unity-gain frequency of about
# 6 MHz with 60 degrees of phase margin or more
REGULATOR = RegulatorSizing(tail=Fet(2.0, 4.0, 4), pair=Fet(20.0, 2.0, 4), sink=Fet(2.0, 40.0, 3),
                            cascode=Fet(4.0, 1.0, 1), load=Fet(1.0, 4.0, 1), clamp=Fet(4.0, 0.5, 1),
                            capacitor=Fet(22.5, 4.0, 2), bias_nmos=Fet(2.0, 40.0, 1), bias_pmos=Fet(2.0, 4.0, 1))
BINDING_STEERING = SteeringSizing(switch=Fet(5.0, 0.45, 2), lower=Fet(10.0, 1.0, 8), upper=Fet(10.0, 0.5, 8),
                                  regulator=REGULATOR)
BINDING_BIAS = BiasSizing(replicas=4, replica_resistor=Rppd(0.5, 19.08, 3), replica_cascode=Fet(10.0, 2.0, 2),
                          mirror_pmos=Fet(4.0, 2.0, 2), regulator_source=Fet(1.6, 2.0, 1),
                          leg_diode=Fet(10.0, 2.0, 2), top_resistor=Rppd(0.5, 19.85, 9),
                          bottom_resistor=Rppd(0.5, 23.54, 9), pulldown=Rppd(0.5, 20.735, 25),
                          injector=Fet(1.0, 1.0, 1), injector_resistor=Rppd(0.5, 20.49, 19))


@dataclass(frozen=True)
class ClockSizing:
    """Sizes of the clock subcell. The flip-flop, the non-overlap gates and the shifters' inputs are sg13_lv on VDDL,
    the shifters, the overlap latch and the drivers sg13_hv on VDD."""

    logic_nmos: Fet
    logic_pmos: Fet
    phase_pmos: Fet  # series pair of each non-overlap NOR
    shifter_pulldown: Fet
    shifter_load: Fet
    latch_nmos: Fet
    latch_pmos: Fet
    driver_nmos: Fet
    driver_pmos: Fet


# a shifter pull-down of 3.1 um in six fingers sticks at sf, -40 C, VDD 3.6 V, VDDL 1.08 V and still flips at ss;
# 10 um is 2.9 times the 3.4 um with which sf flips on time, and with the wider latch PMOS it keeps the extracted
# overlap under 0.5 ns and the phase time error under 1e-3 at the shifter points
BINDING_CLOCK = ClockSizing(logic_nmos=Fet(0.5, 0.13, 1), logic_pmos=Fet(1.0, 0.13, 1), phase_pmos=Fet(1.0, 0.13, 2),
                            shifter_pulldown=Fet(1.0, 0.45, 10), shifter_load=Fet(1.0, 0.4, 1),
                            latch_nmos=Fet(1.0, 0.45, 1), latch_pmos=Fet(1.0, 0.4, 6), driver_nmos=Fet(1.0, 0.45, 2),
                            driver_pmos=Fet(1.0, 0.4, 4))


def _whole(name, value):
    if abs(value - round(value)) > 1e-9 or round(value) < 1:
        raise SizingError(f"{name} comes to {value:g} at this input current; the steering and bias scale in whole "
                          "fingers and units")
    return int(round(value))


def steering_and_bias(input_current):
    """Fingers and replica units grow with the input current, and so do the widths of the bias resistors, so every
    device keeps the current density it has at the binding point."""
    scale = _positive("input_current", input_current) / BINDING_CURRENT

    def fet(name, device):
        return Fet(device.w, device.l, _whole(name, device.ng * scale))

    steering = SteeringSizing(*(fet(name, getattr(BINDING_STEERING, name)) for name in ("switch", "lower", "upper")),
                              regulator=REGULATOR)
    base = BINDING_BIAS

    def resistor(name, device):
        width = round(device.w * scale / GRID) * GRID
        if abs(width - device.w * scale) > 1e-9:
            raise SizingError(f"{name} comes to {device.w * scale:g} um wide at this input current, off the {GRID:g} um "
                              "grid")
        return Rppd(round(width, 6), device.l, device.b)

    bias = replace(base, replicas=_whole("replicas", base.replicas * scale),
                   replica_resistor=resistor("replica_resistor", base.replica_resistor),
                   replica_cascode=fet("replica_cascode", base.replica_cascode),
                   mirror_pmos=fet("mirror_pmos", base.mirror_pmos), leg_diode=fet("leg_diode", base.leg_diode),
                   top_resistor=resistor("top_resistor", base.top_resistor),
                   bottom_resistor=resistor("bottom_resistor", base.bottom_resistor))
    return steering, bias
