import threading
from concurrent.futures import ThreadPoolExecutor

from scadiv.layout.pcell import PCells

BUILDS = 4
ROUNDS = 2
DEVICES = [("ntap1", {"w": "1u", "l": "1u"}), ("npn13G2", {"Nx": 1}), ("rppd", {"w": "2u", "l": "10u", "b": 0})]


def build(folder, start):
    cells = PCells(folder)
    names = [cells.request(device, **params) for device, params in DEVICES]
    start.wait()
    made = cells.make()
    return made, [cells.cell(name).bounding_box() for name in names]


def test_concurrent_builds_all_succeed(tmp_path):
    # klayout is started by every build at the same moment, so their kit loads overlap
    for round_index in range(ROUNDS):
        start = threading.Barrier(BUILDS)
        with ThreadPoolExecutor(BUILDS) as pool:
            futures = [pool.submit(build, tmp_path / f"round{round_index}" / f"build{index}", start)
                       for index in range(BUILDS)]
            results = [future.result() for future in futures]

        assert [made for made, _ in results] == [len(DEVICES)] * BUILDS
        assert all(boxes == results[0][1] for _, boxes in results)
        for index in range(BUILDS):
            assert not list((tmp_path / f"round{round_index}" / f"build{index}").glob("run-*"))
