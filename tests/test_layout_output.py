import klayout.db as db
import pytest

from akin_sizer.layout import ring
from akin_sizer.layout.layers import DRAWING
from akin_sizer.sizes import PORTS, read_sizes

# label layer of each metal and the drawing layer it must sit on
LABELLED = {(68, 5): (68, 20), (69, 5): (69, 20)}


@pytest.fixture(scope="module")
def sizes(views):
    return read_sizes(views / "sizes" / "pixel.json")


@pytest.fixture(scope="module")
def layout(views):
    layout = db.Layout()
    layout.read(str(views / "gds" / "ctia_amp.gds"))
    return layout


@pytest.fixture
def top(layout):
    return layout.top_cell()


def flat(cell: db.Cell, layer: tuple[int, int]) -> db.Region:
    index = cell.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def test_ring_closes(views):
    results = ring.check(views / "gds" / "ctia_amp.gds")
    assert all(passed for _, passed, _ in results), results


def test_every_port_is_labelled_on_its_metal(top):
    layout = top.layout()
    labels = {}
    for label_layer, drawing_layer in LABELLED.items():
        index = layout.find_layer(*label_layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (shape.text_pos, drawing_layer)

    ports = [port for port, _ in PORTS]
    assert [port for port in ports if port not in labels] == []
    for port in ports:
        position, drawing_layer = labels[port]
        metal = flat(top, drawing_layer)
        assert any(polygon.inside(position) for polygon in metal.each()), \
            f"{port} label is not on {drawing_layer[0]}/{drawing_layer[1]}"


def test_one_instance_per_device(sizes, top):
    assert top.child_instances() == len(sizes.amplifier)


def test_one_gate_per_finger(sizes, top):
    gates = (flat(top, DRAWING["poly"]) & flat(top, DRAWING["diff"])).merged()
    assert gates.count() == sum(device.units * device.fingers for device in sizes.amplifier)


def test_one_thick_oxide_marker_over_everything(top):
    marker = flat(top, DRAWING["hvi"])
    assert marker.count() == 1
    for name in ("diff", "tap", "nwell"):
        assert (flat(top, DRAWING[name]) - marker).is_empty(), f"{name} leaves the hvi marker"
