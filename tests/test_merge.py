import pytest
from liberty.parser import parse_liberty

from nadir_load import config
from nadir_load.kit import io_liberty
from nadir_load.liberty.merge import MergeError, merge

from conftest import CASES

# by name 16mA sorts ahead of 4mA, so the file order below is the reverse of the name order
NARROW, WIDE = "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA"


@pytest.fixture
def two_cells(tmp_path, write_cell):
    return write_cell(tmp_path / "b.lib", WIDE), write_cell(tmp_path / "a.lib", NARROW)


def merged_cells(path):
    return [cell.args[0] for cell in parse_liberty(path.read_text()).get_groups("cell")]


@pytest.mark.parametrize("order", [0, 1])
def test_merge_sorts_cells(tmp_path, two_cells, order):
    paths = two_cells if order == 0 else two_cells[::-1]
    out = merge(paths, tmp_path / "merged.lib", "merged by the tests")
    assert merged_cells(out) == [WIDE, NARROW]
    assert out.read_text().startswith("/* merged by the tests */\nlibrary (nadir_io_typ_1p2V_3p3V_25C) {")


def test_merge_same_text_either_order(tmp_path, two_cells):
    first = merge(two_cells, tmp_path / "first.lib", "merged").read_text()
    second = merge(two_cells[::-1], tmp_path / "second.lib", "merged").read_text()
    assert first == second


def test_header_mismatch(tmp_path, write_cell):
    first = write_cell(tmp_path / "a.lib", NARROW)
    second = write_cell(tmp_path / "b.lib", WIDE, config.corner("typ_1p2V_1p8V_25C"))
    with pytest.raises(MergeError, match="header differs"):
        merge([first, second], tmp_path / "merged.lib", "merged")


def test_cell_in_two_files(tmp_path, write_cell):
    first = write_cell(tmp_path / "a.lib", WIDE)
    second = write_cell(tmp_path / "b.lib", WIDE)
    with pytest.raises(MergeError, match=f"cell {WIDE} appears twice"):
        merge([first, second], tmp_path / "merged.lib", "merged")


def doubled(path, name):
    lines = path.read_text().splitlines()
    start = lines.index(f"  cell ({name}) {{")
    group = lines[start:-1]
    path.write_text("\n".join(lines[:-1] + group + ["}"]) + "\n")
    return path


def test_cell_twice_in_one_file(tmp_path, write_cell):
    path = doubled(write_cell(tmp_path / "a.lib", WIDE), WIDE)
    with pytest.raises(MergeError, match="appears twice"):
        merge([path], tmp_path / "merged.lib", "merged")


def test_unclosed_last_cell(tmp_path, write_cell):
    path = write_cell(tmp_path / "a.lib", WIDE)
    lines = path.read_text().splitlines()
    assert lines[-2] == "  }"
    path.write_text("\n".join(lines[:-2] + ["}"]) + "\n")
    with pytest.raises(MergeError, match=f"cell {WIDE} is not closed"):
        merge([path], tmp_path / "merged.lib", "merged")


def test_unclosed_cell_before_another(tmp_path, write_cell):
    path = write_cell(tmp_path / "a.lib", NARROW)
    text = path.read_text()
    group = text[text.index(f"  cell ({NARROW})"):text.rindex("}")]
    unclosed = group.removesuffix("  }\n")
    path.write_text(text[:text.index(f"  cell ({NARROW})")] + unclosed + group.replace(NARROW, WIDE) + "}\n")
    with pytest.raises(MergeError, match="not closed"):
        merge([path], tmp_path / "merged.lib", "merged")


def test_kit_liberty_is_not_ours(tmp_path, write_cell):
    ours = write_cell(tmp_path / "a.lib", WIDE)
    with pytest.raises(MergeError):
        merge([ours, io_liberty()], tmp_path / "merged.lib", "merged")


def test_foreign_liberty(tmp_path):
    with pytest.raises(MergeError, match="not a library written by nadir_load"):
        merge([CASES / "foreign.lib"], tmp_path / "merged.lib", "merged")


def test_foreign_liberty_with_comment(tmp_path):
    with pytest.raises(MergeError):
        merge([CASES / "foreign_commented.lib"], tmp_path / "merged.lib", "merged")


def test_foreign_liberty_with_ours(tmp_path, write_cell):
    ours = write_cell(tmp_path / "a.lib", WIDE)
    with pytest.raises(MergeError, match="not a library written by nadir_load"):
        merge([ours, CASES / "foreign_commented.lib"], tmp_path / "merged.lib", "merged")


def test_no_cell(tmp_path, write_cell):
    path = write_cell(tmp_path / "a.lib", WIDE)
    text = path.read_text()
    path.write_text(text[:text.index(f"  cell ({WIDE})")] + "}\n")
    with pytest.raises(MergeError, match="no cell"):
        merge([path], tmp_path / "merged.lib", "merged")


def test_nothing_to_merge(tmp_path):
    with pytest.raises(MergeError, match="nothing to merge"):
        merge([], tmp_path / "merged.lib", "merged")
