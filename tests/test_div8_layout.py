# ------------------------------------------------------------------------------
# test_div8_layout.py  ports and phase bus of the drawn divider
# ------------------------------------------------------------------------------

import pytest

from tests.layout_batch import draw_and_read

PHASES = ["ph%d" % j for j in range(8)]
PORTS = ["clkp", "clkn"] + PHASES + ["ib", "vcc", "vss"]
METAL4 = (50, 0)

READ = """
import klayout.db as db
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print("label", shape.text_string, shape.dtext.x, shape.dtext.y, info.layer, info.datatype)
        elif shape.is_box() or shape.is_path() or shape.is_polygon():
            box = shape.dbbox()
            print("box", info.layer, info.datatype, box.left, box.bottom, box.right, box.top)
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    output = draw_and_read("div8", READ, tmp_path_factory.mktemp("div8"))

    labels, boxes = {}, []
    for line in output.splitlines():
        fields = line.split()
        if fields[0] == "label":
            assert fields[1] not in labels, "port labelled twice: " + fields[1]
            labels[fields[1]] = (float(fields[2]), float(fields[3]), int(fields[4]), int(fields[5]))
        elif fields[0] == "box":
            boxes.append(((int(fields[1]), int(fields[2])), *map(float, fields[3:])))
    return labels, boxes


def line_under(boxes, x, y):
    found = [(left, bottom, right, top) for layer, left, bottom, right, top in boxes
             if layer == METAL4 and left <= x <= right and bottom <= y <= top]
    assert len(found) == 1, "no single Metal4 line under (%g, %g)" % (x, y)
    return found[0]


def test_every_port_labelled_on_a_pin_layer(drawn):
    labels, _ = drawn
    assert sorted(labels) == sorted(PORTS)
    assert all(datatype == 2 for *_, datatype in labels.values())


def test_phases_labelled_at_one_end_in_order(drawn):
    labels, _ = drawn
    xs = {labels[name][0] for name in PHASES}
    ys = [labels[name][1] for name in PHASES]
    assert len(xs) == 1
    steps = {round(b - a, 6) for a, b in zip(ys, ys[1:])}
    assert len(steps) == 1 and steps.pop() > 0


def test_phase_lines_equal_and_shielded(drawn):
    labels, boxes = drawn
    lines = [line_under(boxes, *labels[name][:2]) for name in PHASES]
    sizes = {(round(right - left, 6), round(top - bottom, 6)) for left, bottom, right, top in lines}
    assert len(sizes) == 1
    length, width = sizes.pop()
    assert length >= 250.0 and width > 0

    # a shield line beside each outer phase line, one pitch further out
    pitch = lines[1][1] - lines[0][1]
    x = labels["ph0"][0]
    for y in (labels["ph0"][1] - pitch, labels["ph7"][1] + pitch):
        left, bottom, right, top = line_under(boxes, x, y)
        assert (round(right - left, 6), round(top - bottom, 6)) == (length, width)
