import json
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"

# ngspice's own TNOM; the kit's .spiceinit leaves "option tnom" commented out
NOMINAL_TEMPERATURE = 27.0

RESISTOR_CORNERS = ("typ", "bcs", "wcs")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s=']+)")
SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}

# expressions of the rppd subcircuit that the resistance below reproduces
RPPD_LENGTH_RULE = "(b+1)*l+(2/kappa*weff+ps)*b"
RPPD_END_RULE = "rzspec/w-(postsim>0)*rqrc/w"
AREA_DRAW = re.compile(rf"agauss\(({NUMBER}),({NUMBER}),\(mm_ok!=1\?0:1\)\)")
VCE_RANGE = re.compile(rf"vce\s*:\s*\(\s*({NUMBER})\s*-\s*({NUMBER})\s*\)\s*V")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Rppd:
    """The kit's rppd resistor: its model card, its corner sheet resistances and the PCell's drawing limits. Lengths
    are in um."""

    sheet: dict  # ohm per square by corner library
    width_growth: float  # weff = w + this, in the subcircuit
    width_offset: float  # the model card's xw, added to weff again
    kappa: float
    poly_space: float
    end_resistance: float  # ohm um, each end divided by w
    tc1: float
    tc2: float
    tc1_end: float
    tc2_end: float
    smm_rsh: float  # % um
    smm_w: float  # um^1.5
    smm_l: float  # um^1.5
    min_w: float
    min_l: float
    max_l: float
    max_bends: int
    grid: float

    def body(self, w, l, bends):
        """Width and length that the model computes with."""
        weff = w + self.width_growth
        leff = (bends + 1) * l + (2 / self.kappa * weff + self.poly_space) * bends
        return weff + self.width_offset, leff

    def resistance(self, w, l, bends, corner="typ", temperature=NOMINAL_TEMPERATURE):
        return self.body_resistance(w, l, bends, corner, temperature) + self.end_ohms(w, temperature)

    def body_resistance(self, w, l, bends, corner="typ", temperature=NOMINAL_TEMPERATURE):
        width, length = self.body(w, l, bends)
        rise = temperature - NOMINAL_TEMPERATURE
        return self.sheet[corner] * length / width * (1 + self.tc1 * rise + self.tc2 * rise ** 2)

    def end_ohms(self, w, temperature=NOMINAL_TEMPERATURE):
        rise = temperature - NOMINAL_TEMPERATURE
        return 2 * self.end_resistance / w * (1 + self.tc1_end * rise + self.tc2_end * rise ** 2)

    def mismatch(self, w, l, bends, corner="typ", temperature=NOMINAL_TEMPERATURE):
        """Relative sigma of one segment. The R3 model draws sheet resistance, width and length of the body only, so
        the contact ends dilute it."""
        width, length = self.body(w, l, bends)
        body = math.sqrt((self.smm_rsh / 100) ** 2 / (width * length) + (self.smm_w / width) ** 2 / length
                         + (self.smm_l / length) ** 2 / width)
        share = self.body_resistance(w, l, bends, corner, temperature) / self.resistance(w, l, bends, corner, temperature)
        return body * share

    def leg_length(self, ohms, w, bends):
        """Leg length on the drawing grid that gives ohms at the typical corner and the nominal temperature."""
        width, _ = self.body(w, 0, bends)
        body = (ohms - self.end_ohms(w)) * width / self.sheet["typ"]
        weff = w + self.width_growth
        leg = (body - (2 / self.kappa * weff + self.poly_space) * bends) / (bends + 1)
        return round(leg / self.grid) * self.grid

    def legal(self, w, l, bends):
        """Why the PCell can't draw this segment, or None."""
        if w < self.min_w - 1e-9:
            return f"w {w:g} um is under the PCell's {self.min_w:g} um"
        if not self.min_l - 1e-9 <= l <= self.max_l + 1e-9:
            return f"l {l:g} um is outside the PCell's {self.min_l:g} to {self.max_l:g} um"
        if not 0 <= bends <= self.max_bends or bends != int(bends):
            return f"b {bends} is not a whole number from 0 to {self.max_bends}"
        for name, value in (("w", w), ("l", l)):
            if abs(value / self.grid - round(value / self.grid)) > 1e-6:
                return f"{name} {value:g} um is off the {self.grid:g} um grid"
        return None


@dataclass(frozen=True)
class Npn13G2:
    area_sigma: float  # relative, of each instance whatever its Nx
    emission: float  # nf
    vce_range: tuple  # V, where the model was measured
    vce_max: float  # V
    tnom: float


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    rppd: Rppd
    npn: Npn13G2


def load(name=KIT, pdk_root=None):
    root = _root(name, pdk_root)
    models = root / "libs.tech" / "ngspice" / "models"
    tech = root / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    return Kit(name, root, _rppd(models, tech), _npn(models))


# spice files
def _read(path):
    try:
        # the model files carry latin-1 degree signs in their comments
        return Path(path).read_text(encoding="latin-1")
    except OSError as error:
        raise KitError(f"{path}: can't be read ({error.strerror or error})") from error


