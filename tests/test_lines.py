import math
import re

import numpy as np
import pytest

from nadir_load.compare import line_batch
from nadir_load.compare.meas_batch import run_batch
from nadir_load.config import ConfigError
from nadir_load.engine import pool
from nadir_load.engine.pool import Unsettled
from nadir_load.interconnect import lines as lines_module
from nadir_load.interconnect import segments
from nadir_load.interconnect import settings as settings_module
from nadir_load.interconnect.lines import CROSSTALK, LINE_DELAY, START, CoupledLines, WireRC
from nadir_load.pads.waveform import WaveformError
from nadir_load.pads.waveform import crossings as waveform_crossings

# made-up wire values of the size of Metal2 at 0.21 um, for deck text and timing
NARROW = WireRC.of(0.44, 0.0175, 0.1234, 0.0381, 0.0142)
# line elements and coupling instances; the subcircuit's own capacitor has a parameter for its value
ELEMENT = re.compile(r"^([rc]\w+) (\S+) (\S+) ([-+.\deE]+)$|^(xcc\w+) (\S+) (\S+) coupling c=(\S+)$")


@pytest.fixture(scope="module")
def settings():
    return settings_module.load()


def coupled(victim="sg13g2_inv_1", aggressor="sg13g2_buf_16", length=200.0, count=4, rc=NARROW):
    return CoupledLines(victim, aggressor, "Metal2", 0.21, length, count, rc)


def elements(text):
    found = {}
    for line in text.splitlines():
        match = ELEMENT.match(line)
        if match:
            name, first, second, value = [group for group in match.groups() if group is not None]
            found[name] = (first, second, float(value))
    return found


def edited_settings(tmp_path, old, new):
    text = settings_module.PATH.read_text()
    assert old in text
    path = tmp_path / "interconnect.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_kinds_are_registered():
    for name in ("crosstalk", "line_delay", "transfer"):
        kind = pool.kind_object(name)
        assert kind.sources and isinstance(kind.settings, dict)


# DECK TEXT

def test_coupling_joins_victim_node_to_the_same_aggressor_node(settings):
    lines = coupled(count=4)
    found = elements(lines_module.deck(settings, lines))
    couplings = {name: value for name, value in found.items() if name.startswith("xcc")}
    assert len(couplings) == 3 * 5
    for first_line, second_line in (("victim", "left"), ("victim", "right"), ("left", "right")):
        for k in range(5):
            first, second, _ = couplings[f"xcc{first_line}{second_line}_{k}"]
            assert (first, second) == (f"{first_line}_{k}", f"{second_line}_{k}")
    # every other capacitor goes to ground
    for name, (first, second, _) in found.items():
        if name.startswith("c"):
            assert second == "0" and first.split("_")[0] in ("left", "victim", "right")


def test_end_capacitors_are_half_and_totals_are_c_times_length(settings):
    length, count = 200.0, 4
    found = elements(lines_module.deck(settings, coupled(length=length, count=count)))
    for line in ("left", "victim", "right"):
        ground = [found[f"cg{line}_{k}"][2] for k in range(count + 1)]
        assert ground[0] == ground[-1] == pytest.approx(ground[1] / 2, rel=1e-9, abs=0)
        assert len(set(ground[1:-1])) == 1
        own = NARROW.ground_ff_per_um if line == "victim" else NARROW.outer_ground_ff_per_um
        assert sum(ground) == pytest.approx(own * 1e-15 * length, rel=1e-8, abs=0)
        resistance = [found[f"r{line}_{k}"] for k in range(1, count + 1)]
        assert [(first, second) for first, second, _ in resistance] == \
            [(f"{line}_{k - 1}", f"{line}_{k}") for k in range(1, count + 1)]
        total = sum(value for _, _, value in resistance)
        assert total == pytest.approx(NARROW.r_ohm_per_um * length, rel=1e-8, abs=0)
    for pair, per_um in (("victimleft", NARROW.coupling_ff_per_um), ("victimright", NARROW.coupling_ff_per_um),
                         ("leftright", NARROW.outer_coupling_ff_per_um)):
        coupling = [found[f"xcc{pair}_{k}"][2] for k in range(count + 1)]
        assert coupling[0] == coupling[-1] == pytest.approx(coupling[1] / 2, rel=1e-9, abs=0)
        assert sum(coupling) == pytest.approx(per_um * 1e-15 * length, rel=1e-8, abs=0)


