# ---------------------------------------------------------------------------
# leakage.py    standby current of a mapped netlist from Liberty
# ---------------------------------------------------------------------------
import argparse
import math
import os
import re
import sys
from collections import Counter

DEFAULT_LIBERTY = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__ff_100C_1v95.lib")

POWER_PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class LeakageError(ValueError):
    """An input that cannot give a trustworthy estimate."""


# ---------------------------------------------------------------------------
# Liberty
# ---------------------------------------------------------------------------
LIBERTY_TOKENS = re.compile(
    r"""/\*.*?\*/                                   # comment
      | "(?:[^"\\]|\\.)*"                          # string
      | (?P<open>\{) | (?P<close>\})
      | \b(?P<group>library|cell)\s*\(\s*"?(?P<name>[^")]*?)"?\s*\)\s*(?=\{)
      | \b(?P<key>[A-Za-z_]\w*)\s*:\s*(?P<value>"[^"]*"|[^;{}\n]+?)\s*;
    """,
    re.S | re.X)


def read_text(path, what):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise LeakageError(f"cannot read {what} {path}: {error.strerror}") from None


def read_liberty(path):
    """Return the library's header attributes and {cell: leakage or None}."""
    text = read_text(path, "Liberty")

    header = {}
    cells = {}
    stack = []
    pending = None
    for match in LIBERTY_TOKENS.finditer(text):
        if match.group("group"):
            pending = (match.group("group"), match.group("name").strip())
        elif match.group("open"):
            stack.append(pending)
            if pending and pending[0] == "cell" and len(stack) == 2:
                cells[pending[1]] = None
            pending = None
        elif match.group("close"):
            if not stack:
                raise LeakageError(f"{path}: unbalanced braces")
            stack.pop()
        elif match.group("key"):
            key, value = match.group("key"), match.group("value").strip('"').strip()
            if len(stack) == 1 and stack[0] and stack[0][0] == "library":
                header[key] = value
            elif key == "cell_leakage_power" and len(stack) == 2 and stack[1] and stack[1][0] == "cell":
                cells[stack[1][1]] = _number(value, f"{path}: cell_leakage_power of {stack[1][1]}")

    if stack:
        raise LeakageError(f"{path}: unbalanced braces")
    if not header or not cells:
        raise LeakageError(f"{path}: no library group with cells")
    return header, cells


def power_unit(header):
    """Watts per unit of the library's leakage_power_unit."""
    text = header.get("leakage_power_unit")
    if text is None:
        raise LeakageError("library has no leakage_power_unit")
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([munpf]?)W", text.strip())
    if not match or float(match.group(1)) <= 0:
        raise LeakageError(f"unreadable leakage_power_unit {text!r}")
    return float(match.group(1)) * POWER_PREFIXES[match.group(2)]


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise LeakageError(f"{what} is not a number: {text!r}") from None


# ---------------------------------------------------------------------------
# Mapped Verilog
# ---------------------------------------------------------------------------
VERILOG_TOKENS = re.compile(
    r"""(?P<skip>//[^\n]*|/\*.*?\*/|\(\*.*?\*\)|"(?:[^"\\]|\\.)*")
      | (?P<word>\\\S+|[A-Za-z_][\w$]*)
      | (?P<mark>[;()#])
      | [^\s;()#]+
    """,
    re.S | re.X)

DECLARATIONS = {
    "input", "output", "inout", "wire", "reg", "assign", "supply0", "supply1",
    "tri", "wand", "wor", "parameter", "localparam", "defparam", "genvar", "integer",
}
BEHAVIOURAL = {"always", "always_ff", "always_comb", "always_latch", "initial", "generate", "function", "task"}


def read_netlist(path):
    """Return {module: Counter(cell type: count)} of a structural netlist."""
    text = read_text(path, "netlist")

    modules = {}
    module = None
    statement = []
    for match in VERILOG_TOKENS.finditer(text):
        if match.group("skip"):
            continue
        token = match.group(0)
        if token == "endmodule":
            if module is None:
                raise LeakageError(f"{path}: endmodule without module")
            module, statement = None, []
        elif token == ";":
            if module is None:
                if statement[:1] == ["module"] and len(statement) > 1:
                    module = statement[1].lstrip("\\")
                    modules[module] = Counter()
                elif statement:
                    raise LeakageError(f"{path}: statement outside a module: {' '.join(statement[:4])}")
            elif statement and statement[0] not in DECLARATIONS:
                modules[module][_instance_type(statement, path)] += 1
            statement = []
        else:
            statement.append(token)

    if module is not None:
        raise LeakageError(f"{path}: module {module} has no endmodule")
    if not modules:
        raise LeakageError(f"{path}: no module")
    return modules


