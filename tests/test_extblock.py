# ---------------------------------------------------------------------------
# test_extblock.py
# Tests of the EXTBlock fix-up of the drawn layout
# ---------------------------------------------------------------------------

import importlib.util
import pathlib
import subprocess
import sys


import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extblock.py"
spec = importlib.util.spec_from_file_location("extblock", SCRIPT)
extblock = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extblock)


def resistor_layout(with_resistor=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    res = layout.create_cell("rppd_test")
    if with_resistor:
        # poly strip 0.5 x 16.86 um with a 0.5 x 16 um body in its middle
        res.shapes(layout.layer(5, 0)).insert(db.Box(0, -430, 500, 16430))
        res.shapes(layout.layer(128, 0)).insert(db.Box(0, 0, 500, 16000))
    # an unrelated poly gate that must stay unmarked
    top.shapes(layout.layer(5, 0)).insert(db.Box(5000, 0, 5500, 2000))
    top.insert(db.CellInstArray(res.cell_index(), db.Trans(db.Vector(10000, 0))))
    return layout, res


def marker_boxes(layout, cell):
    layer = layout.find_layer(111, 0)
    return [shape.box for shape in cell.shapes(layer).each()] if layer is not None else []


def test_marker_covers_the_poly_strip_grown_like_the_kit_cell():
    layout, res = resistor_layout()
    assert extblock.add_extblock(layout) == 1
    assert marker_boxes(layout, res) == [db.Box(-200, -610, 700, 16610)]


def test_unrelated_poly_is_not_marked():
    layout, _ = resistor_layout()
    extblock.add_extblock(layout)
    top = layout.cell("top")
    assert marker_boxes(layout, top) == []


def test_layout_without_resistor_fails(tmp_path):
    layout, _ = resistor_layout(with_resistor=False)
    source = tmp_path / "in.gds"
    layout.write(str(source))
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(tmp_path / "out.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.gds").exists()


def test_missing_input_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.gds"), str(tmp_path / "out.gds")],
                            capture_output=True, text=True)
    assert result.returncode != 0
