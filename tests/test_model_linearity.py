import shlex
import sys
from pathlib import Path

import numpy as np
import pytest

from model import linearity
from tester.linearity import from_histogram

CASES = Path(__file__).resolve().parent / "cases"

# Stands in for signoff. It copies a parameter file (unless "none") to stage1.txt and later.txt
# of its run, makes the cells folder of an extracted core, and exits with the given code.
FAKE_RUN = """
import shutil
import sys
from pathlib import Path
run, source, code = Path(sys.argv[2]), sys.argv[3], int(sys.argv[4])
folder = run / "spec" / "adc" / "tt"
folder.mkdir(parents=True, exist_ok=True)
(run / "cells" / "core").mkdir(parents=True, exist_ok=True)
if source != "none":
    shutil.copy(source, folder / "stage1.txt")
    shutil.copy(source, folder / "later.txt")
print("adc tt: done")
sys.exit(code)
"""


def run_script(tmp_path, text, code=0, length=4096):
    script = tmp_path / "fake_signoff.py"
    script.write_text(FAKE_RUN)
    source = "none"
    if text != "none":
        source = tmp_path / "parameters.txt"
        source.write_text(text)
    command = shlex.join([sys.executable, str(script), "--out", str(tmp_path / "run"), str(source), str(code)])
    doc = tmp_path / "linearity.rst"
    status = linearity.main(["--command", command, "--out", str(tmp_path), "--doc", str(doc),
                             "--length", str(length)])
    return status, doc.read_text()


def test_run_folder_is_the_out_option():
    assert linearity.run_folder(linearity.COMMAND) == Path("build/linearity/adc")
    with pytest.raises(linearity.MeasureError):
        linearity.run_folder("signoff sim signoff/cromdac.toml adc --corner tt")


def test_short_record_end_to_end(tmp_path):
    status, doc = run_script(tmp_path, (CASES / "adc_tt.txt").read_text())
    assert status == 0

    lines = (tmp_path / "histogram.csv").read_text().splitlines()
    assert lines[0] == "code,count"
    codes, counts = np.array([[int(field) for field in line.split(",")] for line in lines[1:]]).T
    assert list(codes) == list(range(256))
    assert counts.sum() == 4096
    assert min(counts[0], counts[-1]) > counts[1:-1].mean()

    result = from_histogram(codes, counts)
    words = " ".join(doc.split())
    assert f"{result.dnl_range[0]:+.3f}" in doc
    assert f"{result.inl_range[1]:+.3f}" in doc
    assert f"Missing codes: {result.missing}." in doc
    assert "They are figures of the model, with stage 1 at the tt parameters" in words
    assert "on the drawn core's C-only extraction" in words
    assert "fake_signoff.py" in doc and "model/linearity.py" in doc
    assert "2182" in doc


def test_failed_run_is_recorded(tmp_path):
    status, doc = run_script(tmp_path, (CASES / "adc_tt.txt").read_text(), code=3)
    assert status == 1
    assert "The last run failed" in doc and "exited with 3, ending with: adc tt: done" in doc
    assert "DNL (LSB)" not in doc


def test_stale_parameters_are_not_used(tmp_path):
    folder = tmp_path / "run" / "spec" / "adc" / "tt"
    folder.mkdir(parents=True)
    for name in ("stage1.txt", "later.txt"):
        (folder / name).write_text((CASES / "adc_tt.txt").read_text())
    status, doc = run_script(tmp_path, "none")
    assert status == 1
    assert "left no" in doc


@pytest.mark.parametrize("text", ["a0 fast\n", "a0 nan\n", ""], ids=["text", "nan", "empty"])
def test_unreadable_parameters_fail(tmp_path, text):
    status, doc = run_script(tmp_path, text)
    assert status == 1
    assert "The last run failed" in doc


def test_histogram_counts_every_code():
    counts = linearity.histogram(np.array([0, 0, 5, 255, 5, 5]))
    assert len(counts) == 256
    assert (counts[0], counts[5], counts[255], counts.sum()) == (2, 3, 1, 6)
