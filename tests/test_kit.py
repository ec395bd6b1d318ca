import pytest

from nadir_load import kit
from nadir_load.kit import KitError
from nadir_load.kit.header import THRESHOLDS, UNITS, lef_area, read_header

from conftest import CASES


# KIT FILES

def test_kit_root():
    assert kit.kit_root().name == "ihp-sg13g2"


def test_unknown_kit():
    with pytest.raises(KitError, match="kit nokit not found"):
        kit.kit_root("nokit")


def test_unset_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_root()


def test_missing_kit_file():
    with pytest.raises(KitError, match="kit file missing"):
        kit.kit_file("libs.ref/sg13g2_io/spice/no_such_file.spi")


def test_missing_kit_liberty_corner():
    with pytest.raises(KitError, match="kit file missing"):
        kit.io_liberty("nocorner")


# HEADER

def test_kit_header():
    header = read_header()
    assert header["time_unit"] == "1ns"
    assert header["capacitive_load_unit"] == [1, "pf"]
    for edge in ("rise", "fall"):
        assert header[f"input_threshold_pct_{edge}"] == 50
        assert header[f"output_threshold_pct_{edge}"] == 50
        assert header[f"slew_lower_threshold_pct_{edge}"] == 10
        assert header[f"slew_upper_threshold_pct_{edge}"] == 90
    assert header["slew_derate_from_library"] == 1


def test_case_header():
    assert read_header(CASES / "header.lib")["current_unit"] == "1uA"


@pytest.mark.parametrize("name", UNITS + THRESHOLDS)
def test_header_missing_attribute(tmp_path, name):
    lines = (CASES / "header.lib").read_text().splitlines()
    kept = [line for line in lines if not line.split() or line.split()[0] != name]
    assert len(kept) == len(lines) - 1
    path = tmp_path / "header.lib"
    path.write_text("\n".join(kept) + "\n")
    with pytest.raises(KitError, match=f"header has no {name}"):
        read_header(path)


def test_header_other_time_unit(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text((CASES / "header.lib").read_text().replace('"1ns"', '"1ps"'))
    with pytest.raises(KitError, match="expects 1ns"):
        read_header(path)


def test_header_garbled(tmp_path):
    path = tmp_path / "header.lib"
    path.write_text((CASES / "header.lib").read_text().rstrip().removesuffix("}"))
    with pytest.raises(KitError, match="cannot parse"):
        read_header(path)


# LEF

def test_lef_area():
    assert lef_area("sg13g2_IOPadOut16mA") == 14400


def test_lef_area_unknown_cell():
    with pytest.raises(KitError, match="no SIZE for sg13g2_nocell"):
        lef_area("sg13g2_nocell")


@pytest.mark.parametrize("cell, area", [("wide_pad", 21600), ("narrow_pad", 3600)])
def test_lef_area_picks_named_macro(cell, area):
    assert lef_area(cell, CASES / "two_macros.lef") == area


def test_lef_area_ignores_site():
    with pytest.raises(KitError):
        lef_area("pad_site", CASES / "two_macros.lef")
