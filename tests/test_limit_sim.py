import pytest

from nadir_load import config
from nadir_load.compare import meas_batch
from nadir_load.config import ROOT
from nadir_load.engine import pool
from nadir_load.liberty.reader import read_cell
from nadir_load.limits import transition

CELL = "sg13g2_IOPadOut4mA"
NOMINAL = "typ_1p2V_3p3V_25C"


@pytest.fixture
def view(tmp_path):
    from nadir_load.kit.netlist_view import write_view
    write_view(CELL, tmp_path / "netlist")
    return tmp_path / "netlist"


@pytest.mark.sim
def test_transition_at_the_limit_against_batch_deck(tmp_path, fresh_worker, view):
    # the rise limit of the 4 mA pad found from its committed table, then its transition at that
    # load measured again by the batch deck with .meas; the fall edge at the same load differs by
    # more than the bound, so a swapped edge fails
    cell, corner = config.cell(CELL), config.corner(NOMINAL)
    path = ROOT / "lib" / NOMINAL / f"{CELL}.lib"
    [arc] = read_cell(path.read_text(), CELL, path)["arcs"]
    found = {}
    for edge in ("rise", "fall"):
        task = {"cell": cell, "corner": corner, "arc": cell.arcs[0], "edge": edge, "rule": 1.2,
                "slew": arc["input_slew_ns"][-1], "loads": arc["load_pf"],
                "row": arc["tables"][transition.TRANSITION[edge]][-1], "netlist_folder": view}
        found[edge] = transition.capacitance_task(task)
    limit, edge = transition.least_load(list(found.values()))
    assert 0.5 < limit < 3.0

    def run(jobs):
        return [pool.run_job(job, tmp_path / "build") for job in jobs]

    engine, batch = meas_batch.check(cell, corner, cell.arcs[0], arc["input_slew_ns"][-1], limit, edge, run,
                                     netlist_folder=view)
    assert meas_batch.agrees(found[edge]["transition_at_limit_ns"], batch[1])
    assert batch[1] < 1.2
    other = "fall" if edge == "rise" else "rise"
    _, swapped = meas_batch.check(cell, corner, cell.arcs[0], arc["input_slew_ns"][-1], limit, other, run,
                                  netlist_folder=view)
    assert not meas_batch.agrees(batch[1], swapped[1])



@pytest.mark.sim
def test_load_read_on_a_fast_row_against_a_direct_bisection(tmp_path, fresh_worker):
    # the 0.08 ns row of sg13g2_IOPadOut16mA at 1.8 V, read from its committed tables as the load
    # report reads it, against a bisection on direct transients at that input slew
    from nadir_load.kit.netlist_view import write_view
    from nadir_load.limits.report import slew_loads
    name, corner = "sg13g2_IOPadOut16mA", config.corner("typ_1p2V_1p8V_25C")
    write_view(name, tmp_path / "netlist")
    cell = config.cell(name)
    path = ROOT / "lib" / corner.name / f"{name}.lib"
    record = read_cell(path.read_text(), name, path)
    [arc] = record["arcs"]
    row = next(entry for entry in slew_loads(record, "pad", 1.2) if entry["slew_ns"] == pytest.approx(0.08))
    # about 0.44 ns per pF here, so 1 ps of table error moves the read load by about 2 fF
    assert row["fF_per_ps"] < 5
    index = arc["input_slew_ns"].index(row["slew_ns"])
    task = {"cell": cell, "corner": corner, "arc": cell.arcs[0], "edge": row["edge"], "rule": 1.2,
            "slew": row["slew_ns"], "loads": arc["load_pf"],
            "row": arc["tables"][transition.TRANSITION[row["edge"]]][index], "netlist_folder": tmp_path / "netlist"}
    found = transition.capacitance_task(task)
    assert found["limit_pf"] == pytest.approx(row["load_pf"], rel=0.05)
    # the largest slew's written limit is the smaller
    assert found["limit_pf"] > record["limits"]["max_capacitance"]["pad"]
