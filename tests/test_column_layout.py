import importlib.util
import re
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("column_layout", ROOT / "scripts" / "column_layout.py")
column_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(column_layout)


def devices(cell):
    """Instance name (without X) -> (nets, w, l, model) from one subcircuit file in cells/."""
    found = {}
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        line = line.split("$")[0]
        if not line.startswith("X"):
            continue
        words = line.split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        size = dict(re.findall(r"(\w+)=([\d.]+)", line))
        found[words[0][1:]] = (nets, float(size["w"]), float(size["l"]), model)
    return found


# SIZES AGAINST THE SCHEMATIC

@pytest.mark.parametrize("cell, table", [
    ("bitcell", column_layout.BITCELL),
    ("precharge", column_layout.PRECHARGE),
    ("write_driver", column_layout.WRITE_DRIVER),
    ("sense_amp", column_layout.SENSE_AMP),
])
def test_every_transistor_matches_its_cell(cell, table):
    schematic = {name: entry for name, entry in devices(cell).items() if "cap_mim" not in entry[3]}
    assert set(table) == set(schematic)
    for name, (_, drain, gate, source, w, l, _) in table.items():
        nets, w_cell, l_cell, _ = schematic[name]
        assert nets[:3] == [drain, gate, source], name
        assert w == pytest.approx(w_cell, rel=0.01), name
        assert l == pytest.approx(l_cell, rel=0.01), name


def test_capacitors_match_the_write_driver():
    schematic = devices("write_driver")
    assert column_layout.MIM_CB == (schematic["CB"][1], schematic["CB"][2])
    assert column_layout.MIM_CG == (schematic["CG"][1], schematic["CG"][2])


# DRAWN COLUMN

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "column.gds"
    column_layout.build(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


def test_every_port_is_labelled_on_metal(drawn):
    ports = (ROOT / "cells" / "column.sp").read_text().split(".subckt column ")[1].splitlines()[0].split()
    labels = set()
    for layer in ((68, 5), (69, 5)):
        index = drawn.find_layer(*layer)
        for shape in drawn.top_cell().shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    assert labels == set(ports)


def test_drawn_on_the_manufacturing_grid(drawn):
    for index in drawn.layer_indexes():
        for shape in drawn.top_cell().shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))
