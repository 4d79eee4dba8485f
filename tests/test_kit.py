import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from scadiv import kit

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = Path("libs.tech/ngspice/models")
TECH = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
SECTION = {"resistors_mod_mismatch.lib": ".subckt rppd", "cornerRES.lib": ".LIB res_bcs_mismatch",
           "sg13g2_hbt_mod_mismatch.lib": ""}
FILES = [MODELS / name for name in ("cornerRES.lib", "resistors_mod_mismatch.lib", "cornerHBT.lib",
                                    "sg13g2_hbt_mod_mismatch.lib")] + [TECH]


@pytest.fixture(scope="module")
def facts():
    return kit.load("ihp-sg13g2", PDK_ROOT)


@pytest.fixture
def copied(tmp_path):
    """The files that scadiv.kit reads, copied into a PDK root of their own."""
    for name in FILES:
        target = tmp_path / "ihp-sg13g2" / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(PDK_ROOT / "ihp-sg13g2" / name, target)
    return tmp_path


def edit(root, name, old, new):
    """Replaces the first old after the section that scadiv.kit reads."""
    path = root / "ihp-sg13g2" / name
    text = path.read_text(encoding="latin-1")
    start = text.find(SECTION.get(name.name, ""))
    assert start >= 0 and old in text[start:]
    path.write_text(text[:start] + text[start:].replace(old, new, 1), encoding="latin-1")


# the plan's error budget and operating point
def test_mismatch_coefficients(facts):
    assert facts.npn.area_sigma == pytest.approx(0.10)
    assert facts.rppd.smm_rsh == pytest.approx(1.5)
    assert (facts.rppd.smm_w, facts.rppd.smm_l) == (pytest.approx(0.01), pytest.approx(0.01))


def test_sheet_resistance_and_corner_factors(facts):
    assert facts.rppd.sheet == {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
    typical = facts.rppd.resistance(2.0, 17.5, 3)
    assert facts.rppd.resistance(2.0, 17.5, 3, "bcs", 125) / typical == pytest.approx(0.918, abs=0.001)
    assert facts.rppd.resistance(2.0, 17.5, 3, "wcs", -40) / typical == pytest.approx(1.089, abs=0.001)


def test_vce_range_and_emission(facts):
    assert facts.npn.vce_range == (0.4, 2.0)
    assert facts.npn.vce_max == 1.6
    assert facts.npn.emission == pytest.approx(1.018)


def test_pcell_limits(facts):
    assert (facts.rppd.min_w, facts.rppd.min_l, facts.rppd.max_bends, facts.rppd.grid) == (0.5, 0.5, 100, 0.005)
    assert facts.rppd.legal(2.0, 17.515, 3) is None
    assert "under" in facts.rppd.legal(0.495, 17.5, 3)
    assert "outside" in facts.rppd.legal(2.0, 0.495, 3)
    assert "grid" in facts.rppd.legal(2.0, 17.5125, 3)
    assert "whole number" in facts.rppd.legal(2.0, 17.5, 101)


# second simulation: the model itself in ngspice
def _ngspice(folder, text):
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT), OMP_NUM_THREADS="1"))
    return dict((name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))


@pytest.mark.parametrize("library, temperature", [("typ", 27), ("bcs", 125), ("wcs", -40)])
def test_resistance_matches_the_simulator(facts, tmp_path, library, temperature):
    values = _ngspice(tmp_path, f"""* rppd resistance
.lib cornerRES.lib res_{library}
.temp {temperature}
XR1 a 0 0 rppd w=2u l=17.515u b=3
XR2 c 0 0 rppd w=10u l=2u b=0
V1 a 0 1m
V2 c 0 1m
.control
op
let long = -1m/i(V1)
let wide = -1m/i(V2)
print long
print wide
.endc
.end
""")
    assert values["long"] == pytest.approx(facts.rppd.resistance(2.0, 17.515, 3, library, temperature), rel=1e-5)
    assert values["wide"] == pytest.approx(facts.rppd.resistance(10.0, 2.0, 0, library, temperature), rel=1e-5)


def test_mismatch_matches_a_monte_carlo(facts, tmp_path):
    # 1500 fixed-seed draws: the sigma estimate scatters by about 2 %, so 6 % still separates sqrt(2) and 2
    values = _ngspice(tmp_path, """* rppd mismatch
.lib cornerRES.lib res_typ_mismatch
XR1 a 0 0 rppd w=2u l=17.515u b=3
XR2 c 0 0 rppd w=0.5u l=40u b=0
V1 a 0 1
V2 c 0 1
.control
let count = 1500
let long = vector(count)
let narrow = vector(count)
setseed 11
let index = 0
while index < count
  mc_source
  op
  let long[index] = -1/i(V1)
  let narrow[index] = -1/i(V2)
  let index = index + 1
end
let long_sigma = sqrt(mean((long - mean(long))^2)) / mean(long)
let narrow_sigma = sqrt(mean((narrow - mean(narrow))^2)) / mean(narrow)
print long_sigma
print narrow_sigma
.endc
.end
""")
    assert values["long_sigma"] == pytest.approx(facts.rppd.mismatch(2.0, 17.515, 3), rel=0.06)
    assert values["narrow_sigma"] == pytest.approx(facts.rppd.mismatch(0.5, 40.0, 0), rel=0.06)