def test_drivers_receivers_and_saved_nodes(settings):
    text = lines_module.deck(settings, coupled(count=4))
    assert text.splitlines()[0].startswith("* nadir-load coupled-line deck: sg13g2_inv_1 victim, sg13g2_buf_16")
    assert "xdrive_victim victim_0 in_victim vdd vss sg13g2_inv_1" in text
    assert "xdrive_left left_0 in_left vdd vss sg13g2_buf_16" in text
    assert "xdrive_right right_0 in_right vdd vss sg13g2_buf_16" in text
    for line in ("left", "victim", "right"):
        assert f"xreceive_{line} out_{line} {line}_4 vdd vss sg13g2_inv_1" in text
    assert ".save v(in_victim) v(victim_0) v(victim_4) v(left_4) v(right_4)" in text
    assert ".lib " in text and "cornerMOSlv.lib mos_tt" in text and ".temp 25" in text and "vvdd vdd 0 1.2" in text


def test_line_values_enter_the_deck(settings):
    base = lines_module.deck(settings, coupled())
    for other in (coupled(length=201.0), coupled(count=5), coupled(rc=WireRC.of(0.44, 0.0175, 0.1235, 0.0381, 0.0142)),
                  coupled(rc=WireRC.of(0.44, 0.0175, 0.1234, 0.0382, 0.0142))):
        assert lines_module.deck(settings, other) != base


# STIMULUS

def shapes(point):
    return {re.match(r"alter @vin_(\w+)\[pwl\]", alter).group(1): alter.split("[ ")[1].rstrip(" ]")
            for alter in point.alters}


def test_crosstalk_inputs_hold_the_victim_and_switch_both_aggressors(settings):
    ramp = settings.ramp_ps * 1e-12 / 0.8
    rising = shapes(lines_module.crosstalk_point(settings, coupled(), "rise"))
    # an inverting victim is held low by a high input, buffer aggressors rise with their inputs
    assert rising["victim"] == f"0 1.2 {START:g} 1.2 {START + ramp:g} 1.2"
    assert rising["left"] == rising["right"] == f"0 0 {START:g} 0 {START + ramp:g} 1.2"
    falling = shapes(lines_module.crosstalk_point(settings, coupled("sg13g2_buf_16", "sg13g2_inv_1"), "fall"))
    assert falling["victim"] == f"0 1.2 {START:g} 1.2 {START + ramp:g} 1.2"
    assert falling["left"] == f"0 0 {START:g} 0 {START + ramp:g} 1.2"


def test_delay_inputs_switch_the_victim_with_aggressors_held_low(settings):
    ramp = settings.ramp_ps * 1e-12 / 0.8
    point = lines_module.delay_point(settings, coupled("sg13g2_inv_1", "sg13g2_inv_1"), "rise")
    found = shapes(point)
    assert found["victim"] == f"0 1.2 {START:g} 1.2 {START + ramp:g} 0"
    assert found["left"] == found["right"] == f"0 1.2 {START:g} 1.2 {START + ramp:g} 1.2"
    assert point.context["rising"] and not point.context["input_rising"]


@pytest.mark.parametrize("neighbours, aggressor_input", [("with", (1.2, 0.0)), ("against", (0.0, 1.2))])
def test_switching_neighbours_move_their_far_ends_with_or_against_the_victim(settings, neighbours, aggressor_input):
    ramp = settings.ramp_ps * 1e-12 / 0.8
    # an inverter victim's far end rises on a falling input; inverter aggressors moving with it do the same
    point = lines_module.delay_point(settings, coupled("sg13g2_inv_1", "sg13g2_inv_1"), "rise", neighbours=neighbours)
    found = shapes(point)
    before, after = aggressor_input
    assert found["victim"] == f"0 1.2 {START:g} 1.2 {START + ramp:g} 0"
    assert found["left"] == found["right"] == f"0 {before:g} {START:g} {before:g} {START + ramp:g} {after:g}"
    assert point.label == ("delay", "rise", neighbours)
    assert point.context["aggressor_final"] == (1.2 if neighbours == "with" else 0.0)
    # buffer aggressors take the opposite inputs for the same far-end edges
    buffered = shapes(lines_module.delay_point(settings, coupled("sg13g2_inv_1", "sg13g2_buf_16"), "rise",
                                               neighbours=neighbours))
    assert buffered["left"] == f"0 {after:g} {START:g} {after:g} {START + ramp:g} {before:g}"


