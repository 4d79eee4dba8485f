import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path


KIT = "ihp-sg13g2"
RATIO = 2

# accepted operating band, A and Hz
INPUT_CURRENT_BAND = (200e-6, 200e-6)
COMMUTATION_RATE_BAND = (1e6, 1e6)
BAND_TOLERANCE = 1e-9

NAME_PATTERN = re.compile(r"[A-Za-z][A-Za-z0-9_-]*")

FIELDS = {
    "chip": ("name", "kit"),
    "divider": ("input_current", "ratio", "commutation_rate"),
    "pad": ("load_capacitance",),
}

TOML_TYPES = {
    str: "a string",
    bool: "a boolean",
    int: "an integer",
    float: "a float",
    list: "an array",
    dict: "a table",
}


class ConfigError(ValueError):
    pass


@dataclass(frozen=True)
class Config:
    name: str
    kit: str
    input_current: float
    ratio: int
    commutation_rate: float
    pad_load_capacitance: float
    path: Path


def load(path) -> Config:
    path = Path(path)

    try:
        with path.open("rb") as file:
            document = tomllib.load(file)
    except OSError as error:
        raise ConfigError(f"{path}: could not be read ({error.strerror or error})") from error
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: could not be parsed ({error})") from error

    _check_layout(document, path)

    name = _string(document, "chip.name", path)
    if not NAME_PATTERN.fullmatch(name):
        raise ConfigError(
            f"{path}: chip.name {name!r} must start with a letter and hold only "
            "letters, digits, '_' and '-', because it is used as the build folder name"
        )

    kit = _string(document, "chip.kit", path)
    if kit != KIT:
        raise ConfigError(f"{path}: chip.kit is {kit!r}, but the only supported kit is {KIT!r}")

    ratio = _number(document, "divider.ratio", path)
    if ratio != RATIO:
        raise ConfigError(f"{path}: divider.ratio is {ratio!r}, but only {RATIO} is supported")

    input_current = _number(document, "divider.input_current", path)
    _check_band(input_current, INPUT_CURRENT_BAND, "divider.input_current", "A", path)

    commutation_rate = _number(document, "divider.commutation_rate", path)
    _check_band(commutation_rate, COMMUTATION_RATE_BAND, "divider.commutation_rate", "Hz", path)

    load_capacitance = _number(document, "pad.load_capacitance", path)
    if not (math.isfinite(load_capacitance) and load_capacitance > 0):
        raise ConfigError(
            f"{path}: pad.load_capacitance must be a positive finite number of farads, "
            f"not {load_capacitance!r}"
        )

    return Config(
        name=name,
        kit=kit,
        input_current=float(input_current),
        ratio=RATIO,
        commutation_rate=float(commutation_rate),
        pad_load_capacitance=float(load_capacitance),
        path=path,
    )


def _check_layout(document, path):
    # tables
    for table in FIELDS:
        if table in document and not isinstance(document[table], dict):
            raise ConfigError(f"{path}: {table} must be a table, not {_describe(document[table])}")

    # unknown entries
    unknown = [table for table in document if table not in FIELDS]
    for table, keys in FIELDS.items():
        unknown += [f"{table}.{key}" for key in document.get(table, {}) if key not in keys]
    if unknown:
        verb = "is" if len(unknown) == 1 else "are"
        raise ConfigError(f"{path}: {', '.join(unknown)} {verb} not recognised")

    # missing entries
    missing = [
        f"{table}.{key}"
        for table, keys in FIELDS.items()
        for key in keys
        if key not in document.get(table, {})
    ]
    if missing:
        verb = "is" if len(missing) == 1 else "are"
        raise ConfigError(f"{path}: {', '.join(missing)} {verb} missing")


def _lookup(document, field):
    table, key = field.split(".")
    return document[table][key]


def _describe(value):
    return TOML_TYPES.get(type(value), type(value).__name__)


def _string(document, field, path):
    value = _lookup(document, field)
    if not isinstance(value, str):
        raise ConfigError(f"{path}: {field} must be a string, not {_describe(value)}")
    return value


def _number(document, field, path):
    value = _lookup(document, field)
    # bool is a subclass of int, so it has to be turned away explicitly
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ConfigError(f"{path}: {field} must be a number, not {_describe(value)}")
    return value


def _check_band(value, band, field, unit, path):
    low, high = band
    low_edge = low - abs(low) * BAND_TOLERANCE
    high_edge = high + abs(high) * BAND_TOLERANCE
    if not (low_edge <= value <= high_edge):
        raise ConfigError(
            f"{path}: {field} is {value!r} {unit}, outside the accepted band "
            f"{low:g} {unit} to {high:g} {unit}. The band only widens with a recorded variant run."
        )
