import pytest

from scadiv.layout.pcell import PCellError, PCells


def test_a_device_is_made_once_and_reused(pcell_folder):
    cells = PCells(pcell_folder / "reuse")
    name = cells.request("npn13G2", Nx=1)
    assert cells.make() == 1
    assert cells.make() == 0
    assert PCells(pcell_folder / "reuse").request("npn13G2", Nx=1) == name

    (x0, y0), (x1, y1) = cells.cell(name).bounding_box()
    assert (round(x1 - x0, 3), round(y1 - y0, 3)) == (6.70, 7.11)


def test_changed_parameters_make_a_new_device(pcell_folder):
    cells = PCells(pcell_folder / "change")
    first = cells.request("rppd", w="2u", l="10u", b=0)
    second = cells.request("rppd", w="2u", l="12u", b=0)
    assert first != second
    assert cells.make() == 2
    (_, y0), (_, y1) = cells.cell(second).bounding_box()
    assert y1 - y0 == pytest.approx(12 + 2 * 0.61, abs=0.05)


def test_a_stale_record_is_made_again(pcell_folder):
    cells = PCells(pcell_folder / "stale")
    name = cells.request("npn13G2", Nx=2)
    cells.make()
    (pcell_folder / "stale" / f"{name}.json").write_text("[]")
    assert cells.make() == 1


def test_an_unknown_device_fails(pcell_folder):
    cells = PCells(pcell_folder / "unknown")
    cells.request("nodevice", w="1u")
    with pytest.raises(PCellError, match="SG13_dev has no PCell nodevice"):
        cells.make()
    assert not list((pcell_folder / "unknown").iterdir())


def test_a_bad_parameter_value_fails_with_the_kit_reason(pcell_folder):
    cells = PCells(pcell_folder / "badvalue")
    cells.request("npn13G2", Nx=1)
    cells.request("rppd", w="abc", l="10u", b=0)
    with pytest.raises(PCellError, match="could not convert string to float: 'abc'"):
        cells.make()
    assert not list((pcell_folder / "badvalue").iterdir())


def test_an_unknown_parameter_fails(pcell_folder):
    cells = PCells(pcell_folder / "badname")
    cells.request("rppd", w="2u", l="10u", b=0, bends=2)
    with pytest.raises(PCellError, match="SG13_dev rppd has no parameter bends"):
        cells.make()


def test_a_shared_temporary_folder_is_not_used(pcell_folder, tmp_path, monkeypatch):
    # the kit preprocesses ntap1 into TMPDIR/ntap1_code_pre.py, so a folder in its place breaks any klayout
    # that loads SG13_dev with this TMPDIR
    (tmp_path / "ntap1_code_pre.py").mkdir()
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    cells = PCells(pcell_folder / "tmpdir")
    name = cells.request("ntap1", w="1u", l="1u")
    assert cells.make() == 1
    assert cells.cell(name).bounding_box() is not None


def test_a_missing_kit_fails(pcell_folder, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    cells = PCells(pcell_folder / "nokit")
    cells.request("npn13G2", Nx=1)
    with pytest.raises(PCellError):
        cells.make()


def test_a_garbled_gds_fails(pcell_folder):
    cells = PCells(pcell_folder / "garbled")
    name = cells.request("npn13G2", Nx=3)
    cells.make()
    cells.path(name).write_bytes(b"not a gds file")
    with pytest.raises(PCellError):
        cells.cell(name)
