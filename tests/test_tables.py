import numpy as np
import pytest

from hull_chime import tables


def test_table_round_trip(tmp_path):
    path = tables.write_table(tmp_path / "sub" / "t.csv", ["vgs_v", "gm_id_per_v"],
                              [[0.4, 21.5], [0.6, 10.25]])
    text = path.read_text().splitlines()
    assert text[0] == "vgs_v,gm_id_per_v"
    assert text[2] == "0.6,10.25"
    table = tables.read_table(path)
    assert np.array_equal(table["gm_id_per_v"], [21.5, 10.25])


@pytest.mark.parametrize("columns, rows", [
    (["a", "b"], []),
    (["a", "b"], [[1.0, 2.0, 3.0]]),
    (["a", "a"], [[1.0, 2.0]]),
    (["a", "b"], [[1.0, float("nan")]]),
    (["a", "b"], [[1.0, "x"]]),
])
def test_table_writer_refuses_bad_rows(tmp_path, columns, rows):
    with pytest.raises(ValueError):
        tables.write_table(tmp_path / "t.csv", columns, rows)


def test_unknown_corner_raises(tmp_path):
    with pytest.raises(tables.TableError):
        tables.build("nokit", tmp_path)


def test_template_fields_all_filled():
    with pytest.raises(tables.TableError, match="@TEMP@"):
        tables.fill("npn.sp", {"HBT": "hbt_typ", "VCE": 0.9, "IBASE": "1e-6", "FPROBE": "1e10"})


def test_edge_pairs_takes_first_later_edge():
    start = np.array([1.0, 5.0])
    end = np.array([0.5, 1.5, 2.0, 5.25])
    assert np.allclose(tables.edge_pairs(start, end), [0.5, 0.25])
