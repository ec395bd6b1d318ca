import pytest

from nadir_load.config import ConfigError
from nadir_load.engine.pool import Job, Point
from nadir_load.interconnect import chart
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.lines import WireRC

# made-up wire values of the size of Metal2 at 0.21 um
WIRE = WireRC.of(0.44, 0.0175, 0.1234, 0.0381, 0.0142)


def row(aggressor="sg13g2_inv_1", spacing=0.21, length=50.0, kind="crosstalk", direction="rise",
        neighbours=None, **figures):
    found = {"victim": "sg13g2_inv_1", "aggressor": aggressor, "layer": "Metal2", "spacing_um": spacing,
             "length_um": length, "segments": 20, "kind": kind, "direction": direction,
             "neighbours": neighbours or ("together" if kind == "crosstalk" else "quiet"), "entry": "key:digest"}
    found.update(figures)
    return found


def table(spacings=(0.21,), lengths=(50.0, 5000.0)):
    """A whole made-up sweep: both aggressor drivers, delay only with equal aggressors."""
    rows = []
    for aggressor in ("sg13g2_inv_1", "sg13g2_buf_16"):
        for spacing in spacings:
            for length in lengths:
                rows.append(row(aggressor, spacing, length, direction="rise", peak_v=0.2,
                                peak_pct=20.0 + length / 1000))
                rows.append(row(aggressor, spacing, length, direction="fall", peak_v=-0.4,
                                peak_pct=33.0 + length / 1000))
                if aggressor != "sg13g2_inv_1":
                    continue
                for state in ("quiet", "with", "against"):
                    for edge in ("rise", "fall"):
                        rows.append(row(aggressor, spacing, length, kind="line_delay", direction=edge,
                                        neighbours=state, line_delay_ps=length / 3, stage_delay_ps=length / 2,
                                        slew_ps=length))
    return rows


@pytest.mark.parametrize("rise, fall", [(19.2, 33.2), (33.2, 19.2)])
def test_worst_noise_takes_the_larger_direction_in_both_orders(rise, fall):
    for order in ((("rise", rise), ("fall", fall)), (("fall", fall), ("rise", rise))):
        rows = [row(direction=direction, peak_v=pct / 100 * 1.2, peak_pct=pct) for direction, pct in order]
        assert chart.worst_noise(rows) == {("sg13g2_inv_1", "sg13g2_inv_1", "Metal2", 0.21, 50.0): 33.2}


def test_grid_covers_every_aggressor_spacing_and_length():
    wire = settings_module.load()
    found = chart.grid(wire, "sg13g2_inv_1", "Metal2", ("sg13g2_inv_1", "sg13g2_buf_16"), lambda spacing: WIRE)
    assert len(found) == 2 * len(wire.spacing_um) * len(wire.length_um)
    assert {lines.segments for lines in found} == {wire.segments["Metal2"]}
    with pytest.raises(ConfigError, match="unknown driver"):
        chart.grid(wire, "sg13g2_inv_3", "Metal2", ("sg13g2_inv_1",), lambda spacing: WIRE)
    with pytest.raises(ConfigError, match="layer 'Metal3'"):
        chart.grid(wire, "sg13g2_inv_1", "Metal3", ("sg13g2_inv_1",), lambda spacing: WIRE)


def test_rows_refuse_missing_results():
    wire = settings_module.load()
    coupled = chart.grid(wire, "sg13g2_inv_1", "Metal2", ("sg13g2_inv_1",), lambda spacing: WIRE)[0]
    job = Job(name="lines", kind="crosstalk", deck="", points=[Point(("crosstalk", "rise"), (), "", 0.0, 1e-12),
                                                                Point(("crosstalk", "fall"), (), "", 0.0, 1e-12)])
    with pytest.raises(chart.ChartError, match="1 results for 2 runs"):
        chart.rows([(coupled, job)], [[{"peak_v": 0.1, "peak_pct": 8.3, "entry": "k:d"}]])
    with pytest.raises(chart.ChartError, match="no peak_pct"):
        chart.rows([(coupled, job)], [[{"peak_v": 0.1, "entry": "k:d"}, {"peak_v": 0.1, "entry": "k:d"}]])


def test_csv_round_trip(tmp_path):
    path = tmp_path / "sweep.csv"
    chart.write_csv(table(), path)
    back = chart.read_csv(path)
    assert len(back) == len(table())
    assert back[0]["peak_pct"] == pytest.approx(20.05) and back[0]["length_um"] == 50.0


def test_missing_and_garbled_csv(tmp_path):
    with pytest.raises(chart.ChartError, match="missing"):
        chart.read_csv(tmp_path / "none.csv")
    path = tmp_path / "sweep.csv"
    chart.write_csv(table(), path)
    text = path.read_text().splitlines()
    (tmp_path / "columns.csv").write_text("\n".join([text[0].replace("peak_pct", "peak")] + text[1:]))
    with pytest.raises(chart.ChartError, match="columns are not"):
        chart.read_csv(tmp_path / "columns.csv")
    (tmp_path / "number.csv").write_text("\n".join(text[:2] + [text[2].replace("-0.4", "low")] + text[3:]))
    with pytest.raises(chart.ChartError, match="line 3"):
        chart.read_csv(tmp_path / "number.csv")
    (tmp_path / "kind.csv").write_text("\n".join(text[:2] + [text[2].replace("crosstalk", "noise")] + text[3:]))
    with pytest.raises(chart.ChartError, match="line 3: unknown kind 'noise'"):
        chart.read_csv(tmp_path / "kind.csv")


