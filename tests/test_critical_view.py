"""The critical view's merged segment-1 local bit lines against curkey_lbl itself."""

import os
import re

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
VIEW = os.path.join(ROOT, "spice", "curkey_array_critical.spice")
LBL = os.path.join(ROOT, "build", "netlist", "curkey_lbl.spice")
SIZES = ("l", "w", "nf", "ad", "as", "pd", "ps")
STANDIN_COLUMNS = 15


def _lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            joined.append(line)
    return joined


def _device(line):
    """(name, four nodes, model, parameters) of a kit device line."""
    words = line.split()
    nodes = words[1:5]
    model = words[5]
    parameters = dict(word.lower().split("=", 1) for word in words[6:])
    return words[0].lower(), [node.upper() for node in nodes], model, parameters


def lbl_devices(text):
    """Devices of the curkey_lbl subcircuit, and its ports in order."""
    inside, ports, devices = False, None, []
    for line in _lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "curkey_lbl":
            inside, ports = True, [word.upper() for word in words[2:]]
        elif inside and words[0].lower() == ".ends":
            break
        elif inside and words[0].lower().startswith("x"):
            devices.append(_device(line))
    if not devices:
        raise ValueError("no curkey_lbl devices found")
    return ports, devices


PORTS = {
    "a": ("_standin", "xstack1_standin", {"LBL": "LBL1_STANDIN", "P": "P_STANDIN", "OUT": "OUT_STANDIN"}),
    "b": ("_b_standin", "xstack_b1_standin", {"LBL": "LBL_B1_STANDIN", "P": "P_B_STANDIN", "OUT": "OUT_B_STANDIN",
                                              "PREB": "PREB_B", "T": "T_B", "TB": "TB_B"}),
}


STACKS = (PORTS["a"][1], PORTS["b"][1])


def merged_devices(text, port):
    """The merged segment-1 devices of one port in the critical view, its read stack left out."""
    suffix = PORTS[port][0]
    found = []
    for line in _lines(text):
        name = line.split()[0].lower()
        if not name.startswith("x") or not name.endswith(suffix) or name in STACKS:
            continue
        if port == "a" and name.endswith(PORTS["b"][0]):
            continue
        found.append(_device(line))
    if not found:
        raise ValueError("no merged devices of port %s" % port)
    return found


def compare(lbl_text, view_text, port):
    """Differences between fifteen curkey_lbl copies and one port's merged devices; empty when they agree."""
    _, devices = lbl_devices(lbl_text)
    mapping = PORTS[port][2]
    merged = merged_devices(view_text, port)
    problems = []
    want = sorted((tuple(mapping.get(node, node) for node in nodes), model, tuple(parameters[key] for key in SIZES))
                  for _, nodes, model, parameters in devices)
    have = sorted((tuple(nodes), model, tuple(parameters[key] for key in SIZES)) for _, nodes, model, parameters in merged)
    if want != have:
        problems.append("merged devices differ from curkey_lbl: %s against %s" % (have, want))
    for name, _, _, parameters in merged:
        if parameters.get("m") != str(STANDIN_COLUMNS) or parameters.get("mult") != "1":
            problems.append("%s: m=%s mult=%s" % (name, parameters.get("m"), parameters.get("mult")))
    return problems


def standin_count(view_text, line_name):
    """Stand-in column instances wired to a merged segment-1 line."""
    return sum(1 for line in _lines(view_text) if line.split()[0].lower().startswith("xcolumn")
               and line_name in line.split() and line.split()[-1] == "curkey_column_row0")


def _read(path):
    with open(path) as handle:
        return handle.read()


@pytest.mark.parametrize("port", ["a", "b"])
def test_merged_lines_match_curkey_lbl(port):
    view = _read(VIEW)
    assert len(merged_devices(view, port)) == 7
    assert compare(_read(LBL), view, port) == []
    assert standin_count(view, PORTS[port][2]["LBL"]) == STANDIN_COLUMNS


def test_a_changed_width_is_caught():
    view = _read(VIEW)
    garbled = re.sub(r"(xkeep_standin .*? W=)0\.42", r"\g<1>0.84", view)
    assert garbled != view
    assert compare(_read(LBL), garbled, "a")
    assert compare(_read(LBL), garbled, "b") == []


def test_a_lost_multiplier_is_caught():
    view = _read(VIEW)
    garbled = re.sub(r"^(xm1_b_standin .*) m=15$", r"\1 m=1", view, flags=re.MULTILINE)
    assert garbled != view
    assert compare(_read(LBL), garbled, "b")


def test_a_missing_lbl_netlist_fails():
    with pytest.raises(ValueError):
        lbl_devices("* no subcircuit here\n")