def _statements(path, text):
    """Logical lines with '+' continuations joined and comments dropped, each with its first line number."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise KitError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return statements


def _block(path, statements, opener, name, closer):
    """Statements from '.OPENER NAME' to the matching closer, case-insensitive."""
    start = None
    for index, (number, line) in enumerate(statements):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].lower() == opener and words[1].lower() == name.lower():
            start = index
        elif start is not None and words[0].lower() == closer:
            return statements[start:index + 1]
    what = "no end" if start is not None else "not found"
    raise KitError(f"{path}: {opener} {name} {what}")


def _pairs(path, number, text):
    """key=value pairs of a parameter list; anything left over is a line that can't be read."""
    pairs = dict(PAIR.findall(text))
    if PAIR.sub("", text).strip():
        raise KitError(f"{path}:{number}: can't read {PAIR.sub('', text).strip()!r}")
    return {key.lower(): value.strip("'").replace(" ", "") for key, value in pairs.items()}


def _params(path, block):
    """Every .param of a block, and each .model's parameters under its name."""
    params, models = {}, {}
    for number, line in block:
        words = line.split(None, 1)
        keyword = words[0].lower()
        if keyword == ".param":
            params |= {key: (number, value) for key, value in _pairs(path, number, words[1]).items()}
        elif keyword == ".model":
            parts = line.split(None, 3)
            if len(parts) < 3:
                raise KitError(f"{path}:{number}: can't read the .model line")
            values = _pairs(path, number, parts[3]) if len(parts) > 3 else {}
            models[parts[1].lower()] = {key: (number, value) for key, value in values.items()}
    return params, models


def _number(path, table, key):
    if key not in table:
        raise KitError(f"{path}: {key} is missing")
    number, value = table[key]
    if not re.fullmatch(NUMBER, value):
        raise KitError(f"{path}:{number}: {key}={value} is not a number")
    return float(value)


def _expression(path, table, key, pattern):
    if key not in table:
        raise KitError(f"{path}: {key} is missing")
    number, value = table[key]
    found = re.fullmatch(pattern, value)
    if not found:
        raise KitError(f"{path}:{number}: {key}={value} is not of the form scadiv reads")
    return found


def _included(path, statements, section):
    """The file that a .LIB section of a corner library includes."""
    block = _block(path, statements, ".lib", section, ".endl")
    includes = [line.split()[1].strip("'\"") for _, line in block if line.split()[0].lower() == ".include"]
    if len(includes) != 1:
        raise KitError(f"{path}: section {section} includes {len(includes)} model files, not one")
    return path.parent / includes[0], block


# rppd
def _rppd(models, tech):
    corners = models / "cornerRES.lib"
    corner_statements = _statements(corners, _read(corners))
    sheet, model_file = {}, None
    for corner in RESISTOR_CORNERS:
        included, block = _included(corners, corner_statements, f"res_{corner}_mismatch")
        params, _ = _params(corners, block)
        sheet[corner] = _number(corners, params, "rsh_rppd")
        if model_file not in (None, included):
            raise KitError(f"{corners}: the mismatch corners include different files")
        model_file = included

    statements = _statements(model_file, _read(model_file))
    params, cards = _params(model_file, _block(model_file, statements, ".subckt", "rppd", ".ends"))
    if "res_rppd" not in cards:
        raise KitError(f"{model_file}: no .model res_rppd in subcircuit rppd")
    card = cards["res_rppd"]

    growth = _expression(model_file, params, "weff", rf"w\+({NUMBER})")
    _expression(model_file, params, "leff", re.escape(RPPD_LENGTH_RULE))
    _expression(model_file, params, "rz", re.escape(RPPD_END_RULE))
    _expression(model_file, card, "rsh", "rsh_rppd")
    tc2_end = _number(model_file, card, "tc2rc") if "tc2rc" in card else 0.0  # the R3 default

    limits = _tech(tech)
    return Rppd(
        sheet=sheet,
        width_growth=float(growth[1]) * 1e6,
        width_offset=_number(model_file, card, "xw"),
        kappa=_number(model_file, params, "kappa"),
        poly_space=_number(model_file, params, "ps") * 1e6,
        end_resistance=_number(model_file, params, "rzspec") * 1e6,
        tc1=_number(model_file, card, "tc1"),
        tc2=_number(model_file, card, "tc2"),
        tc1_end=_number(model_file, card, "tc1rc"),
        tc2_end=tc2_end,
        smm_rsh=_number(model_file, card, "smm_rsh"),
        smm_w=_number(model_file, card, "smm_w"),
        smm_l=_number(model_file, card, "smm_l"),
        **limits,
    )


