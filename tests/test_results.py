# ---------------------------------------------------------------------------
# test_results.py    netlist labels of the results table
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
import results  # noqa: E402


def write(folder, name, text):
    path = folder / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_holds_follows_includes(tmp_path):
    write(tmp_path, "benches/a.spice", "title\n.include benches/b.spice\n")
    write(tmp_path, "benches/b.spice", "XCORE vdd 0 kasgyr_core\n")
    write(tmp_path, "benches/c.spice", "title\n.include benches/c.spice\nXS2 kasgyr_stage2\n")
    assert results.holds("benches/a.spice", "kasgyr_core", str(tmp_path))
    assert not results.holds("benches/c.spice", "kasgyr_core", str(tmp_path))


def test_drawn_rows_names_the_drawn_cell(tmp_path):
    write(tmp_path, "benches/ac.spice", "XCORE kasgyr_core\n")
    write(tmp_path, "benches/dac.spice", "XS2 kasgyr_stage2\n")
    config = {"bench": [{"name": "ac", "deck": "benches/ac.spice"},
                        {"name": "dac", "deck": "benches/dac.spice"},
                        {"name": "logic", "command": "true"}],
              "cell": [{"name": "kasgyr_core", "layout": "build/gds/kasgyr_core.gds"}]}
    specs = [{"name": "gain", "figure": "ac.gain_db"}, {"name": "span", "figure": "dac.span_mv"},
             {"name": "bench", "figure": "logic.failures"}]
    assert results.drawn_rows(specs, [config], str(tmp_path)) == {"gain": "kasgyr_core"}


def test_table_relabels_only_schematic_rows():
    rows = [{"row": "gain", "where": "tt", "value": "26.0", "unit": "dB", "netlist": "schematic"},
            {"row": "bench", "where": "tt", "value": "0", "unit": "", "netlist": "configured"}]
    specs = [{"name": "gain", "figure": "ac.gain_db", "min": 24.0, "max": 28.0, "unit": "dB"},
             {"name": "bench", "figure": "logic.failures", "max": 0}]
    _, entries = results.table(rows, specs, "run", {"gain": "kasgyr_core", "bench": "kasgyr_core"})
    assert entries[0][4] == "extracted kasgyr_core, other blocks schematic"
    assert entries[1][4] == "configured"


def test_model_rows_name_the_model(tmp_path):
    config = {"bench": [{"name": "model", "command": "python3 benches/model.py",
                         "cell": ["kasgyr_biasgen", "kasgyr_core"]}],
              "cell": [{"name": "kasgyr_core", "layout": "build/gds/kasgyr_core.gds"}]}
    specs = [{"name": "model_f_low", "figure": "model.f_low_error_pct", "max": 15.0, "unit": "%"}]
    drawn = results.drawn_rows(specs, [config], str(tmp_path))
    assert drawn == {"model_f_low": "kasgyr_core"}
    rows = [{"row": "model_f_low", "where": "tt", "value": "1.1", "unit": "%", "netlist": "schematic"}]
    _, entries = results.table(rows, specs, "run", drawn)
    assert entries[0][4] == "model fitted to extracted kasgyr_core, other blocks schematic"
