import numpy as np
import pytest

from benches import table


def write(path, text):
    path.write_text(text)
    return str(path)


def test_columns_by_name(tmp_path):
    path = write(tmp_path / "t.dat", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    columns = table.read_columns(path, first="time", increasing=True)
    assert list(columns) == ["time", "v(a)", "v(b)"]
    assert np.allclose(columns["v(b)"], [2, 4, 6])


def test_exact_header(tmp_path):
    path = write(tmp_path / "t.dat", " time a b\n 0 1 2\n 1 3 4\n")
    assert table.read_columns(path, columns=["time", "a", "b"])["a"][1] == 3
    with pytest.raises(table.MeasureError):
        table.read_columns(path, columns=["time", "b", "a"])


def test_order_of_first_column(tmp_path):
    path = write(tmp_path / "t.dat", " time a\n 0 1\n 1 2\n 1 3\n")
    assert len(table.read_columns(path, ordered=True)["a"]) == 3
    with pytest.raises(table.MeasureError):
        table.read_columns(path, increasing=True)
    path = write(tmp_path / "u.dat", " time a\n 1 1\n 0 2\n")
    with pytest.raises(table.MeasureError):
        table.read_columns(path, ordered=True)


@pytest.mark.parametrize("text", [
    "",
    " time a\n",
    " time a\n 0 1\n",
    " time a\n 0 1\n 1\n",
    " time a\n 0 1\n 1 x\n",
    " time a\n 0 1\n 1 nan\n",
    " time a a\n 0 1 2\n 1 3 4\n",
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(table.MeasureError):
        table.read_columns(write(tmp_path / "t.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(table.MeasureError):
        table.read_rows(str(tmp_path / "absent.dat"))


def test_missing_column_fails(tmp_path):
    columns = table.read_columns(write(tmp_path / "t.dat", " time a\n 0 1\n 1 2\n"))
    assert table.column(columns, "a")[1] == 2
    with pytest.raises(table.MeasureError):
        table.column(columns, "b")


def test_write_record_command(tmp_path):
    from benches import table

    folder = tmp_path / "run" / "spec" / "testgain" / "tt_sample_1"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("err_pct = 0.05\n")
    doc = tmp_path / "record.rst"

    def report(samples, command):
        return f"{command}: {samples}\n", all(figures is not None for figures in samples.values())

    argv = ["report", str(tmp_path / "run"), str(doc), "make x"]
    assert table.write_record(argv, lambda out: table.sample_figures(out, "testgain", ["err_pct"]), report, "t") == 0
    assert doc.read_text() == "make x: {1: {'err_pct': 0.05}}\n"

    # a sample without its figure is written and fails; no samples, or a wrong call, fail apart
    (folder / "post.log").write_text("err_pct = garbled\n")
    assert table.write_record(argv, lambda out: table.sample_figures(out, "testgain", ["err_pct"]), report, "t") == 1
    assert doc.read_text() == "make x: {1: None}\n"
    empty = ["report", str(tmp_path / "none"), str(doc), "make x"]
    assert table.write_record(empty, lambda out: table.sample_figures(out, "testgain", ["err_pct"]), report, "t") == 1
    assert table.write_record(["report", "a"], None, report, "t") == 2
