# ---------------------------------------------------------------------------
# test_well_caps.py
# Tests of the n-well junction estimate
# ---------------------------------------------------------------------------

import importlib.util
import os
import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "well_caps.py"
spec = importlib.util.spec_from_file_location("well_caps", SCRIPT)
well_caps = importlib.util.module_from_spec(spec)
spec.loader.exec_module(well_caps)

DIODES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"

NETLIST = """* test cell
.subckt cell vdd vss out
X0 out tail vss vss sg13_hv_nmos w=1u l=1u
X1 tail na vdd vdd sg13_hv_pmos w=1u l=1u
C0 tail vss 1f
.ends cell
"""


def um(value):
    return int(round(value * 1000))


def box(cell, layout, spec, x1, y1, x2, y2):
    cell.shapes(layout.layer(*spec)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def tied_well(cell, layout, x, width, height, label, via=True):
    """An n-well with one n+ tap, contact, metal1, via1 and a metal2 label."""
    box(cell, layout, (31, 0), x, 0, x + width, height)
    box(cell, layout, (1, 0), x + 1, 1, x + 2, 2)
    box(cell, layout, (6, 0), x + 1.4, 1.4, x + 1.6, 1.6)
    box(cell, layout, (8, 0), x + 1, 1, x + 2, 2)
    if via:
        box(cell, layout, (19, 0), x + 1.4, 1.4, x + 1.6, 1.6)
    box(cell, layout, (10, 0), x + 1, 1, x + 2, 2)
    if label:
        text = db.Text(label, db.Trans(db.Vector(um(x + 1.5), um(1.5))))
        cell.shapes(layout.layer(10, 25)).insert(text)


def make_layout(tail_label="tail", via=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    tied_well(top, layout, 0, 10, 5, tail_label, via)
    tied_well(top, layout, 20, 4, 4, "vdd")
    # a p+ diffusion in the well is not a tap
    box(top, layout, (1, 0), 5, 1, 6, 2)
    box(top, layout, (14, 0), 5, 1, 6, 2)
    return layout


def test_area_and_perimeter_of_each_net():
    wells = well_caps.well_nets(make_layout())
    assert wells["tail"] == pytest.approx((50.0, 30.0))
    assert wells["vdd"] == pytest.approx((16.0, 16.0))


def test_device_labels_are_not_net_names():
    layout = make_layout(tail_label=None)
    top = layout.top_cell()
    device = layout.create_cell("device")
    device.shapes(layout.layer(10, 25)).insert(db.Text("B", db.Trans(db.Vector(um(1.5), um(1.5)))))
    top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    with pytest.raises(well_caps.WellError, match="no label"):
        well_caps.well_nets(layout)


def test_broken_tie_is_refused():
    with pytest.raises(well_caps.WellError, match="no label"):
        well_caps.well_nets(make_layout(via=False))


def test_junction_value():
    # 50 um2 and 30 um: 3.51 fF of area and 14.14 fF of perimeter
    assert well_caps.junction_farad(50.0, 30.0) == pytest.approx(17.645e-15, rel=1e-3)
    assert well_caps.junction_farad(50.0, 0.0) == pytest.approx(3.5065e-15, rel=1e-3)


def test_constants_match_the_kit_model():
    text = DIODES.read_text()
    block = text[text.index(".model doutcaparea_mod"):]
    block = block[:block.index(".model", 10) if ".model" in block[10:] else len(block)]
    cj = float(re.search(r"\+cj=([\d.eE+-]+)", block).group(1))
    cjsw = float(re.search(r"\+cjsw='\(([\d.]+)", block).group(1)) * 1e-18
    assert well_caps.AREA_F_PER_UM2 == pytest.approx(cj)
    assert well_caps.PERIMETER_F_PER_UM == pytest.approx(cjsw)


def test_estimates_go_before_ends():
    wells = {"tail": (50.0, 30.0), "na": (16.0, 16.0), "vdd": (400.0, 80.0)}
    text = well_caps.add_estimates(NETLIST, wells, "vdd", "vss")
    lines = text.splitlines()
    assert lines[-1] == ".ends cell"
    caps = [line for line in lines if line.startswith("Cwell_")]
    assert caps == ["Cwell_na na vss 8.66f", "Cwell_tail tail vss 17.65f"]


def test_missing_net_or_substrate_fails():
    with pytest.raises(well_caps.WellError, match="xb"):
        well_caps.add_estimates(NETLIST, {"xb": (1.0, 4.0), "vdd": (1.0, 4.0)}, "vdd", "vss")
    with pytest.raises(well_caps.WellError, match="substrate"):
        well_caps.add_estimates(NETLIST, {"tail": (1.0, 4.0), "vdd": (1.0, 4.0)}, "vdd", "sub")
    with pytest.raises(well_caps.WellError, match="signal"):
        well_caps.add_estimates(NETLIST, {"vdd": (1.0, 4.0)}, "vdd", "vss")
    with pytest.raises(well_caps.WellError, match="already"):
        well_caps.add_estimates(NETLIST.replace("C0 tail", "Cwell_tail tail"), {"tail": (1.0, 4.0), "vdd": (1.0, 4.0)}, "vdd", "vss")
    with pytest.raises(well_caps.WellError, match=".ends"):
        well_caps.add_estimates(NETLIST.replace(".ends cell", ""), {"tail": (1.0, 4.0), "vdd": (1.0, 4.0)}, "vdd", "vss")


def test_command_fails_on_missing_netlist(tmp_path):
    gds = tmp_path / "cell.gds"
    make_layout().write(str(gds))
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_second_supply_gets_no_estimate():
    wells = {"tail": (1.0, 4.0), "vdd": (1.0, 4.0), "vddl": (2.0, 6.0)}
    text = well_caps.add_estimates(NETLIST.replace("C0 tail", "C0 tail vddl"), wells, ["vdd", "vddl"], "vss")
    assert "Cwell_tail" in text
    assert "Cwell_vddl" not in text
