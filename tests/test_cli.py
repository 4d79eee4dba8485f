import json

from scadiv.cli import main
from tests.conftest import ROOT


def test_a_bad_configuration_writes_nothing(tmp_path, capsys):
    text = (ROOT / "configs" / "default.toml").read_text().replace('kit = "ihp-sg13g2"', 'kit = "nokit"')
    bad = tmp_path / "bad.toml"
    bad.write_text(text)
    build = tmp_path / "build"

    assert main(["build", str(bad), "--build", str(build)]) == 2
    assert "chip.kit" in capsys.readouterr().err
    assert not build.exists()


def test_the_default_chip_is_built(tmp_path):
    build = tmp_path / "build"
    assert main(["build", str(ROOT / "configs" / "default.toml"), "--build", str(build)]) == 0
    folder = build / "default"
    assert {path.name for path in folder.iterdir()} == {"mirror.gds", "mirror.spice", "sizing.json"}
    record = json.loads((folder / "sizing.json").read_text())["mirror"]
    assert record["units"] == 64 and record["v_re"] == 0.25
