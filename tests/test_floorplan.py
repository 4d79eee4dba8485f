import numpy as np
import pytest

from scadiv.layout.floorplan import Unit, mirror_array, moment_error, moments


@pytest.fixture(scope="module")
def plan():
    return mirror_array(64, 4)


def test_group_sizes(plan):
    counts = {name: len(plan.group(name)) for name in "ABRD"}
    assert counts == {"A": 64, "B": 64, "R": 32, "D": 2 * plan.columns + 2 * (plan.rows - 2)}
    emitters = {name: sum(unit.nx for unit in plan.group(name)) for name in "ABR"}
    assert emitters["R"] == emitters["A"] + emitters["B"]


def test_every_ring_site_is_a_dummy_and_every_inner_site_is_taken(plan):
    taken = {}
    for unit in plan.units:
        sites = [unit.column] if unit.nx == 1 else [unit.column - 0.5, unit.column + 0.5]
        for column in sites:
            assert (unit.row, column) not in taken
            taken[(unit.row, column)] = unit.group
    for row in range(plan.rows):
        for column in range(plan.columns):
            ring = row in (0, plan.rows - 1) or column in (0, plan.columns - 1)
            assert ((row, column) in taken) and ((taken[(row, column)] == "D") == ring)


def test_common_centroid_within_10_nm(plan):
    centres = [moments(plan.group(name))[0] for name in "ABR"]
    for centre in centres[1:]:
        assert np.abs(centre - centres[0]).max() < 0.010


def test_second_moments_within_1_percent(plan):
    assert moment_error({name: plan.group(name) for name in "ABR"}) < 0.01


def test_point_symmetry_keeps_groups_and_the_mirror_exchanges_a_and_b(plan):
    width, height = plan.columns - 1, plan.rows - 1
    sites = {(unit.row, unit.column): unit.group for unit in plan.units}
    for (row, column), group in sites.items():
        assert sites[(height - row, width - column)] == group
        assert sites[(row, width - column)] == {"A": "B", "B": "A"}.get(group, group)


def test_no_row_or_column_holds_a_single_group(plan):
    for row in range(1, plan.rows - 1):
        groups = {unit.group for unit in plan.units if unit.row == row}
        assert {"A", "B"} <= groups
    for column in range(1, plan.columns - 1):
        groups = {unit.group for unit in plan.units if unit.column == column}
        assert {"A", "B"} <= groups


def _spread(scale_x):
    return [Unit("A", row, column * scale_x, 1) for row in (0, 4) for column in (0, 4)]


def test_moment_error_takes_the_worse_group_in_either_order():
    even = _spread(1.0)
    wide, wider = _spread(1.02), _spread(1.04)
    first = moment_error({"A": even, "B": wide, "R": wider})
    second = moment_error({"A": even, "B": wider, "R": wide})
    assert first == pytest.approx(second)
    assert first == pytest.approx(1.04 ** 2 - 1, rel=1e-6)


def test_an_array_that_does_not_fill_its_rows_is_refused():
    with pytest.raises(ValueError):
        mirror_array(60, 4)
    with pytest.raises(ValueError):
        mirror_array(64, 8)
