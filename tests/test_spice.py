import pytest

from scadiv import spice


@pytest.mark.parametrize("output, expected", [
    ("ppm_per_v = 12.5\nvce_min_v = 0.45\n", {"ppm_per_v": 12.5, "vce_min_v": 0.45}),
    ("ppm_per_v = nan\n", {}),
    ("ppm_per_v = twelve\n", {}),
    ("ppm_per_v = 1\nppm_per_v = 2\n", {"ppm_per_v": 2.0}),
    ("const.slope_commutating = 1.6e+02\ntran1.total_commutating = 2.0e-04\n",
     {"slope_commutating": 160.0, "total_commutating": 2e-4}),
])
def test_figures(output, expected):
    assert spice.figures(output) == expected


def test_a_run_keeps_its_deck_and_log(tmp_path):
    done = spice.run(tmp_path / "run", "* two volts\nV1 a 0 2\nR1 a 0 1k\n.control\nop\nlet volts = v(a)\nprint volts\n.endc\n.end\n", 60)
    assert not done.failed and spice.figures(done.output)["volts"] == pytest.approx(2.0)
    assert (tmp_path / "run" / "deck.sp").is_file() and (tmp_path / "run" / "run.log").is_file()


def test_a_run_sets_one_thread_after_its_title(tmp_path):
    spice.run(tmp_path / "run", "* two volts\nV1 a 0 2\nR1 a 0 1k\n.control\nop\n.endc\n.end\n", 60)
    assert (tmp_path / "run" / "deck.sp").read_text().splitlines()[:3] == ["* two volts", ".option num_threads=1",
                                                                           "V1 a 0 2"]


def test_an_error_marks_the_run_failed(tmp_path):
    done = spice.run(tmp_path / "run", "* broken\nX1 a 0 nothing\n.control\nop\n.endc\n.end\n", 60)
    assert done.failed


def test_no_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT"):
        spice.run(tmp_path / "run", "* nothing\n.end\n", 60)


def test_ngspice_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(spice.SpiceError, match="ngspice can't be run"):
        spice.batch(tmp_path, "deck", "* empty\n.end\n", "deck.log")
