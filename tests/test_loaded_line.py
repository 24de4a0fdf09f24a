import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the loop, the divider and their wires hang on refd, fbd, vctrl and ck, never on a tap
LOOP = {"xpfd", "xretime", "xcp", "xfilter", "xdiv", "cwireup", "cwireupb", "cwiredn", "cwirednb",
        "cwireenref", "cwireenfb"}
# front's ports that carry the dcc's controls
DCC_CONTROLS = slice(6, 9)


def instances(path, name):
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found, inside = {}, False
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == name
            continue
        if fields[0].lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            found[fields[0].lower()] = fields[1:]
    if not found:
        raise ValueError(f"{path}: no subckt {name}")
    return found


def test_loaded_line_holds_the_product_cells_on_every_tap():
    core = instances(ROOT / "circuits" / "dll_core.spice", "dll_core")
    top = instances(ROOT / "circuits" / "lulvane.spice", "lulvane")
    loaded = instances(ROOT / "benches" / "loaded_line.spice", "loaded_line")
    expected = {name: ports for name, ports in core.items() if name not in LOOP and name != "xfront"}
    expected.update({name: ports for name, ports in top.items() if name != "xcore"})
    for name, ports in expected.items():
        assert loaded.get(name) == ports, name

    # the product's front, with the dcc held (hold high, release and force low), so trim rests at its centre
    front = list(core["xfront"])
    front[DCC_CONTROLS] = ["vdd", "vss", "vss"]
    assert loaded["xfront"] == front
    front_ports = instances(ROOT / "circuits" / "front.spice", "front")["xdcc"]
    assert front_ports[2:5] == ["dcc_hold", "rel", "force_mid"]


def test_missing_subckt_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError):
        instances(path, "loaded_line")
