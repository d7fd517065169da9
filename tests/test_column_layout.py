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

def ports(cell):
    return (ROOT / "cells" / f"{cell}.sp").read_text().split(f".subckt {cell} ")[1].splitlines()[0].split()


def labels(layout):
    found = {}
    for layer in ((68, 5), (69, 5)):
        index = layout.find_layer(*layer)
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = (layer, shape.text.position())
    return found


def built(directory, draw, name):
    path = directory / name
    draw(str(path))
    layout = db.Layout()
    layout.read(str(path))
    return layout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return built(tmp_path_factory.mktemp("layout"), column_layout.build, "column.gds")


@pytest.fixture(scope="module")
def pair(tmp_path_factory):
    return built(tmp_path_factory.mktemp("layout"), column_layout.build_pair, "column_pair.gds")


def test_every_port_is_labelled_on_metal(drawn):
    assert set(labels(drawn)) == set(ports("column"))


def test_every_port_of_the_pair_is_labelled_in_its_top_cell(pair):
    assert pair.top_cell().name == "column_pair"
    assert set(labels(pair)) == set(ports("column_pair"))


def test_drawn_on_the_manufacturing_grid(drawn):
    for index in drawn.layer_indexes():
        for shape in drawn.top_cell().shapes(index).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_shared_lines_cross_the_pitch_and_own_ports_leave_at_an_edge(drawn):
    top = drawn.top_cell()
    pitch = round(column_layout.PITCH / drawn.dbu)
    edges = (top.bbox().bottom, top.bbox().top)
    for name, (layer, position) in labels(drawn).items():
        metal = top.shapes(drawn.find_layer(layer[0], 20))
        under = [shape.bbox() for shape in metal.each() if shape.bbox().contains(position)]
        assert under, name
        if name in ("din", "q"):
            assert any(box.bottom in edges or box.top in edges for box in under), name
            assert all(box.width() < pitch for box in under), name
        elif layer == (68, 5):
            assert any(box.left <= 0 and box.right >= pitch for box in under), name


def test_bitlines_are_mirror_images(drawn):
    top = drawn.top_cell()
    pitch = round(column_layout.PITCH / drawn.dbu)
    left = round(column_layout.GLOBAL_SLOTS["bl"] / drawn.dbu)
    right = round(column_layout.GLOBAL_SLOTS["blb"] / drawn.dbu)
    metal = [shape.bbox() for shape in top.shapes(drawn.find_layer(69, 20)).each()]
    bl = sorted((b.left, b.bottom, b.right, b.top) for b in metal if b.center().x == left)
    blb = sorted((pitch - b.right, b.bottom, pitch - b.left, b.top) for b in metal if b.center().x == right)
    assert bl and bl == blb