def test_a_quiet_delay_point_keeps_its_label_and_an_unknown_state_is_refused(settings):
    assert lines_module.delay_point(settings, coupled(), "fall").label == ("delay", "fall")
    with pytest.raises(ValueError, match="neighbours 'idle'"):
        lines_module.delay_point(settings, coupled(), "fall", neighbours="idle")


def test_steps_come_from_the_ladder_and_windows_double(settings):
    for length in (50.0, 200.0, 5000.0):
        for driver in ("sg13g2_inv_1", "sg13g2_buf_16"):
            point = lines_module.crosstalk_point(settings, coupled(driver, driver, length), "rise")
            assert point.max_step in lines_module.STEPS
            assert point.stop / lines_module.GRAIN == pytest.approx(round(point.stop / lines_module.GRAIN))
            longer = CROSSTALK.extend(point)
            assert longer.context["window"] == 2 * point.context["window"] and longer.stop > point.stop
            assert f"tran {point.max_step:.4g} {longer.stop:.6g}" in longer.analysis


# SETTINGS AND ARGUMENTS

def test_a_missing_setting_fails_before_any_run(tmp_path, monkeypatch, capsys):
    path = edited_settings(tmp_path, 'cell = "sg13g2_inv_1"', "")
    monkeypatch.setattr(pool, "_pool", lambda *args: pytest.fail("a worker pool was started"))
    assert segments.main(["--layer", "Metal2", "--config", str(path), "--report", str(tmp_path / "report.md")]) == 2
    assert "[receiver] cell: missing" in capsys.readouterr().err


def test_a_garbled_setting_fails_before_any_run(tmp_path, monkeypatch, capsys):
    path = edited_settings(tmp_path, "ramp_ps = 20.0", 'ramp_ps = "fast"')
    monkeypatch.setattr(pool, "_pool", lambda *args: pytest.fail("a worker pool was started"))
    assert segments.main(["--layer", "Metal2", "--config", str(path), "--report", str(tmp_path / "report.md")]) == 2
    assert "[input] ramp_ps: 'fast' is not a finite number" in capsys.readouterr().err


def test_a_driver_output_the_kit_cell_lacks(tmp_path):
    path = edited_settings(tmp_path, 'sg13g2_buf_16 = { output = "X"', 'sg13g2_buf_16 = { output = "Y"')
    settings = settings_module.load(path)
    with pytest.raises(ConfigError, match=r"\[drivers\] sg13g2_buf_16: sg13g2_buf_16 has ports X A VDD VSS"):
        lines_module.crosstalk_job(settings, coupled())


def test_a_receiver_the_kit_lacks(tmp_path):
    settings = settings_module.load(edited_settings(tmp_path, 'cell = "sg13g2_inv_1"', 'cell = "sg13g2_inv_0"'))
    with pytest.raises(ConfigError, match=r"\[receiver\] cell: sg13g2_inv_0 is no subckt"):
        lines_module.delay_job(settings, coupled())


def test_bad_lines_are_refused(settings):
    with pytest.raises(ConfigError, match="unknown driver 'sg13g2_inv_3'"):
        lines_module.deck(settings, coupled("sg13g2_inv_3"))
    with pytest.raises(ConfigError, match="layers has no 'Metal3'"):
        lines_module.deck(settings, CoupledLines("sg13g2_inv_1", "sg13g2_inv_1", "Metal3", 0.21, 200.0, 4, NARROW))
    with pytest.raises(ValueError, match="length_um"):
        lines_module.deck(settings, coupled(length=math.nan))
    with pytest.raises(ValueError, match="segments"):
        lines_module.deck(settings, coupled(count=0))


