# ==============================================================================
#  test_draw_column.py - column drawing script writes a labelled cell
# ==============================================================================

import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
METALS = {8, 10, 30, 50}


def schematic_ports():
    text = (ROOT / "spice" / "passim_column.sp").read_text()
    return re.search(r"^\.subckt passim_column (.*)$", text, re.M)[1].split()


def test_draw_column_writes_labelled_cell(tmp_path):
    output = tmp_path / "passim_column.gds"
    subprocess.run([sys.executable, str(ROOT / "scripts" / "draw_column.py"), "--output", str(output)],
                   check=True, capture_output=True, text=True)
    library = gdstk.read_gds(str(output))
    cells = {cell.name: cell for cell in library.cells}
    assert "passim_column" in cells
    column = cells["passim_column"]
    assert column.polygons

    # Every port labelled once, on metal, over metal of the same layer
    labels = [label for label in column.labels if label.layer in METALS]
    texts = [label.text for label in labels]
    assert sorted(texts) == sorted(schematic_ports())
    for label in labels:
        shapes = [polygon for polygon in column.polygons if polygon.layer == label.layer and polygon.datatype == 0]
        assert any(polygon.contain(label.origin) for polygon in shapes), f"{label.text} is not on its metal"
