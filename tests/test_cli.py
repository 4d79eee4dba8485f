import contextlib
import io
import json
import re

import pytest

from scadiv.cli import main
from tests.conftest import ROOT

DEFAULT = ROOT / "configs" / "default.toml"


def test_a_bad_configuration_writes_nothing(tmp_path, capsys):
    text = DEFAULT.read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    build = tmp_path / "build"

    for command in ("size", "build"):
        assert main([command, str(bad), "--build", str(build)]) == 2
        assert "chip.kit" in capsys.readouterr().err
    assert not build.exists()


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        assert main(["size", str(DEFAULT), "--build", str(build)]) == 0
    return build, printed.getvalue(), json.loads((build / "default" / "sizing.json").read_text())


def _value(text, label):
    found = re.search(rf"^{re.escape(label)}\s+(\S+)", text, re.M)
    assert found, label
    return float(found[1])


def test_printed_sizing_agrees_with_the_record(sized):
    _, text, record = sized
    mirror = record["mirror"]
    assert _value(text, "k, npn13G2 of Nx = 1 in each of A and B") == mirror["units"]
    assert _value(text, "rppd segment w") == mirror["segment_w"]
    assert _value(text, "rppd segment l, each leg") == mirror["segment_l"]
    assert _value(text, "rppd segment b") == mirror["segment_bends"]
    assert _value(text, "rppd segment resistance") == round(mirror["segment_ohms"], 1)
    assert _value(text, "segments in each of A and B") == mirror["segments"]
    assert _value(text, "mirror area estimate") == round(record["area_um2"])

    for corner, prediction in record["prediction"].items():
        row = re.search(rf"^{corner}\s+(\S+) V\s+(\S+)\s+(\S+) %\s+(\S+) %\s+(\S+) %", text, re.M)
        assert row, corner
        printed = [float(value) for value in row.groups()]
        expected = [round(prediction["v_re"], 4), round(prediction["degeneration"], 3),
                    round(prediction["sigma_r_pct"], 4), round(prediction["sigma_d_pct"], 4),
                    round(3 * prediction["sigma_d_pct"], 4)]
        assert printed == expected
    assert re.search(rf"^{record['worst_corner']}\s.*worst$", text, re.M)

    assert float(re.search(r"static_d margin at \S+ (\S+) %", text)[1]) == round(record["d_margin_pct"], 4)
    assert float(re.search(r"compliance margin at \S+ (\S+) mV", text)[1]) == round(1000 * record["compliance_margin"], 1)
    assert record["fails"] == [] and "fails:" not in text


def test_the_mirror_is_built_from_the_record(sized, tmp_path):
    build, _, record = sized
    assert main(["build", str(DEFAULT), "--build", str(build)]) == 0
    folder = build / "default"
    assert {path.name for path in folder.iterdir()} >= {"mirror.gds", "mirror.spice", "sizing.json"}
    netlist = (folder / "mirror.spice").read_text()
    mirror = record["mirror"]
    assert f"w={mirror['segment_w']}u l={mirror['segment_l']:g}u b={mirror['segment_bends']}" in netlist
    assert netlist.count("XQA") == mirror["units"]


def test_build_without_a_sizing_fails(tmp_path, capsys):
    assert main(["build", str(DEFAULT), "--build", str(tmp_path)]) == 2
    assert "scadiv size" in capsys.readouterr().err


def test_build_refuses_a_garbled_or_failing_sizing(tmp_path, capsys):
    record = tmp_path / "default" / "sizing.json"
    record.parent.mkdir()
    record.write_text("{ not json")
    assert main(["build", str(DEFAULT), "--build", str(tmp_path)]) == 2
    assert "not JSON" in capsys.readouterr().err

    record.write_text(json.dumps({"mirror": {"units": 64}}))
    assert main(["build", str(DEFAULT), "--build", str(tmp_path)]) == 2
    assert "lacks" in capsys.readouterr().err


def test_a_failing_sizing_says_which_row_and_stops_the_build(tmp_path, capsys):
    assert main(["size", str(DEFAULT), "--build", str(tmp_path), "--v-re", "0.35"]) == 1
    assert "fails: compliance" in capsys.readouterr().out
    assert main(["build", str(DEFAULT), "--build", str(tmp_path)]) == 2
    assert "compliance" in capsys.readouterr().err


@pytest.mark.parametrize("target", ["0", "-0.75"])
def test_a_bad_target_is_refused(tmp_path, capsys, target):
    assert main(["size", str(DEFAULT), "--build", str(tmp_path), "--target", target]) == 2
    assert "target_3sigma_pct" in capsys.readouterr().err
    assert not (tmp_path / "default" / "sizing.json").exists()


def _proof(tmp_path, monkeypatch, prediction):
    monkeypatch.chdir(ROOT)
    folder = tmp_path / "default"
    folder.mkdir()
    (folder / "mirror.spice").write_text((ROOT / "tests" / "cases" / "mirror_standin_drawn.spice").read_text())
    (folder / "sizing.json").write_text(json.dumps({"mirror": {}, **prediction}))
    return main(["mc", str(DEFAULT), "--build", str(tmp_path), "--corner", "typical", "--samples", "6", "--proof"])


def test_mc_proof_fails_far_from_the_prediction(tmp_path, monkeypatch, capsys):
    # the stand-in's D draws 0.2 % sigma, so a prediction of 2 % lies far outside 30 %
    assert _proof(tmp_path, monkeypatch, {"prediction": {"typical": {"sigma_d_pct": 2.0}}}) == 1
    assert "mc-proof fails" in capsys.readouterr().out


def test_mc_proof_refuses_a_record_without_a_prediction(tmp_path, monkeypatch, capsys):
    assert _proof(tmp_path, monkeypatch, {}) == 2
    assert "predicts nothing at typical" in capsys.readouterr().err