def _instance_type(statement, path):
    kind = statement[0]
    if kind in BEHAVIOURAL:
        raise LeakageError(f"{path}: not a mapped netlist, it holds {kind}")
    rest = statement[1:]
    if rest[:1] == ["#"]:
        depth, index = 0, 1
        for index, token in enumerate(rest[1:], start=1):
            depth += {"(": 1, ")": -1}.get(token, 0)
            if depth == 0:
                break
        rest = rest[index + 1:]
    if len(rest) < 2 or rest[1] != "(" or not re.match(r"\\|[A-Za-z_]", kind):
        raise LeakageError(f"{path}: cannot read statement {' '.join(statement[:4])}")
    return kind.lstrip("\\")


def flatten(modules, top=None):
    """Counter of leaf cell types under the top module."""
    if top is None:
        used = {kind for counts in modules.values() for kind in counts}
        tops = [name for name in modules if name not in used]
        if len(tops) != 1:
            raise LeakageError(f"cannot pick the top module among {sorted(tops)}: name it")
        top = tops[0]
    if top not in modules:
        raise LeakageError(f"no module {top} in the netlist")

    leaves = Counter()

    def walk(name, copies, path):
        if name in path:
            raise LeakageError(f"module {name} instantiates itself")
        for kind, count in modules[name].items():
            if kind in modules:
                walk(kind, copies * count, path | {name})
            else:
                leaves[kind] += copies * count

    walk(top, 1, frozenset())
    return top, leaves


# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------
def estimate(netlist, liberty, vdd=None, top=None):
    """Return (top, cell count, library header, watts, volts, amperes)."""
    top, leaves = flatten(read_netlist(netlist), top)
    header, cells = read_liberty(liberty)
    unit = power_unit(header)

    missing = sorted(kind for kind in leaves if kind not in cells)
    if missing:
        raise LeakageError(f"cells absent from {os.path.basename(liberty)}: {', '.join(missing)}")
    default = header.get("default_cell_leakage_power")
    watts = 0.0
    for kind, count in leaves.items():
        value = cells[kind]
        if value is None:
            if default is None:
                raise LeakageError(f"{kind} has no cell_leakage_power and the library no default")
            value = _number(default, "default_cell_leakage_power")
        watts += count * value * unit

    if vdd is None:
        if "nom_voltage" not in header:
            raise LeakageError("library has no nom_voltage: give --vdd")
        vdd = _number(header["nom_voltage"], "nom_voltage")
    if not vdd > 0:
        raise LeakageError(f"supply must be positive, not {vdd}")
    return top, sum(leaves.values()), header, watts, vdd, watts / vdd


def _fixed(value, digits=4):
    """Four significant digits without an exponent, which reads as a lost unit prefix."""
    if value <= 0:
        return f"{value:.1f}"
    return f"{value:.{max(1, digits - 1 - math.floor(math.log10(value)))}f}"


def _short(text):
    try:
        return f"{float(text):g}"
    except ValueError:
        return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="Leakage current of a mapped netlist.")
    parser.add_argument("netlist", help="mapped Verilog, such as the flow's 1_2_yosys.v")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY,
                        help="Liberty file (default: sky130_fd_sc_hd ff_100C_1v95)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: the library's nom_voltage)")
    parser.add_argument("--top", help="top module (default: the one no other module instantiates)")
    parser.add_argument("--name", default="ctrl_leakage_ua", help="figure name")
    args = parser.parse_args(argv)

    try:
        top, count, header, watts, vdd, amperes = estimate(args.netlist, args.liberty, args.vdd, args.top)
    except LeakageError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1

    library = os.path.splitext(os.path.basename(args.liberty))[0]
    conditions = ", ".join(f"{_short(header[key])} {unit}" for key, unit in (("nom_temperature", "C"), ("nom_voltage", "V"))
                           if key in header)
    print(f"# {top}: {count} cells, cell_leakage_power from {library} ({conditions}), current at {vdd:g} V")
    if os.path.abspath(args.liberty) == os.path.abspath(DEFAULT_LIBERTY):
        print("# ff_100C_1v95 is the highest leakage the kit ships near 85 C")
    print(f"{args.name} = {_fixed(amperes * 1e6)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