def test_bad_wire_values_are_refused():
    with pytest.raises(ValueError, match="coupling_ff_per_um"):
        WireRC.of(0.44, 0.006, -0.12, 0.03, 0.01)
    with pytest.raises(ValueError, match="r_ohm_per_um"):
        WireRC.of(math.inf, 0.006, 0.12, 0.03, 0.01)
    with pytest.raises(ValueError, match="outer_ground_ff_per_um"):
        WireRC.of(0.44, 0.006, 0.12, math.nan, 0.01)
    with pytest.raises(ValueError, match="not ground plus twice the coupling"):
        WireRC(0.44, 0.006, 0.12, 0.126, 0.03, 0.01)


def test_field_solution_answer_is_read_by_name():
    class Answer:
        r_ohm_per_um, ground_ff_per_um, coupling_ff_per_um, total_ff_per_um = 0.44, 0.03, 0.022, 0.074
        outer_ground_ff_per_um, outer_coupling_ff_per_um = 0.05, 0.004
        spacing_um = 2.1

    assert WireRC.read(Answer()) == WireRC(0.44, 0.03, 0.022, 0.074, 0.05, 0.004)


# DECK AUDIT

def audited(settings, pattern, replacement, count=1):
    lines = coupled(count=4)
    text = lines_module.deck(settings, lines)
    changed, made = re.subn(pattern, replacement, text, count=count, flags=re.M)
    assert made == count or count == 0
    lines_module.audit(changed, lines)


def test_audit_passes_the_filled_deck(settings):
    audited(settings, r"^$", "", count=0)


@pytest.mark.parametrize("pattern, replacement, words", [
    # one coupling capacitor tied to ground instead of to its aggressor
    (r"^(xccvictimleft_2 victim_2) left_2", r"\1 0", "ground victim totals"),
    # one coupling capacitor on the next node of its aggressor
    (r"^(xccvictimright_2 victim_2) right_2", r"\1 right_3", "neither a node and ground"),
    # one ground capacitor doubled
    (r"^(cgleft_1 left_1 0) (\S+)", r"\1 2*\2", "is not a number"),
    (r"^(cgright_1 right_1 0 )", r"\g<1>1e-12+", "is not a number"),
    # the end halves written whole
    (r"^(xccleftright_0 left_0 right_0 coupling) c=(\S+)", r"\1 c=1e-12", "coupling left right totals"),
    # a resistor skipping a node
    (r"^(rvictim_2 victim_1) victim_2", r"\1 victim_3", "neighbouring nodes"),
    # a resistor removed
    (r"^rleft_3 .*$", "* removed", "not a chain of 4 segments"),
])
def test_audit_catches_a_wrong_element(settings, pattern, replacement, words):
    with pytest.raises(lines_module.DeckError, match=words):
        audited(settings, pattern, replacement)


def test_audit_catches_a_factor_of_two_in_coupling(settings):
    lines = coupled(count=4)
    text = lines_module.deck(settings, lines)
    doubled = lines_module.deck(settings, coupled(count=4, rc=WireRC.of(0.44, 0.0175, 2 * 0.1234, 0.0381, 0.0142)))
    with pytest.raises(lines_module.DeckError, match="coupling left victim totals"):
        lines_module.audit(doubled, lines)
    lines_module.audit(text, lines)


# NOISE DIRECTION

@pytest.mark.parametrize("rise, fall, larger", [(0.30, -0.41, "fall"), (0.41, -0.30, "rise")])
def test_larger_noise_direction(rise, fall, larger):
    for order in (("rise", "fall"), ("fall", "rise")):
        values = {"rise": {"peak_v": rise}, "fall": {"peak_v": fall}}
        figures = {direction: values[direction] for direction in order}
        direction, picked = lines_module.larger_noise(figures)
        assert direction == larger and picked is values[larger]


# MEASUREMENT ON MADE-UP WAVEFORMS

def made_up(point, victim, aggressor_end=None):
    time = np.linspace(0, point.stop, 4001)
    shape = np.clip((time - START) / 100e-12, 0, 1)
    c = point.context
    end = c["final"] if aggressor_end is None else aggressor_end
    data = {"time": time, c["victim"]: victim(time)}
    for name in c["aggressors"]:
        data[name] = c["quiet"] + (end - c["quiet"]) * shape
    return data


