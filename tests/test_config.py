import dataclasses
import re
from pathlib import Path

import pytest

from scadiv.config import Config, ConfigError, load


DEFAULT = Path(__file__).parents[1] / "configs" / "default.toml"

FIELDS = [
    "chip.name",
    "chip.kit",
    "divider.input_current",
    "divider.ratio",
    "divider.commutation_rate",
    "pad.load_capacitance",
]


def default_text():
    return DEFAULT.read_text()


def set_value(text, field, value):
    key = field.split(".")[1]
    edited, count = re.subn(rf"^{key} = .*$", f"{key} = {value}", text, flags=re.MULTILINE)
    assert count == 1, field
    return edited


def drop_field(text, field):
    key = field.split(".")[1]
    edited, count = re.subn(rf"^{key} = .*\n", "", text, flags=re.MULTILINE)
    assert count == 1, field
    return edited


def drop_table(text, table):
    edited, count = re.subn(rf"^\[{table}\]\n(?:[^\[\n].*\n|\n)*", "", text, flags=re.MULTILINE)
    assert count == 1, table
    return edited


def write(tmp_path, text):
    path = tmp_path / "chip.toml"
    path.write_text(text)
    return path


def accepted(tmp_path, text):
    config = load(write(tmp_path, text))
    assert isinstance(config, Config)
    return config


def refused(tmp_path, text, field):
    path = write(tmp_path, text)
    with pytest.raises(ConfigError) as caught:
        load(path)
    message = str(caught.value)
    assert field in message
    assert list(tmp_path.iterdir()) == [path]
    return message


# default

def test_default_loads():
    config = load(DEFAULT)
    assert config.name == "default"
    assert config.kit == "ihp-sg13g2"
    assert config.input_current == 200e-6
    assert config.ratio == 2
    assert config.commutation_rate == 1e6
    assert config.pad_load_capacitance == 10e-12
    assert config.path == DEFAULT


def test_config_is_frozen():
    config = load(DEFAULT)
    with pytest.raises(dataclasses.FrozenInstanceError):
        config.ratio = 3


# file errors

def test_garbled_file(tmp_path):
    text = default_text().replace("[pad]", "[pad")
    path = write(tmp_path, text)
    with pytest.raises(ConfigError, match="could not be parsed"):
        load(path)
    assert list(tmp_path.iterdir()) == [path]


def test_missing_file(tmp_path):
    with pytest.raises(ConfigError, match="could not be read"):
        load(tmp_path / "absent.toml")
    assert list(tmp_path.iterdir()) == []


# missing and unknown entries

@pytest.mark.parametrize("field", FIELDS)
def test_missing_field(tmp_path, field):
    message = refused(tmp_path, drop_field(default_text(), field), field)
    assert "missing" in message


@pytest.mark.parametrize("table", ["chip", "divider", "pad"])
def test_missing_table(tmp_path, table):
    message = refused(tmp_path, drop_table(default_text(), table), table)
    for field in FIELDS:
        if field.startswith(table + "."):
            assert field in message
    assert "missing" in message


def test_unknown_key(tmp_path):
    text = default_text().replace("[divider]\n", "[divider]\nratoi = 2\n")
    refused(tmp_path, text, "divider.ratoi")


def test_unknown_table(tmp_path):
    text = default_text() + "\n[bias]\ncurrent = 1e-6\n"
    refused(tmp_path, text, "bias")


def test_table_given_as_value(tmp_path):
    text = 'pad = 1\n' + drop_table(default_text(), "pad")
    refused(tmp_path, text, "pad")


# types

@pytest.mark.parametrize(
    "field, value",
    [
        ("chip.name", "3"),
        ("chip.kit", "true"),
        ("divider.input_current", '"200e-6"'),
        ("divider.input_current", "true"),
        ("divider.ratio", '"2"'),
        ("divider.ratio", "true"),
        ("divider.commutation_rate", "[1e6]"),
        ("divider.commutation_rate", "false"),
    ],
)
def test_wrong_type(tmp_path, field, value):
    refused(tmp_path, set_value(default_text(), field, value), field)


# chip

@pytest.mark.parametrize("name", ["9chip", "a b", "", "-chip", "chip/top"])
def test_bad_chip_name(tmp_path, name):
    refused(tmp_path, set_value(default_text(), "chip.name", f'"{name}"'), "chip.name")


@pytest.mark.parametrize("name", ["chip", "div_a-2", "X"])
def test_good_chip_name(tmp_path, name):
    config = accepted(tmp_path, set_value(default_text(), "chip.name", f'"{name}"'))
    assert config.name == name


def test_unsupported_kit(tmp_path):
    message = refused(tmp_path, set_value(default_text(), "chip.kit", '"nokit"'), "chip.kit")
    assert "ihp-sg13g2" in message


# divider

@pytest.mark.parametrize("value", ["2", "2.0"])
def test_ratio_two(tmp_path, value):
    assert accepted(tmp_path, set_value(default_text(), "divider.ratio", value)).ratio == 2


@pytest.mark.parametrize("value", ["3", "1.5", "0", "-2", "nan"])
def test_ratio_other(tmp_path, value):
    refused(tmp_path, set_value(default_text(), "divider.ratio", value), "divider.ratio")


@pytest.mark.parametrize("value", ["200e-6", "2e-4", "0.0002", repr(200e-6 * (1 + 1e-10))])
def test_input_current_inside_band(tmp_path, value):
    config = accepted(tmp_path, set_value(default_text(), "divider.input_current", value))
    assert config.input_current == pytest.approx(200e-6, rel=1e-9)


@pytest.mark.parametrize(
    "value",
    [repr(200e-6 * (1 - 1e-6)), repr(200e-6 * (1 + 1e-6)), "199e-6", "201e-6", "0", "nan", "inf"],
)
def test_input_current_outside_band(tmp_path, value):
    message = refused(tmp_path, set_value(default_text(), "divider.input_current", value), "divider.input_current")
    assert "variant run" in message


@pytest.mark.parametrize("value", ["1e6", "1000000", "1.0e6", repr(1e6 * (1 + 1e-10))])
def test_commutation_rate_inside_band(tmp_path, value):
    config = accepted(tmp_path, set_value(default_text(), "divider.commutation_rate", value))
    assert config.commutation_rate == pytest.approx(1e6, rel=1e-9)


@pytest.mark.parametrize(
    "value",
    [repr(1e6 * (1 - 1e-6)), repr(1e6 * (1 + 1e-6)), "0.99e6", "1.01e6", "-1e6", "nan"],
)
def test_commutation_rate_outside_band(tmp_path, value):
    message = refused(
        tmp_path, set_value(default_text(), "divider.commutation_rate", value), "divider.commutation_rate"
    )
    assert "variant run" in message


# pad

@pytest.mark.parametrize("value", ['"10e-12"', "true", "0", "0.0", "-10e-12", "nan", "inf"])
def test_bad_pad_load(tmp_path, value):
    refused(tmp_path, set_value(default_text(), "pad.load_capacitance", value), "pad.load_capacitance")


def test_integer_pad_load(tmp_path):
    config = accepted(tmp_path, set_value(default_text(), "pad.load_capacitance", "1"))
    assert config.pad_load_capacitance == 1.0
