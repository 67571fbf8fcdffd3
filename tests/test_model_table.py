# ---------------------------------------------------------------------------
# test_model_table.py    datasheet tables of the model's fit
# ---------------------------------------------------------------------------
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import model_table  # noqa: E402
from measure import MeasureError  # noqa: E402


def full_log(scale):
    names = [name for name, _, _ in model_table.PARAMETERS]
    names += [name for pair in model_table.AGREEMENT for name in pair[:2]]
    names += ["f_low_error_pct", "f_low_error_high_pct"]
    return "".join(f"{name} = {scale * (index + 1)}\n" for index, name in enumerate(names))


def test_reads_figures_and_skips_other_lines():
    figures = model_table.read_figures("model: fit\na1 = 5.2\n  l_mh = 3.147  \nnote x=1\n")
    assert figures == {"a1": 5.2, "l_mh": 3.147}


def test_garbled_and_repeated_figures_fail():
    with pytest.raises(MeasureError):
        model_table.read_figures("a1 = 5,2\n")
    with pytest.raises(MeasureError):
        model_table.read_figures("a1 = 5.2\na1 = 5.3\n")


def test_each_corner_in_its_column(tmp_path):
    for scale, corner in enumerate(model_table.CORNERS, 1):
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(full_log(scale))
    text = model_table.write(model_table.load(str(tmp_path)), "run")
    row = text.split("A1, pair gain g1 Rl\n")[1].splitlines()[:4]
    assert row == ["     - 1.000", "     - 2.000", "     - 3.000", "     - 4.000"]


def test_missing_figure_fails(tmp_path):
    for corner in model_table.CORNERS:
        folder = tmp_path / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("a1 = 5.2\n")
    with pytest.raises(MeasureError):
        model_table.load(str(tmp_path))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(OSError):
        model_table.load(str(tmp_path))
