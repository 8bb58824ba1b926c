import klayout.db as db
import pytest

from akin_sizer.layout import ring
from akin_sizer.layout.layers import DRAWING
from akin_sizer.layout.ring import RingError
from akin_sizer.layout.shapes import Canvas

INNER = db.DBox(0, 0, 4, 4)
WIDTH = 0.42
RING_LAYERS = ("tap", "psdm", "licon", "li1", "mcon", "met1")

# cuts through the right side of the ring at mid height
SEGMENT = db.DBox(3.8, 1.5, 4.7, 2.5)
GAP = db.DBox(3.8, 1.75, 4.7, 2.25)
GRID_STEP = db.DBox(3.8, 2.0, 4.7, 2.005)


def gate(canvas: Canvas, x: float, y: float) -> None:
    canvas.box("diff", x - 1, y - 0.5, x + 1, y + 0.5)
    canvas.box("poly", x - 0.2, y - 1, x + 0.2, y + 1)


def cut(layout: db.Layout, cell: db.Cell, layers, area: db.DBox) -> None:
    hole = db.Region(area.to_itype(layout.dbu))
    for name in layers:
        shapes = cell.shapes(layout.layer(*DRAWING[name]))
        kept = db.Region(shapes) - hole
        shapes.clear()
        shapes.insert(kept)


@pytest.fixture
def draw(tmp_path):
    def write_case(cuts=(), gates=((2, 2),), with_ring=True):
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell("ring_case")
        canvas = Canvas(layout, cell)
        if with_ring:
            canvas.tap_ring(INNER, WIDTH)
        for x, y in gates:
            gate(canvas, x, y)
        for layers, area in cuts:
            cut(layout, cell, layers, area)
        path = tmp_path / "ring_case.gds"
        layout.write(str(path))
        return path
    return write_case


def verdict(path, **options) -> dict[str, bool]:
    return {layer: passed for layer, passed, _ in ring.check(path, **options)}


def test_intact_ring_passes(draw):
    path = draw()
    assert verdict(path) == {"tap": True, "li1": True, "met1": True}
    assert ring.main([str(path)]) == 0


def test_missing_segment_fails(draw):
    path = draw(cuts=[(RING_LAYERS, SEGMENT)])
    assert verdict(path) == {"tap": False, "li1": False, "met1": False}
    assert ring.main([str(path)]) == 1


def test_tap_gap_bridged_by_metal(draw):
    # li1 and met1 still run across the gap, so only the tap is open
    path = draw(cuts=[(("tap",), GAP)])
    assert verdict(path) == {"tap": False, "li1": True, "met1": True}


def test_one_grid_step_gap_in_tap_fails(draw):
    assert verdict(draw(cuts=[(("tap",), GRID_STEP)]))["tap"] is False


def test_met1_gap_fails_met1(draw):
    path = draw(cuts=[(("met1",), GAP)])
    assert verdict(path) == {"tap": True, "li1": True, "met1": False}


def test_gate_outside_ring_fails(draw):
    path = draw(gates=((2, 2), (6.5, 2)))
    assert verdict(path)["tap"] is False
    assert ring.main([str(path)]) == 1


BAD_LAYOUTS = {"missing": "is missing", "garbage": "cannot read", "no_tap": r"no p\+ tap"}


@pytest.fixture(params=sorted(BAD_LAYOUTS))
def bad_layout(request, tmp_path, draw):
    if request.param == "missing":
        path = tmp_path / "absent.gds"
    elif request.param == "garbage":
        path = tmp_path / "garbage.gds"
        path.write_bytes(bytes(range(256)) * 16)
    else:
        path = draw(with_ring=False)
    return path, BAD_LAYOUTS[request.param]


def test_bad_layout_raises(bad_layout):
    path, message = bad_layout
    with pytest.raises(RingError, match=message):
        ring.check(path)


def test_bad_layout_exits_2(bad_layout, capsys):
    path, _ = bad_layout
    assert ring.main([str(path)]) == 2
    assert capsys.readouterr().err.startswith("ring: ")


def test_tap_gap_bridged_at_finer_grid(tmp_path):
    # a 1.5 um tap gap at a 0.5 nm database unit, so the closing must be sized in um
    layout = db.Layout()
    layout.dbu = 0.0005
    cell = layout.create_cell("ring_case")
    canvas = Canvas(layout, cell)
    canvas.tap_ring(INNER, WIDTH)
    gate(canvas, 2, 2)
    cut(layout, cell, ("tap",), db.DBox(3.8, 1.25, 4.7, 2.75))
    path = tmp_path / "fine.gds"
    layout.write(str(path))
    assert verdict(path) == {"tap": False, "li1": True, "met1": True}


CORE = "ctia_amp"
OUTSIDE = (8, 2)