def test_jobs_run_delay_with_every_neighbour_state_only_beside_equal_aggressors():
    wire = settings_module.load()
    chart_lines = chart.grid(wire, "sg13g2_inv_1", "Metal2", ("sg13g2_inv_1", "sg13g2_buf_16"), lambda spacing: WIRE)
    found = chart.jobs(wire, [chart_lines[0], chart_lines[-1]])
    assert [(coupled.aggressor, job.kind) for coupled, job in found] == [
        ("sg13g2_inv_1", "crosstalk"), ("sg13g2_inv_1", "line_delay"), ("sg13g2_buf_16", "crosstalk")]
    delay = found[1][1]
    assert [chart.point_names(point) for point in delay.points] == [
        (edge, state) for state in ("quiet", "with", "against") for edge in ("rise", "fall")]
    assert [chart.point_names(point) for point in found[0][1].points] == [("rise", "together"), ("fall", "together")]
    # the crosstalk and delay jobs of one set of lines share one deck, so a worker loads it once
    assert found[0][1].deck == delay.deck


def test_rows_name_each_point_by_its_label():
    wire = settings_module.load()
    coupled = chart.grid(wire, "sg13g2_inv_1", "Metal2", ("sg13g2_inv_1",), lambda spacing: WIRE)[0]
    [_, (_, delay)] = chart.jobs(wire, [coupled])
    figures = [{"line_delay_ps": index, "stage_delay_ps": 10 + index, "slew_ps": 20 + index, "entry": "k:d"}
               for index in range(len(delay.points))]
    found = chart.rows([(coupled, delay)], [figures])
    assert [(entry["direction"], entry["neighbours"], entry["line_delay_ps"]) for entry in found] == [
        ("rise", "quiet", 0), ("fall", "quiet", 1), ("rise", "with", 2), ("fall", "with", 3),
        ("rise", "against", 4), ("fall", "against", 5)]


def test_complete_sweep_is_taken_and_a_missing_or_extra_row_is_refused():
    spacings, lengths = (0.21, 2.1), (50.0, 500.0, 5000.0)
    aggressors = ("sg13g2_inv_1", "sg13g2_buf_16")
    whole = table(spacings, lengths)
    assert len(whole) == 2 * 3 * (2 + 6 + 2)
    assert chart.complete(whole, "sweep", "sg13g2_inv_1", "Metal2", aggressors, spacings, lengths) is whole
    missing = [entry for entry in whole if not (entry["length_um"] == 500.0 and entry["neighbours"] == "against"
                                                and entry["direction"] == "fall")]
    with pytest.raises(chart.ChartError, match="no row sg13g2_inv_1 0.21 500.0 line_delay fall against"):
        chart.complete(missing, "sweep", "sg13g2_inv_1", "Metal2", aggressors, spacings, lengths)
    with pytest.raises(chart.ChartError, match="stands twice"):
        chart.complete(whole + whole[:1], "sweep", "sg13g2_inv_1", "Metal2", aggressors, spacings, lengths)
    extra = whole + [row(length=777.0, peak_v=0.1, peak_pct=8.0)]
    with pytest.raises(chart.ChartError, match="not a point of the sweep"):
        chart.complete(extra, "sweep", "sg13g2_inv_1", "Metal2", aggressors, spacings, lengths)
    other = [dict(entry, layer="Metal5") for entry in whole]
    with pytest.raises(chart.ChartError, match="wanted sg13g2_inv_1 on Metal2"):
        chart.complete(other, "sweep", "sg13g2_inv_1", "Metal2", aggressors, spacings, lengths)


def test_csv_refuses_an_unknown_neighbour_state(tmp_path):
    path = tmp_path / "sweep.csv"
    chart.write_csv(table(), path)
    text = path.read_text().replace(",rise,quiet,", ",rise,idle,", 1)
    path.write_text(text)
    with pytest.raises(chart.ChartError, match="neighbours 'idle'"):
        chart.read_csv(path)


@pytest.mark.parametrize("rise, fall", [(0.23, -0.4), (0.4, -0.23)])
def test_worst_noise_in_volts_takes_the_larger_magnitude_in_both_orders(rise, fall):
    for order in (("rise", rise), ("fall", fall)), (("fall", fall), ("rise", rise)):
        rows = [row(direction=direction, peak_v=value, peak_pct=abs(value) / 1.2 * 100) for direction, value in order]
        assert chart.worst_noise(rows, "peak_v") == {("sg13g2_inv_1", "sg13g2_inv_1", "Metal2", 0.21, 50.0): 0.4}
