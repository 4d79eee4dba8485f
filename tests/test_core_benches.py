import re

import pytest

from scadiv import config, kit, netlist, sizing, spice
from scadiv.layout import floorplan
from tests.conftest import ROOT

@pytest.fixture(scope="module")
def core(tmp_path_factory):
    """The default chip's core schematic, written from its sizing."""
    folder = tmp_path_factory.mktemp("core")
    result = sizing.size(kit.load(), config.load(ROOT / "configs" / "default.toml").input_current)
    plan = floorplan.mirror_array(result.mirror.units, result.mirror.reference_nx)
    text = netlist.core(netlist.mirror(result.mirror, plan, "test"), netlist.steering(result.steering, "test"),
                        netlist.bias(result.bias, "test"), "test")
    path = folder / "core.spice"
    path.write_text(text)
    return path


def header(seed):
    """Typical models with mismatch, the corner's parameters, and the seed."""
    models = spice.kit_folder() / "models"
    lines = [f'.lib "{models / library}" {section}' for library, section in (
        ("cornerMOShv.lib", "mos_tt_mismatch"), ("cornerHBT.lib", "hbt_typ_mismatch"),
        ("cornerRES.lib", "res_typ_mismatch"))]
    return lines + [".temp 27", f".option seed={seed}", ".param vdd=3.3 vddl=1.2 iin=200e-6 fchop=1e6 vout=1.75"]


def run(folder, name, text):
    return spice.run(folder / name, text, 600).output


def figure(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert len(found) == 1, output[-2000:]
    return float(found[0])


def test_held_ratio_equals_the_operating_point(core, tmp_path):
    """With the gates held, the ratio bench's averaged error must equal |I3/I4 - 1| of an operating point of the same
    circuit within 5 ppm. The mismatch sample gives a D of some thousand ppm, so that a swapped sign, a lost factor of 2
    or a wrong window shows."""
    bench = (ROOT / "benches" / "ratio.sp").read_text().splitlines()
    title, body = bench[0], bench[1:]
    held = [line for line in body if not line.startswith(("Vswa ", "Vswb "))] + ["Vswa SWA 0 {vdd}", "Vswb SWB 0 0"]
    text = "\n".join([title, *header(5), f'.include "{core}"', *held]) + "\n"
    averaged = figure(run(tmp_path, "held", text), "error_ppm")

    op = [title, *header(5), f'.include "{core}"', "Xcore SWA SWB IIN OUT3 OUT4 VDD VSS GL3 GL4 GL3 GL4 core",
          "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Iin VDD IIN {iin}", "V3 OUT3 0 {vout}", "V4 OUT4 0 {vout}",
          "Vswa SWA 0 {vdd}", "Vswb SWB 0 0", ".nodeset v(IIN)=0.9", ".control", "op",
          "let op_ppm = abs(i(v3) / i(v4) - 1) * 1e6", "print op_ppm", ".endc", ".end"]
    static = figure(run(tmp_path, "op", "\n".join(op) + "\n"), "op_ppm")
    print(f"held ratio: transient {averaged:.3f} ppm, operating point {static:.3f} ppm")
    assert static > 300  # a real D, not a null
    assert averaged == pytest.approx(static, abs=5.0)
