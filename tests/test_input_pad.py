import pytest

from nadir_load import config
from nadir_load.compare import meas_batch

CELL = "sg13g2_IOPadIn"
REDUCED = "typ_1p2V_1p8V_25C"


@pytest.fixture
def pad_in():
    return config.cell(CELL)


@pytest.fixture
def view(tmp_path):
    from nadir_load.kit.netlist_view import write_view
    write_view(CELL, tmp_path / "netlist")
    return tmp_path / "netlist"


def test_batch_deck_of_the_input_pad(pad_in, view):
    [(deck, _)] = meas_batch.batch_decks(pad_in, config.corner(REDUCED), pad_in.arcs[0], 6.0, 0.04, "rise",
                                         netlist_folder=view)
    assert "vin pad 0 pwl(0 0 5e-10 0 8e-09 1.8)" in deck and "* no other inputs" in deck
    assert "meas tran output_at when v(p2c)=0.6 rise=1" in deck and "meas tran input_at when v(pad)=0.9 rise=1" in deck


@pytest.mark.sim
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_slow_pad_edge_against_batch_deck(tmp_path, fresh_worker, view, pad_in, edge):
    # at 6 ns the receiver, which switches near a fifth of the pad swing, makes the rise delay negative
    from nadir_load.engine import pool

    def run(jobs):
        return [pool.run_job(job, tmp_path / "build") for job in jobs]

    engine, batch = meas_batch.check(pad_in, config.corner(REDUCED), pad_in.arcs[0], 6.0, 0.04, edge, run,
                                     netlist_folder=view)
    assert all(map(meas_batch.agrees, engine, batch)), (engine, batch)
    if edge == "rise":
        assert engine[0] < -0.05
    else:
        assert engine[0] > 2.0
