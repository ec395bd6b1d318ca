import logging

import pytest

from nadir_load import config
from nadir_load.engine import pool
from nadir_load.engine.memory import grew, resident_bytes
from nadir_load.engine.session import Session, SimulationError
from nadir_load.kit import io_netlist
from nadir_load.pads import decks
from nadir_load.pads.arcs import arc_job, arc_point, collect

CELL = "sg13g2_IOPadOut16mA"
MEMORY_SHARE = 0.10
RUNS = 50


@pytest.mark.sim
def test_kit_netlist_still_fails(ngspice_folder, typical, pad16):
    # Once this stops raising, ngspice copes with the kit's antenna diodes and the view is no longer needed.
    folder = ngspice_folder / "kit"
    folder.mkdir()
    (folder / f"{CELL}.sp").write_text(f".include {io_netlist()}\n")
    arc = pad16.arcs[0]
    deck = decks.fill("arc", pad16, typical, arc.related, arc.pin, netlist_folder=folder)
    point = arc_point(pad16, typical, arc, 0.2, 5.0, "rise")
    session = Session()
    session.load("kit arc", deck)
    with pytest.raises(SimulationError) as caught:
        session.run(point.alters, point.analysis, [arc.pin], end=point.stop)
    assert caught.value.deck == "kit arc" and caught.value.point == point.alters
    assert "timestep too small" in caught.value.message.lower()


@pytest.mark.sim
def test_resident_memory_steady(ngspice_folder, view_folder, typical, pad16):
    arc = pad16.arcs[0]
    session = Session()
    session.load("memory", decks.fill("arc", pad16, typical, arc.related, arc.pin, netlist_folder=view_folder))
    alters = ("alter @vin[pulse] = [ 0 1.2 0.1n 0.1n 0.1n 1 2 ]", "alter cload = 0.1p")
    session.run(alters, "tran 20p 1n 0 20p", [arc.pin], end=1e-9)
    before = resident_bytes()
    for _ in range(RUNS):
        session.run(alters, "tran 20p 1n 0 20p", [arc.pin], end=1e-9)
    assert not grew(before, resident_bytes(), MEMORY_SHARE)


@pytest.mark.sim
def test_arc_point_and_cache(fresh_worker, view_folder, typical, pad16, monkeypatch):
    build = fresh_worker / "build"
    job = arc_job(pad16, typical, pad16.arcs[0], [(0.2, 2.7)], netlist_folder=view_folder)
    results = pool.run_job(job, build=build)
    assert [entry["extensions"] for entry in results] == [0, 0]
    figures = collect(results, pad16.arcs[0])[0]
    assert 1 < figures["cell_rise"] < 3 and 1 < figures["cell_fall"] < 3
    assert figures["rise_transition"] > 0 and figures["fall_transition"] > 0

    def simulate(*args):
        raise AssertionError("simulated again instead of reading the cache")

    monkeypatch.setattr(pool, "_simulate", simulate)
    assert pool.run_job(job, build=build) == [dict(entry, cached=True) for entry in results]
    assert len(list((build / "cache").rglob("*.json"))) == 2
    [handler] = logging.getLogger("InSpice").handlers
    assert handler.baseFilename == str(build / "run" / pool.LOCAL / f"{pool.label()}.log")