@pytest.fixture
def draw_pixel(tmp_path):
    def write_pixel(cuts=(), gates=((2, 2),), top_gates=(), top_boxes=(),
                    placements=(db.DTrans(),)):
        layout = db.Layout()
        layout.dbu = 0.001
        core = layout.create_cell(CORE)
        canvas = Canvas(layout, core)
        canvas.tap_ring(INNER, WIDTH)
        for x, y in gates:
            gate(canvas, x, y)
        for layers, area in cuts:
            cut(layout, core, layers, area)

        pixel = layout.create_cell("pixel")
        for placement in placements:
            pixel.insert(db.DCellInstArray(core.cell_index(), placement))
        canvas = Canvas(layout, pixel)
        for x, y in top_gates:
            gate(canvas, x, y)
        for name, area in top_boxes:
            canvas.box(name, area.left, area.bottom, area.right, area.top)

        path = tmp_path / "pixel.gds"
        layout.write(str(path))
        return path
    return write_pixel


def test_pixel_switch_outside_core_ring(draw_pixel):
    path = draw_pixel(top_gates=(OUTSIDE,))
    assert verdict(path, devices_from=CORE) == {"tap": True, "li1": True, "met1": True}
    assert ring.main([str(path), "--devices-from", CORE]) == 0
    assert verdict(path)["tap"] is False
    assert ring.main([str(path)]) == 1


def test_output_names_the_device_source(draw_pixel, capsys):
    path = draw_pixel(top_gates=(OUTSIDE,), placements=(db.DTrans(), db.DTrans(db.DVector(20, 0))))
    assert ring.main([str(path), "--devices-from", CORE, "--cell", "pixel"]) == 0
    out = capsys.readouterr().out
    assert "2 devices, 1 from each of 2 placements of ctia_amp" in out
    assert "r0 20,0" in out


def test_core_ring_cut_fails_in_pixel(draw_pixel):
    path = draw_pixel(cuts=[(RING_LAYERS, SEGMENT)], top_gates=(OUTSIDE,))
    assert verdict(path, devices_from=CORE) == {"tap": False, "li1": False, "met1": False}
    assert ring.main([str(path), "--devices-from", CORE]) == 1


def test_core_gate_outside_its_ring_fails(draw_pixel):
    path = draw_pixel(gates=((2, 2), (6.5, 2)))
    assert verdict(path, devices_from=CORE)["tap"] is False
    assert ring.main([str(path), "--devices-from", CORE]) == 1


# the check reads the flattened pixel, so pixel-level shapes over a gap in the core's
# ring close it
def test_pixel_tap_bridges_core_tap_gap(draw_pixel):
    gapped = draw_pixel(cuts=[(("tap",), GAP)])
    assert verdict(gapped, devices_from=CORE) == {"tap": False, "li1": True, "met1": True}
    bridged = draw_pixel(cuts=[(("tap",), GAP)], top_boxes=[("tap", SEGMENT)])
    assert verdict(bridged, devices_from=CORE) == {"tap": True, "li1": True, "met1": True}


@pytest.mark.parametrize("metal", ["li1", "met1"])
def test_pixel_metal_bridges_core_metal_gap(draw_pixel, metal):
    gapped = draw_pixel(cuts=[((metal,), GAP)])
    assert verdict(gapped, devices_from=CORE)[metal] is False
    bridged = draw_pixel(cuts=[((metal,), GAP)], top_boxes=[(metal, SEGMENT)])
    assert verdict(bridged, devices_from=CORE) == {"tap": True, "li1": True, "met1": True}


# an off-centre gate and a far displacement, so untransformed gates would land outside
@pytest.mark.parametrize("rotation", [db.DTrans.R90, db.DTrans.R180, db.DTrans.R270,
                                      db.DTrans.M0, db.DTrans.M45, db.DTrans.M90])
def test_rotated_or_mirrored_core_passes(draw_pixel, rotation):
    path = draw_pixel(gates=((1, 3),), top_gates=((30, 30),),
                      placements=(db.DTrans(rotation, db.DVector(20, 10)),))
    assert verdict(path, devices_from=CORE) == {"tap": True, "li1": True, "met1": True}


BAD_SOURCES = {
    "absent": (dict(), "absent", "has no cell absent"),
    "unplaced": (dict(placements=()), CORE, "not placed under pixel"),
    "gateless": (dict(gates=(), top_gates=(OUTSIDE,)), CORE, "ctia_amp .* no transistor gates"),
}


@pytest.mark.parametrize("case", sorted(BAD_SOURCES))
def test_bad_device_source_exits_2(draw_pixel, capsys, case):
    options, source, message = BAD_SOURCES[case]
    path = draw_pixel(**options)
    with pytest.raises(RingError, match=message):
        ring.check(path, "pixel", source)
    assert ring.main([str(path), "--cell", "pixel", "--devices-from", source]) == 2
    assert capsys.readouterr().err.startswith("ring: ")


@pytest.mark.parametrize("name, message", [("absent.gds", "is missing"),
                                           ("garbage.gds", "cannot read")])
def test_unreadable_pixel_exits_2(tmp_path, capsys, name, message):
    path = tmp_path / name
    if name == "garbage.gds":
        path.write_bytes(bytes(range(256)) * 16)
    with pytest.raises(RingError, match=message):
        ring.check(path, devices_from=CORE)
    assert ring.main([str(path), "--devices-from", CORE]) == 2
    assert capsys.readouterr().err.startswith("ring: ")
