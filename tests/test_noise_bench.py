# ---------------------------------------------------------------------------
# test_noise_bench.py    tests of the noise bench's deck and shares
# ---------------------------------------------------------------------------
import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import noise  # noqa: E402
import noise_shares  # noqa: E402
from measure import MeasureError  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "noise_gate_raw.txt")


def run_folder(tmp_path, monkeypatch, text=None):
    if text is None:
        shutil.copy(CASE, tmp_path / "noise.raw")
    else:
        (tmp_path / "noise.raw").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_gate_share_known_answer(tmp_path, monkeypatch):
    run_folder(tmp_path, monkeypatch)
    shares = noise_shares.shares()
    # gain^2 = 4e-16 / 1e-18 = 400; the two gate resistors give 2.5e-17 V^2/Hz
    assert shares["noise_gate_nv"] == pytest.approx(math.sqrt(2.5e-17 / 400) * 1e9, rel=1e-6)
    assert shares["noise_core_nv"] == pytest.approx(math.sqrt(1.85e-16 / 400) * 1e9, rel=1e-6)
    assert shares["noise_head_bias_nv"] == pytest.approx(math.sqrt(9e-17 / 400) * 1e9, rel=1e-6)
    assert "noise_pair_nv" not in shares


def test_missing_gate_resistors_or_raw_file_fail(tmp_path, monkeypatch):
    with open(CASE) as handle:
        text = handle.read()
    run_folder(tmp_path, monkeypatch, text.replace("rgate_", "rcore_"))
    with pytest.raises(MeasureError):
        noise_shares.shares()
    run_folder(tmp_path, monkeypatch, text.replace("1.5e-17", "lots"))
    with pytest.raises(MeasureError):
        noise_shares.shares()
    (tmp_path / "noise.raw").unlink()
    with pytest.raises(MeasureError):
        noise_shares.shares()


def test_deck_takes_header_netlist_and_project_includes(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    lines = noise.deck_text("/run/cells_gated.spice").splitlines()
    assert lines[0].startswith("kasgyr noise bench")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells_gated.spice"]
    includes = [line.split()[1] for line in lines[3:] if line.startswith(".include")]
    assert includes and all(os.path.isfile(path) for path in includes)

    # The core comes from the gated netlist alone
    assert not any("kasgyr_core" in path for path in includes)
    assert any(line.startswith(".param rgate") for line in lines)
