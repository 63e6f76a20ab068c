# ------------------------------------------------------------------------------
# test_phase_buf_layout.py  port placement of the drawn phase buffer
# ------------------------------------------------------------------------------

import pytest

from tests.layout_batch import draw_and_read

INPUTS = ["ap", "an", "bp", "bn", "cp", "cn", "dp", "dn"]
OUTPUTS = ["trkp", "trkn", "latp", "latn"]
PORTS = INPUTS + OUTPUTS + ["ib", "vcc", "vss"]

LABELS = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
box = top.bbox().to_dtype(layout.dbu)
print("cell", top.name, box.left, box.bottom, box.right, box.top)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print("label", shape.text_string, shape.dtext.x, shape.dtext.y, info.layer, info.datatype)
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output = draw_and_read("phase_buf", LABELS, tmp_path_factory.mktemp("phase_buf"))

    cell, labels = None, []
    for line in output.splitlines():
        fields = line.split()
        if fields[0] == "cell":
            cell = (fields[1], *map(float, fields[2:]))
        elif fields[0] == "label":
            labels.append((fields[1], float(fields[2]), float(fields[3]), int(fields[4]),
                           int(fields[5])))
    return cell, labels


def test_every_port_labelled_once_on_a_pin_layer(drawn):
    _, labels = drawn
    assert sorted(name for name, *_ in labels) == sorted(PORTS)
    assert all(datatype == 2 for *_, datatype in labels)


def test_inputs_on_top_edge_in_schematic_order(drawn):
    (_, left, bottom, right, top), labels = drawn
    where = {name: (x, y) for name, x, y, *_ in labels}
    assert all(where[name][1] > top - 1.0 for name in INPUTS)
    xs = [where[name][0] for name in INPUTS]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)


def test_outputs_on_bottom_edge_in_schematic_order(drawn):
    (_, left, bottom, right, top), labels = drawn
    where = {name: (x, y) for name, x, y, *_ in labels}
    assert all(where[name][1] < bottom + 1.0 for name in OUTPUTS)
    xs = [where[name][0] for name in OUTPUTS]
    assert xs == sorted(xs) and len(set(xs)) == len(xs)


def test_cell_fits_its_share_of_the_phase_bus(drawn):
    (name, left, bottom, right, top), _ = drawn
    assert name == "phase_buf"
    assert 8 * (right - left) <= 300.0
