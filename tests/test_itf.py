import pytest
from conftest import CASES

from nadir_load.interconnect import settings as interconnect
from nadir_load.interconnect.itf import ItfError, kit_stack, read

SMALL = "itf/small.itf"


def edited(tmp_path, old, new, name=SMALL):
    """A copy of a test stack with one text replaced, and the line the replacement stands on."""
    text = (CASES / name).read_text()
    assert text.count(old) == 1
    line = text[:text.index(old)].count("\n") + 1
    path = tmp_path / "edited.itf"
    path.write_text(text.replace(old, new))
    return path, line


def small():
    return CASES / SMALL


# THE KIT'S STACK

def test_kit_heights():
    stack = kit_stack(interconnect.load(), "once")
    metal2, metal5 = stack.conductor("Metal2"), stack.conductor("Metal5")
    assert metal2.bottom == pytest.approx(2.40, abs=1e-9)
    assert metal2.top == pytest.approx(2.89, abs=1e-9)
    assert metal5.bottom == pytest.approx(5.49, abs=1e-9)
    assert stack.slices[-1].name == "air"
    assert stack.top == pytest.approx(18.53, abs=1e-9)
    assert (metal2.rpsq, metal2.wmin, metal2.smin) == (0.088, 0.2, 0.21)


def test_kit_duplicate_read_twice():
    stack = kit_stack(interconnect.load(), "both")
    assert stack.top == pytest.approx(20.03, abs=1e-9)
    assert [piece.name for piece in stack.slices].count("oxTopMetal2") == 2
    assert stack.conductor("Metal5").bottom == pytest.approx(5.49, abs=1e-9)


def test_kit_slices_meet():
    stack = kit_stack(interconnect.load())
    assert stack.slices[0].bottom == 0.0
    assert all(lower.top == upper.bottom for lower, upper in zip(stack.slices, stack.slices[1:]))


# PLACEMENT BY HAND ON A SMALL STACK
# base 0 to 0.4, lower 0.4 to 1.0, conductor bottom at 1.0, upper from its bottom to 2.0,
# conductor top at 2.0, cap 2.0 to 2.5 (and 2.5 to 3.0 read twice), air above

def test_small_placement_once():
    stack = read(small())
    assert stack.technology == "small"
    assert [(piece.name, piece.bottom, piece.top, piece.er) for piece in stack.slices] == [
        ("base", 0.0, 0.4, 8.0), ("lower", 0.4, 1.0, 3.0), ("upper", 1.0, 2.0, 4.0),
        ("cap", 2.0, 2.5, 4.0), ("air", 2.5, 4.5, 1.0)]
    bottom, top = stack.conductor("bottom"), stack.conductor("top")
    assert (bottom.bottom, bottom.top, bottom.rpsq, bottom.wmin, bottom.smin) == (1.0, 1.2, 0.1, 0.1, 0.1)
    assert (top.bottom, top.top, top.rpsq) == (2.0, 2.3, 0.05)


def test_small_placement_both():
    stack = read(small(), duplicates="both")
    assert [(piece.name, piece.bottom, piece.top) for piece in stack.slices[-3:]] == [
        ("cap", 2.0, 2.5), ("cap", 2.5, 3.0), ("air", 3.0, 5.0)]


def test_slices_below():
    below = read(small()).below(1.0)
    assert [(piece.name, piece.top) for piece in below] == [("base", 0.4), ("lower", 1.0)]


# REFUSED FILES

def test_missing_file(tmp_path):
    with pytest.raises(ItfError, match="absent.itf: missing"):
        read(tmp_path / "absent.itf")


