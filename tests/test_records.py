import pytest

from nadir_load.limits.records import NUMBER, NUMBER_OR_NONE, RecordError, lacking, read_record

SHAPE = {"cell": (str,), "edges": [{"limit_pf": NUMBER_OR_NONE, "capped": (bool,)}], "loads": {"*": NUMBER}}


def test_whole_record():
    found = {"cell": "sg13g2_IOPadIn", "edges": [{"limit_pf": None, "capped": True}], "loads": {"p2c": 1}, "more": 0}
    assert lacking(found, SHAPE) == []


@pytest.mark.parametrize("found, named", [
    ({"edges": [{"limit_pf": 1.0, "capped": False}], "loads": {}}, ["cell"]),
    ({"cell": "x", "edges": [], "loads": {}}, ["edges (empty, or not a list)"]),
    ({"cell": "x", "edges": {"limit_pf": 1.0}, "loads": {}}, ["edges (empty, or not a list)"]),
    ({"cell": "x", "edges": [{"capped": False}, {"limit_pf": 1.0}], "loads": {}}, ["edges[0].limit_pf", "edges[1].capped"]),
    ({"cell": "x", "edges": [{"limit_pf": 1.0, "capped": 0}], "loads": {}}, ["edges[0].capped (holds int, wanted bool)"]),
    ({"cell": "x", "edges": [{"limit_pf": 1.0, "capped": False}], "loads": {"p2c": True}},
     ["loads.p2c (holds bool, wanted int or float)"]),
    ({"cell": "x", "edges": [{"limit_pf": 1.0, "capped": False}], "loads": [1.0]}, ["loads (not a table)"]),
    ([], ["the record (not a table)"]),
])
def test_lacking_fields(found, named):
    assert lacking(found, SHAPE) == named


def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match=f"{tmp_path / 'cell.json'}: missing"):
        read_record(tmp_path / "cell.json")


def test_folder_in_place_of_a_file(tmp_path):
    with pytest.raises(RecordError, match=f"{tmp_path}: cannot be read"):
        read_record(tmp_path)


@pytest.mark.parametrize("text", ['{"cell": "sg13g2_IOPadIn", "arcs": [', "", "null", '"sg13g2_IOPadIn"'])
def test_garbled_file(tmp_path, text):
    path = tmp_path / "cell.json"
    path.write_text(text)
    with pytest.raises(RecordError, match=f"{path}: garbled"):
        read_record(path)