def test_leg_length_inverts_the_resistance(facts):
    leg = facts.rppd.leg_length(10000.0, 2.0, 3)
    assert leg == pytest.approx(17.515, abs=0.003)
    assert facts.rppd.resistance(2.0, leg, 3) == pytest.approx(10000.0, rel=2e-4)


# refusals
def test_a_kit_of_another_name_is_refused():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.load("nokit", PDK_ROOT)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.load()


def test_the_copy_reads_like_the_kit(copied, facts):
    loaded = kit.load("ihp-sg13g2", copied)
    assert (loaded.rppd, loaded.npn) == (facts.rppd, facts.npn)


@pytest.mark.parametrize("name", FILES, ids=lambda path: path.name)
def test_a_missing_file(copied, name):
    (copied / "ihp-sg13g2" / name).unlink()
    with pytest.raises(kit.KitError, match=re.escape(name.name)):
        kit.load("ihp-sg13g2", copied)


@pytest.mark.parametrize("name, old, new, message", [
    (MODELS / "resistors_mod_mismatch.lib", "+smm_rsh=1.5", "+smm_rsh=1.5.2", "smm_rsh"),
    (MODELS / "resistors_mod_mismatch.lib", "+smm_w=0.01", "+smm_w 0.01", "smm_w"),
    (MODELS / "resistors_mod_mismatch.lib", "+xw=0.006\n", "", "xw is missing"),
    (MODELS / "resistors_mod_mismatch.lib", "+weff=w+0.006e-6", "+weff=w*1.003", "weff"),
    (MODELS / "cornerRES.lib", ".param rsh_rppd  = 234.0", ".param rsh_rppd  = 2 34.0", "cornerRES.lib:66: can't read"),
    (MODELS / "cornerRES.lib", ".ENDL res_wcs_mismatch", "", "res_wcs_mismatch"),
    (MODELS / "sg13g2_hbt_mod_mismatch.lib", "agauss(1, 0.1, (mm_ok", "agauss(1, 0.1x, (mm_ok", "qarea"),
    (MODELS / "sg13g2_hbt_mod_mismatch.lib", "vce :(0.4 - 2.0) V", "vce :(0.4 to 2.0) V", "vce"),
    (MODELS / "sg13g2_hbt_mod_mismatch.lib", "+ nf = 1.018", "+ nf = one", "nf"),
    (TECH, '"rppd_minW": "0.50u"', '"rppd_minW": "half"', "rppd_minW"),
], ids=["rsh-number", "w-pair", "xw-missing", "weff-form", "sheet", "section", "agauss", "vce", "nf", "tech"])
def test_a_garbled_line(copied, name, old, new, message):
    edit(copied, name, old, new)
    with pytest.raises(kit.KitError, match=re.escape(message)):
        kit.load("ihp-sg13g2", copied)


# layers and interconnect, which the geometry check reads
def copy_one(root, name):
    target = root / "ihp-sg13g2" / name
    target.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / name, target)
    return target


def test_layers_and_interconnect_of_the_kit():
    layers = kit.layers(pdk_root=PDK_ROOT)
    assert layers["Metal1.drawing"] == (8, 0) and layers["EmWind.drawing"] == (33, 0)
    assert layers["Metal5.text"] == (67, 25) and layers["PolyRes.drawing"] == (128, 0)
    wires = kit.interconnect(pdk_root=PDK_ROOT)
    assert wires.sheet["Metal1"] == 0.110 and wires.sheet["Metal4"] == 0.088
    assert wires.via["Via3"] == ("Metal3", "Metal4", 9.0)


@pytest.mark.parametrize("reader, name", [(kit.layers, kit.LAYER_FILE), (kit.interconnect, kit.INTERCONNECT_FILE)])
def test_a_missing_layer_or_interconnect_file(tmp_path, reader, name):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(kit.KitError, match=re.escape(name.name)):
        reader(pdk_root=tmp_path)


@pytest.mark.parametrize("reader, name, old, new, message", [
    (kit.layers, kit.LAYER_FILE, "<source>8/0</source>", "<source>eight/0</source>", "not LAYER/DATATYPE"),
    (kit.layers, kit.LAYER_FILE, "</layer-properties>", "", "not a layer properties file"),
    (kit.interconnect, kit.INTERCONNECT_FILE, "RPSQ=0.110", "RPSQ=0.1.10", "Metal1 has RPSQ=0.1.10, not a number"),
    (kit.interconnect, kit.INTERCONNECT_FILE, "RPV=9 }", "RPV=nine }", "Via4 has RPV=nine, not a number"),
], ids=["layer-source", "layer-xml", "sheet", "via"])
def test_a_garbled_layer_or_interconnect_line(tmp_path, reader, name, old, new, message):
    path = copy_one(tmp_path, name)
    text = path.read_text(encoding="latin-1")
    assert old in text
    path.write_text(text.replace(old, new, 1), encoding="latin-1")
    with pytest.raises(kit.KitError, match=re.escape(message)):
        reader(pdk_root=tmp_path)


def test_layers_of_a_kit_of_another_name():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.layers("nokit", PDK_ROOT)