@pytest.mark.parametrize("old, new, message", [
    ("DIELECTRIC air", "DIELECTRIX air", "unknown keyword 'DIELECTRIX'"),
    ("{THICKNESS=0.6  ER=3.0}", "{ER=3.0}", "DIELECTRIC lower has no THICKNESS"),
    ("{THICKNESS=0.4  ER=8.0}", "{THICKNESS=0.4}", "DIELECTRIC base has no ER"),
    ("RPSQ=0.05}", "}", "CONDUCTOR top has no RPSQ"),
    ("THICKNESS=0.6 ", "THICKNESS=0.6x ", "DIELECTRIC lower THICKNESS=0.6x is not a number"),
    ("THICKNESS=0.6 ", "THICKNESS=nan ", "DIELECTRIC lower THICKNESS=nan is not a number"),
    ("ER=3.0}", "ER=3.0", "unbalanced brace"),
    ("{THICKNESS=0.4  ER=8.0}", "{THICKNESS=0.4  ER=8.0}}", "unbalanced brace"),
    ("{THICKNESS=2.0  ER=1.0}", "{THICKNESS=-2.0  ER=1.0}", "THICKNESS must be positive"),
    ("{THICKNESS=2.0  ER=1.0}", "{THICKNESS=2.0  ER=0.99}", "ER=0.99 is below that of vacuum"),
])
def test_refused_line(tmp_path, old, new, message):
    path, line = edited(tmp_path, old, new)
    with pytest.raises(ItfError, match=f"edited.itf:{line}: .*{message}"):
        read(path)


def test_technology_block_refused(tmp_path):
    path, line = edited(tmp_path, "TECHNOLOGY = small", "TECHNOLOGY small { NAME=small }")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: cannot read TECHNOLOGY statement"):
        read(path)


def test_global_keyword_refused(tmp_path):
    path, line = edited(tmp_path, "TECHNOLOGY = small", "TECHNOLOGY = small\nGLOBAL_TEMPERATURE = 25")
    with pytest.raises(ItfError, match=f"edited.itf:{line + 1}: unknown keyword 'GLOBAL_TEMPERATURE'"):
        read(path)


def test_block_never_closed(tmp_path):
    path, line = edited(tmp_path, "VIA via1 { FROM=bottom TO=top AREA=0.04 RPV=5 }",
                        "VIA via1 { FROM=bottom TO=top AREA=0.04 RPV=5")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: unbalanced brace, the block is never closed"):
        read(path)


def test_repeat_with_other_values_refused(tmp_path):
    path, line = edited(tmp_path, "{ THICKNESS = 0.50 ER=4 }", "{ THICKNESS = 0.50 ER=4.1 }")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: layer cap repeats line 5 with other values"):
        read(path)


def test_repeat_of_another_keyword_refused(tmp_path):
    path, line = edited(tmp_path, "DIELECTRIC cap      { THICKNESS", "CONDUCTOR cap      { RPSQ=1 THICKNESS")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: layer cap repeats line 5 with other values"):
        read(path)


def test_identical_repeat_not_consecutive_refused(tmp_path):
    path, line = edited(tmp_path, "DIELECTRIC lower", "DIELECTRIC cap {THICKNESS=0.5 ER=4.0}\nDIELECTRIC lower")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: layer cap repeats line 5 with other layers between"):
        read(path)


def test_top_layer_must_be_a_dielectric(tmp_path):
    path, line = edited(tmp_path, "DIELECTRIC air      {THICKNESS=2.0  ER=1.0}",
                        "CONDUCTOR roof      {THICKNESS=2.0  RPSQ=0.01}")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: the top layer roof is not a dielectric"):
        read(path)


def test_conductor_needs_a_dielectric_just_above(tmp_path):
    path, line = edited(tmp_path, "DIELECTRIC upper    {THICKNESS=1.0  ER=4.0}\n", "")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: CONDUCTOR bottom has no dielectric listed just above"):
        read(path)


def test_conductor_needs_a_dielectric_below(tmp_path):
    path, line = edited(tmp_path, "VIA via1", "CONDUCTOR floor {THICKNESS=0.1  RPSQ=1}\nVIA via1")
    with pytest.raises(ItfError, match=f"edited.itf:{line}: CONDUCTOR floor has no dielectric below it"):
        read(path)


def test_a_layer_missing_from_the_stack():
    with pytest.raises(ItfError, match="small.itf: no CONDUCTOR Metal9"):
        read(small()).conductor("Metal9")


def test_unknown_reading_refused():
    with pytest.raises(ItfError, match="duplicates must be one of once, both"):
        read(small(), duplicates="twice")
