import re
import subprocess

import pytest

from tests.conftest import ROOT

BENCH = ROOT / "benches" / "mirror_mismatch.sp"
STANDIN = ROOT / "tests" / "cases" / "mirror_standin.spice"


def run(tmp_path, ia, ib, standin=True):
    lines = BENCH.read_text().splitlines()
    header = [".param vdd=3.3 iin=200e-6", f".param ia_standin={ia} ib_standin={ib}"]
    if standin:
        header.append(f".include {STANDIN}")
    deck = tmp_path / "bench.sp"
    deck.write_text("\n".join(lines[:1] + header + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    found = re.search(r"^d_pct\s*=\s*(\S+)", done.stdout, re.M)
    return float(found[1]) if found else None, done.stdout + done.stderr


# the bench's sense and scale: D is I_CA/I_CB - 1, in percent
@pytest.mark.parametrize("ia, ib, expected", [(101e-6, 100e-6, 1.0), (100e-6, 101e-6, 100 / 101 * 100 - 100), (99.9e-6, 100e-6, -0.1)])
def test_d_of_known_currents(tmp_path, ia, ib, expected):
    value, log = run(tmp_path, ia, ib)
    assert value == pytest.approx(expected, abs=1e-6), log


def test_a_missing_cell_gives_no_figure(tmp_path):
    value, log = run(tmp_path, 101e-6, 100e-6, standin=False)
    assert value is None