def bump(level, height, at=0.4e-9, width=0.1e-9):
    return lambda time: level + height * np.exp(-((time - at) / width) ** 2)


def test_peak_of_a_positive_bump(settings):
    point = lines_module.crosstalk_point(settings, coupled(), "rise")
    figures = CROSSTALK.measure(made_up(point, bump(0.0, 0.3), None), point)
    assert figures["peak_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["peak_pct"] == pytest.approx(25.0, abs=0.01)


def test_peak_of_a_negative_bump_beside_a_smaller_overshoot(settings):
    point = lines_module.crosstalk_point(settings, coupled(), "fall")
    victim = lambda time: bump(1.2, -0.45)(time) + bump(0.0, 0.1, at=0.8e-9)(time)  # noqa: E731
    figures = CROSSTALK.measure(made_up(point, victim, None), point)
    assert figures["peak_v"] == pytest.approx(-0.45, abs=1e-4)
    assert figures["peak_pct"] == pytest.approx(37.5, abs=0.01)


def test_an_unsettled_victim_asks_for_a_longer_window(settings):
    point = lines_module.crosstalk_point(settings, coupled(), "rise")
    stuck = lambda time: 0.05 * np.clip((time - START) / 100e-12, 0, 1)  # noqa: E731
    with pytest.raises(Unsettled, match="victim far end"):
        CROSSTALK.measure(made_up(point, stuck, None), point)


def test_an_unsettled_aggressor_asks_for_a_longer_window(settings):
    point = lines_module.crosstalk_point(settings, coupled(), "rise")
    with pytest.raises(Unsettled, match="aggressor far end"):
        CROSSTALK.measure(made_up(point, bump(0.0, 0.3), 1.1), point)


def test_a_victim_off_its_rail_is_an_error(settings):
    point = lines_module.crosstalk_point(settings, coupled(), "rise")
    with pytest.raises(WaveformError, match="quiet victim"):
        CROSSTALK.measure(made_up(point, bump(0.2, 0.1), None), point)


def test_delay_of_made_up_ramps(settings):
    point = lines_module.delay_point(settings, coupled(), "fall")
    c = point.context
    time = np.linspace(0, point.stop, 20001)

    def ramp(begin, length, rising):
        share = np.clip((time - begin) / length, 0, 1)
        return 1.2 * (share if rising else 1 - share)

    data = {"time": time, c["input"]: ramp(START, 25e-12, True), c["near"]: ramp(150e-12, 40e-12, False),
            c["far"]: ramp(180e-12, 100e-12, False)}
    figures = LINE_DELAY.measure(data, point)
    assert figures["line_delay_ps"] == pytest.approx(60.0, abs=0.01)          # 230 ps against 170 ps
    assert figures["stage_delay_ps"] == pytest.approx(117.5, abs=0.01)        # 230 ps against 112.5 ps
    assert figures["slew_ps"] == pytest.approx(60.0, abs=0.01)


def bounced(time, begin, length, rising, dip=0.0):
    """A ramp that runs past 50% and back below it before it settles, by dip of vdd."""
    share = np.clip((time - begin) / length, 0, 1)
    share = share - dip * np.exp(-((time - begin - 0.7 * length) / (length / 10)) ** 2)
    return 1.2 * (share if rising else 1 - share)


@pytest.mark.parametrize("neighbours, dip, wanted", [("against", 0.3, "last"), ("quiet", 0.3, "error"),
                                                     ("against", 0.0, "one")])
def test_switching_delay_takes_the_last_crossing(settings, neighbours, dip, wanted):
    point = lines_module.delay_point(settings, coupled("sg13g2_inv_1", "sg13g2_inv_1"), "rise", neighbours=neighbours)
    c = point.context
    time = np.linspace(0, point.stop, 40001)
    far_end = bounced(time, 200e-12, 100e-12, True, dip)
    data = {"time": time, c["input"]: 1.2 - np.clip((time - START) / 25e-12, 0, 1) * 1.2,
            c["near"]: np.clip((time - 150e-12) / 40e-12, 0, 1) * 1.2, c["far"]: far_end}
    for name in c.get("aggressors", ()):
        data[name] = np.full_like(time, c["aggressor_final"])
    if wanted == "error":
        with pytest.raises(WaveformError, match="far end: 3 crossings"):
            LINE_DELAY.measure(data, point)
        return
    figures = LINE_DELAY.measure(data, point)
    at, direction = waveform_crossings(time, far_end, 0.6)
    assert len(at) == (3 if wanted == "last" else 1) and direction[-1] == 1
    assert figures["line_delay_ps"] == pytest.approx((at[-1] - 170e-12) * 1e12, abs=0.01)


def test_a_last_crossing_the_wrong_way_is_refused():
    # a settled far end ends on its rail, so its last crossing runs the wanted way; the rule is held alone
    time = np.linspace(0, 1e-9, 1001)
    value = 1.2 * np.clip((time - 2e-10) / 1e-10, 0, 1) - 1.0 * np.clip((time - 5e-10) / 1e-10, 0, 1)
    with pytest.raises(WaveformError, match="2 crossings of 0.6 V, wanted one rising"):
        lines_module.crossing(time, value, 0.6, True, "far end")
    with pytest.raises(WaveformError, match="2 crossings of 0.6 V, wanted a last rising"):
        lines_module.crossing(time, value, 0.6, True, "far end", last=True)


def test_an_unsettled_switching_aggressor_asks_for_a_longer_window(settings):
    point = lines_module.delay_point(settings, coupled("sg13g2_inv_1", "sg13g2_inv_1"), "fall", neighbours="against")
    c = point.context
    time = np.linspace(0, point.stop, 2001)
    data = {"time": time, c["input"]: np.zeros_like(time), c["near"]: np.zeros_like(time),
            c["far"]: np.zeros_like(time)}
    for name in c["aggressors"]:
        data[name] = np.full_like(time, 0.9)
    with pytest.raises(Unsettled, match="aggressor far end"):
        LINE_DELAY.measure(data, point)


# AGAINST A BATCH DECK

def in_process(build):
    def run(jobs):
        return [pool.run_job(job, build) for job in jobs]
    return run


@pytest.mark.sim
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_crosstalk_and_delay_against_batch_deck(settings, tmp_path, fresh_worker, edge):
    lines = coupled("sg13g2_inv_1", "sg13g2_inv_1", length=200.0, count=20)
    rows = line_batch.check(settings, lines, in_process(tmp_path / "build"), edge, edge)
    assert [row["figure"] for row in rows] == ["peak_v", "line_delay_ps", "stage_delay_ps", "slew_ps"]
    assert [row for row in rows if not row["agrees"]] == []
    peak = rows[0]["engine"]
    assert (peak > 0.1) if edge == "rise" else (peak < -0.1)


@pytest.mark.sim
@pytest.mark.parametrize("neighbours", ["with", "against"])
def test_switching_delay_against_batch_deck(settings, tmp_path, fresh_worker, neighbours):
    lines = coupled("sg13g2_inv_1", "sg13g2_inv_1", length=1000.0, count=20)
    rows = line_batch.check(settings, lines, in_process(tmp_path / "build"), "rise", "rise", neighbours)
    assert [row for row in rows if not row["agrees"]] == []
    assert rows[1]["run"] == f"delay rise {neighbours}"


@pytest.mark.sim
def test_batch_bound_catches_coupling_tied_to_ground(settings, tmp_path, fresh_worker):
    lines = coupled("sg13g2_inv_1", "sg13g2_inv_1", length=200.0, count=20)
    job = lines_module.crosstalk_job(settings, lines, ("rise",))
    [figures] = pool.run_job(job, tmp_path / "build")
    point = line_batch.settled_point(CROSSTALK, job.points[0], figures)
    text = line_batch.crosstalk_deck(settings, lines, point)
    assert "set num_threads=1" in text
    grounded, count = re.subn(r"^(xccvictim(?:left|right)_\d+ victim_\d+) (?:left|right)_\d+", r"\1 0", text,
                              flags=re.M)
    assert count == 2 * 21
    folder = tmp_path / "batch"
    folder.mkdir()
    [peak] = run_batch(grounded, folder, names=("peak_v",))
    assert not line_batch.agrees("peak_v", figures["peak_v"], peak)
    assert not line_batch.agrees("peak_v", figures["peak_v"], figures["peak_v"] / 2)


# SEGMENT STUDY

def made_up_run(figure, counts):
    def run(jobs, done=None):
        results = []
        for job in jobs:
            count = int(re.search(r"N=(\d+)", job.name).group(1))
            counts.add(count)
            names = segments.FIGURES[job.kind]
            results.append([dict({name: figure(count) for name in names}, cached=False, transients=1)
                            for _ in job.points])
            for entry in results[-1]:
                if done is not None:
                    done(entry)
        return results
    return run


def test_segment_count_is_the_first_that_moves_less_than_the_bound(settings):
    counts = set()
    # 1 + 40 / N^2 moves by 1.86% from 40 to 80 and by 0.47% from 80 to 160
    run = made_up_run(lambda count: 1 + 40 / count ** 2, counts)
    count, tables, cost = segments.choose(settings, "Metal2", NARROW, run=run, say=lambda text: None)
    assert count == 80 and counts == {20, 40, 80, 160}
    # three driver pairs, four runs each, at four counts
    assert sorted(tables) == [20, 40, 80, 160] and cost.points == 4 * 12


def test_segment_count_past_the_cap_is_an_error(settings):
    counts = set()
    with pytest.raises(segments.SegmentError, match="pass the cap of 320"):
        segments.choose(settings, "Metal2", NARROW, run=made_up_run(float, counts), say=lambda text: None)
    assert max(counts) == 320


# TIME STEP BOUND

@pytest.mark.parametrize("figure, base, halved, misses", [
    # 0.5% of a large figure, just inside and just past
    ("peak_v", 0.5, 0.5 * 1.00499, False),
    ("peak_v", 0.5, 0.5 * 1.00503, True),
    # the 2 mV floor of a small peak, just inside and just past
    ("peak_v", 0.05, 0.05 + 0.00199, False),
    ("peak_v", 0.05, 0.05 - 0.00201, True),
    # the 0.1 ps floor of a line delay of a fraction of a ps
    ("line_delay_ps", 0.226, 0.226 + 0.0999, False),
    ("line_delay_ps", 0.226, 0.226 - 0.1001, True),
    ("slew_ps", 100.0, 100.51, True),
    ("stage_delay_ps", 100.0, 99.51, False),
])
def test_step_bound_and_floors(figure, base, halved, misses):
    row = ("sg13g2_inv_1", "crosstalk rise", figure)
    assert segments.step_misses({row: base}, {row: halved}) == ([row] if misses else [])


@pytest.mark.parametrize("first, second", [(1.010, 1.002), (1.002, 1.010)])
def test_largest_change_in_both_orders(first, second):
    rows = [("sg13g2_inv_1", "crosstalk rise", "peak_v"), ("sg13g2_buf_16", "delay fall", "line_delay_ps")]
    coarse = {rows[0]: first, rows[1]: second}
    fine = {rows[0]: 1.0, rows[1]: 1.0}
    moved, row = segments.largest_change(coarse, fine)
    assert moved == pytest.approx(0.010) and row == rows[0 if first > second else 1]


@pytest.mark.parametrize("row", ["xccextra victim_3 left_3 coupling", "xccextra victim_3 left_3 coupling c = 1e-15",
                                 "xccextra victim_3 left_3 coupling c=1e-15 m=2"])
def test_audit_refuses_a_coupling_instance_it_cannot_read(settings, row):
    lines = coupled(count=4)
    text = lines_module.deck(settings, lines).replace("* RECEIVERS", f"{row}\n* RECEIVERS")
    with pytest.raises(lines_module.DeckError, match="is not an instance 'xNAME NODE NODE coupling c=VALUE'"):
        lines_module.audit(text, lines)


def test_the_template_coupling_is_one_capacitor_between_its_ports():
    text = lines_module.TEMPLATE.read_text()
    assert "\n.subckt coupling near far c=1e-15\nccouple near far {c}\n.ends\n" in text