def _tech(path):
    try:
        params = json.loads(_read(path))["techParams"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise KitError(f"{path}: can't read the PCell parameters ({error})") from error

    def value(key):
        if key not in params:
            raise KitError(f"{path}: {key} is missing")
        found = re.fullmatch(rf"({NUMBER})([munp]?)", str(params[key]).strip())
        if not found:
            raise KitError(f"{path}: {key} = {params[key]!r} is not a number")
        return float(found[1]) * SUFFIX.get(found[2], 1.0)

    return {"min_w": value("rppd_minW") * 1e6, "min_l": value("rppd_minL") * 1e6, "max_l": value("rppd_maxL") * 1e6,
            "max_bends": int(value("rppd_maxB")), "grid": value("grid")}


# npn13G2
def _npn(models):
    corners = models / "cornerHBT.lib"
    model_file, _ = _included(corners, _statements(corners, _read(corners)), "hbt_typ_mismatch")
    text = _read(model_file)
    params, cards = _params(model_file, _block(model_file, _statements(model_file, text), ".subckt", "npn13G2", ".ends"))

    if _number(model_file, params, "mm_ok") != 1:
        raise KitError(f"{model_file}: mm_ok of npn13G2 is not 1, so its area is not drawn")
    draw = _expression(model_file, params, "qarea", AREA_DRAW.pattern)
    nominal, spread = float(draw[1]), float(draw[2])
    if len(cards) != 1:
        raise KitError(f"{model_file}: subcircuit npn13G2 holds {len(cards)} models, not one")
    card = next(iter(cards.values()))

    # the measured range sits in the comment block above the subcircuit
    header = text[:re.search(r"^\.subckt\s+npn13G2\s", text, re.M | re.I).start()]
    ranges = VCE_RANGE.findall(header)
    if not ranges:
        raise KitError(f"{model_file}: no 'vce :(low - high) V' range above subcircuit npn13G2")
    low, high = (float(value) for value in ranges[-1])

    return Npn13G2(area_sigma=spread / nominal, emission=_number(model_file, card, "nf"), vce_range=(low, high),
                   vce_max=_number(model_file, card, "vce_max"), tnom=_number(model_file, card, "tnom"))


# drawing layers and interconnect
LAYER_FILE = Path("libs.tech", "klayout", "tech", "sg13g2.lyp")
INTERCONNECT_FILE = Path("libs.tech", "parasitics", "itf", "sg13g2_typ.itf")
ITF_ENTRY = re.compile(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{(.*)\}\s*$")
ITF_PAIR = re.compile(r"(\w+)\s*=\s*(\S+)")


@dataclass(frozen=True)
class Interconnect:
    """Typical sheet resistance of each conductor (ohm per square) and resistance of each via cut (ohm), from the
    kit's interconnect technology file."""

    path: Path
    sheet: dict
    via: dict  # name: (lower, upper, ohm)


def _root(name, pdk_root):
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported; scadiv sizes for {KIT} only")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    return Path(pdk_root) / name


def layers(name=KIT, pdk_root=None):
    """GDS (layer, datatype) of each named layer and purpose, such as 'Metal1.drawing', from the kit's KLayout layer
    properties."""
    import xml.etree.ElementTree as tree

    path = _root(name, pdk_root) / LAYER_FILE
    try:
        document = tree.fromstring(_read(path))
    except tree.ParseError as error:
        raise KitError(f"{path}: not a layer properties file ({error})") from error
    found = {}
    for entry in document.iter("properties"):
        label, source = entry.findtext("name"), entry.findtext("source")
        if not label or not source:
            continue
        numbers = re.fullmatch(r"\s*(\d+)/(\d+)(?:@\d+)?\s*", source)
        if not numbers:
            raise KitError(f"{path}: layer {label} has the source {source!r}, not LAYER/DATATYPE")
        found[label.strip()] = (int(numbers[1]), int(numbers[2]))
    if not found:
        raise KitError(f"{path}: no layers")
    return found


def interconnect(name=KIT, pdk_root=None):
    path = _root(name, pdk_root) / INTERCONNECT_FILE
    sheet, vias = {}, {}
    for number, line in enumerate(_read(path).splitlines(), 1):
        if not re.match(r"\s*(CONDUCTOR|VIA)\b", line):
            continue
        entry = ITF_ENTRY.match(line)
        if not entry:
            raise KitError(f"{path}:{number}: can't read {line.strip()!r}")
        pairs = dict(ITF_PAIR.findall(entry[3]))
        if ITF_PAIR.sub("", entry[3]).strip():
            raise KitError(f"{path}:{number}: can't read {ITF_PAIR.sub('', entry[3]).strip()!r}")
        key = "RPSQ" if entry[1] == "CONDUCTOR" else "RPV"
        value = pairs.get(key)
        if value is None or not re.fullmatch(NUMBER, value):
            raise KitError(f"{path}:{number}: {entry[2]} has {key}={value}, not a number")
        if entry[1] == "CONDUCTOR":
            sheet[entry[2]] = float(value)
        elif "FROM" not in pairs or "TO" not in pairs:
            raise KitError(f"{path}:{number}: via {entry[2]} names no FROM and TO")
        else:
            vias[entry[2]] = (pairs["FROM"], pairs["TO"], float(value))
    if not sheet or not vias:
        raise KitError(f"{path}: no conductors or no vias")
    return Interconnect(path, sheet, vias)
