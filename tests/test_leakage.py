# ---------------------------------------------------------------------------
# test_leakage.py    tests of the Liberty leakage estimate
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import leakage  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TOOL = os.path.join(os.path.dirname(__file__), "..", "tools", "leakage.py")
LIBERTY = os.path.join(CASES, "leakage_cells.lib")
NETLIST = os.path.join(CASES, "leakage_ctrl.v")

# four inv_1 at 7.5 nW, dfrtp_1 at 20 nW, dlclkp_1 at 12.5 nW, conb_1 at the default 0.5 nW
TOTAL_NW = 63.0


def run(capsys, *args):
    status = leakage.main([str(arg) for arg in args])
    output = capsys.readouterr()
    return status, output.out, output.err


def figure(text, name="ctrl_leakage_ua"):
    values = [line.split("=")[1] for line in text.splitlines() if line.startswith(f"{name} =")]
    assert len(values) == 1, text
    return float(values[0])


def edited(tmp_path, source, old, new):
    with open(source) as handle:
        text = handle.read()
    assert old in text
    path = tmp_path / os.path.basename(source)
    path.write_text(text.replace(old, new))
    return path


# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------
def test_known_answer(capsys):
    status, out, _ = run(capsys, NETLIST, "--liberty", LIBERTY, "--vdd", 1.8)
    assert status == 0
    assert figure(out) == pytest.approx(TOTAL_NW / 1.8 * 1e-3, rel=1e-3)


def test_supply_defaults_to_nominal(capsys):
    status, out, _ = run(capsys, NETLIST, "--liberty", LIBERTY)
    assert status == 0
    assert figure(out) == pytest.approx(TOTAL_NW / 1.95 * 1e-3, rel=1e-3)
    assert "current at 1.95 V" in out


def test_comment_names_library(capsys):
    _, out, _ = run(capsys, NETLIST, "--liberty", LIBERTY, "--vdd", 1.8)
    comments = [line for line in out.splitlines() if line.startswith("#")]
    assert comments and "leakage_cells" in comments[0] and "7 cells" in comments[0]
    assert all(line.startswith("#") or " = " in line for line in out.splitlines())


@pytest.mark.parametrize("unit, scale", [("1uW", 1e3), ("10nW", 10.0), ("100pW", 0.1), ("1mW", 1e6)])
def test_power_unit_honoured(capsys, tmp_path, unit, scale):
    liberty = edited(tmp_path, LIBERTY, '"1nW"', f'"{unit}"')
    status, out, _ = run(capsys, NETLIST, "--liberty", liberty, "--vdd", 1.8)
    assert status == 0
    assert figure(out) == pytest.approx(TOTAL_NW * scale / 1.8 * 1e-3, rel=1e-3)


def test_hierarchy_counts():
    top, leaves = leakage.flatten(leakage.read_netlist(NETLIST))
    assert top == "ctrl_top"
    assert leaves == {"sky130_fd_sc_hd__inv_1": 4, "sky130_fd_sc_hd__dfrtp_1": 1,
                      "sky130_fd_sc_hd__dlclkp_1": 1, "sky130_fd_sc_hd__conb_1": 1}


def test_command_line_exit_status():
    good = subprocess.run([sys.executable, TOOL, NETLIST, "--liberty", LIBERTY, "--vdd", "1.8"],
                          capture_output=True, text=True)
    assert good.returncode == 0 and figure(good.stdout) == pytest.approx(0.035, rel=1e-3)
    bad = subprocess.run([sys.executable, TOOL, NETLIST, "--liberty", LIBERTY + ".missing"],
                         capture_output=True, text=True)
    assert bad.returncode != 0 and "ctrl_leakage_ua" not in bad.stdout and bad.stderr


# ---------------------------------------------------------------------------
# Inputs that must fail
# ---------------------------------------------------------------------------
def assert_fails(capsys, *args, message):
    status, out, err = run(capsys, *args)
    assert status != 0
    assert "ctrl_leakage_ua" not in out
    assert message in err


def test_missing_netlist(capsys, tmp_path):
    assert_fails(capsys, tmp_path / "none.v", "--liberty", LIBERTY, message="cannot read netlist")


def test_missing_liberty(capsys, tmp_path):
    assert_fails(capsys, NETLIST, "--liberty", tmp_path / "none.lib", message="cannot read Liberty")


def test_cell_absent_from_liberty(capsys, tmp_path):
    netlist = edited(tmp_path, NETLIST, "sky130_fd_sc_hd__conb_1 tie", "sky130_fd_sc_hd__conb_2 tie")
    assert_fails(capsys, netlist, "--liberty", LIBERTY, message="sky130_fd_sc_hd__conb_2")


@pytest.mark.parametrize("unit", ['"1 furlong"', '"nW"', '"1nJ"', '"0nW"', '"-1nW"'])
def test_unreadable_unit(capsys, tmp_path, unit):
    liberty = edited(tmp_path, LIBERTY, '"1nW"', unit)
    assert_fails(capsys, NETLIST, "--liberty", liberty, message="leakage_power_unit")


def test_missing_unit(capsys, tmp_path):
    liberty = edited(tmp_path, LIBERTY, 'leakage_power_unit : "1nW";', "")
    assert_fails(capsys, NETLIST, "--liberty", liberty, message="no leakage_power_unit")


def test_truncated_liberty(capsys, tmp_path):
    with open(LIBERTY) as handle:
        text = handle.read()
    liberty = tmp_path / "cut.lib"
    liberty.write_text(text[: len(text) // 2])
    assert_fails(capsys, NETLIST, "--liberty", liberty, message="unbalanced braces")


def test_garbled_leakage_value(capsys, tmp_path):
    liberty = edited(tmp_path, LIBERTY, "cell_leakage_power : 20.0;", "cell_leakage_power : 2O.0;")
    assert_fails(capsys, NETLIST, "--liberty", liberty, message="not a number")


def test_no_leakage_and_no_default(capsys, tmp_path):
    liberty = edited(tmp_path, LIBERTY, "default_cell_leakage_power : 0.5;", "")
    assert_fails(capsys, NETLIST, "--liberty", liberty, message="sky130_fd_sc_hd__conb_1 has no cell_leakage_power")


def test_truncated_netlist(capsys, tmp_path):
    with open(NETLIST) as handle:
        text = handle.read()
    netlist = tmp_path / "cut.v"
    netlist.write_text(text[: text.rindex("endmodule")])
    assert_fails(capsys, netlist, "--liberty", LIBERTY, message="has no endmodule")


def test_behavioural_netlist(capsys, tmp_path):
    netlist = edited(tmp_path, NETLIST, "assign chain", "always @(posedge clk) chain")
    assert_fails(capsys, netlist, "--liberty", LIBERTY, message="not a mapped netlist")


def test_not_verilog(capsys, tmp_path):
    netlist = tmp_path / "text.v"
    netlist.write_text("this is not a netlist;\n")
    assert_fails(capsys, netlist, "--liberty", LIBERTY, message="outside a module")


def test_bad_supply(capsys):
    assert_fails(capsys, NETLIST, "--liberty", LIBERTY, "--vdd", 0, message="supply must be positive")
