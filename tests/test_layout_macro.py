# ---------------------------------------------------------------------------
# test_layout_macro.py: drawn macro and blocks, nets, names and abstract
# ---------------------------------------------------------------------------

import subprocess
import sys

import pytest

import klayout.db as db

from cobalt_trip import plot
from conftest import CASES, ROOT


# metal and via layers from Metal1 up to TopMetal2, bottom first
STACK = [("Metal1", 8), ("Via1", 19), ("Metal2", 10), ("Via2", 29), ("Metal3", 30), ("Via3", 49),
         ("Metal4", 50), ("Via4", 66), ("Metal5", 67), ("TopVia1", 125), ("TopMetal1", 126),
         ("TopVia2", 133), ("TopMetal2", 134)]


# ---------------------------------------------------------------------------
# Helpers
# ---------------------------------------------------------------------------

@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Draws every block and the macro once, as make layout does, into a folder of the tests' own."""
    folder = tmp_path_factory.mktemp("layout") / "gds"
    subprocess.run([sys.executable, str(ROOT / "layout" / "cobalt_trip.py"), str(folder)], cwd=ROOT,
                   check=True, capture_output=True)
    return folder


class Metal:
    """Shape connectivity of one GDS from Metal1 to TopMetal2 through its vias."""

    def __init__(self, path):
        self.layout = db.Layout()
        self.layout.read(str(path))
        tops = self.layout.top_cells()
        assert len(tops) == 1, f"{path} has {len(tops)} top cells"
        self.top = tops[0]
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.top, []))
        self.layers = {name: self.l2n.make_layer(self.layout.layer(number, 0), name)
                       for name, number in STACK}
        names = [name for name, _ in STACK]
        for name in names:
            self.l2n.connect(self.layers[name])
        for lower, upper in zip(names, names[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def net(self, layer, x, y):
        found = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        assert found is not None, f"no {layer} at ({x}, {y})"
        return found.cluster_id

    def label(self, text, layer):
        """Places of one port label on a metal's text datatype (25) in the top cell."""
        number = dict(STACK)[layer]
        index = self.layout.find_layer(number, 25)
        assert index is not None, f"no {layer} labels"
        places = [(shape.dtext.x, shape.dtext.y) for shape in self.top.shapes(index).each()
                  if shape.is_text() and shape.dtext.string == text]
        assert places, f"no {text} label on {layer}"
        return places


# ---------------------------------------------------------------------------
# Star ground of the sense block
# ---------------------------------------------------------------------------

def test_connectivity_finds_a_short_and_an_open(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ct_probe")
    for number, box in ((8, (0, 0, 10, 1)), (19, (9.0, 0.3, 9.2, 0.5)), (10, (8.5, 0, 20, 1)),
                        (8, (30, 0, 40, 1))):
        top.shapes(layout.layer(number, 0)).insert(db.DBox(*box))
    path = tmp_path / "probe.gds"
    layout.write(str(path))
    metal = Metal(path)
    assert metal.net("Metal1", 1, 0.5) == metal.net("Metal2", 19, 0.5)
    assert metal.net("Metal1", 1, 0.5) != metal.net("Metal1", 35, 0.5)


def test_sense_emitters_are_apart_from_the_ring(drawn):
    sense = Metal(drawn / "ct_sense.gds")
    (emitter,) = sense.label("VSS", "Metal3")
    (ring,) = sense.label("VSS", "Metal1")
    assert sense.net("Metal3", *emitter) != sense.net("Metal1", *ring)


# ---------------------------------------------------------------------------
# Cell names
# ---------------------------------------------------------------------------

def test_every_cell_below_the_top_carries_the_prefix(drawn):
    layout = db.Layout()
    layout.read(str(drawn / "cobalt_trip.gds"))
    (top,) = layout.top_cells()
    assert top.name == "cobalt_trip"
    names = [cell.name for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]
    assert len(names) > 70
    assert [name for name in names if not name.startswith("ct_")] == []
    assert len(set(names)) == len(names)


def test_names_are_numbered_and_a_clash_is_refused():
    sys.path.insert(0, str(ROOT / "layout"))
    from common import new_layout, own_names, pcell, place
    layout = new_layout()
    top = layout.create_cell("cobalt_trip")
    for width in ("1u", "2u"):
        place(top, pcell(layout, "ptap1", w=width, l="1u"), 0, 0)
    place(top, pcell(layout, "ntap1", w="1u", l="1u"), 5, 0)
    own_names(layout)
    assert sorted(cell.name for cell in layout.each_cell()) == ["cobalt_trip", "ct_ntap1", "ct_ptap1_1",
                                                                "ct_ptap1_2"]

    layout = new_layout()
    top = layout.create_cell("cobalt_trip")
    place(top, layout.create_cell("ct_ntap1"), 0, 0)
    place(top, layout.create_cell("ntap1"), 0, 0)
    with pytest.raises(ValueError, match="taken"):
        own_names(layout)


# ---------------------------------------------------------------------------
# TopMetal2 plates over the MIMs
# ---------------------------------------------------------------------------

MIM = 36


def block_mims(metal, name):
    """MIM shapes of one placed block, in the macro's coordinates."""
    found = db.Region()
    for instance in metal.top.each_inst():
        if instance.cell.name == name:
            shapes = db.Region(instance.cell.begin_shapes_rec(metal.layout.layer(MIM, 0)))
            found += shapes.transformed(instance.cplx_trans)
    assert not found.is_empty(), f"{name} has no MIM in the macro"
    return found


def plate_over(metal, mims):
    """The one TopMetal2 piece over a group of MIMs and the share of their area it covers."""
    plates = db.Region(metal.top.begin_shapes_rec(metal.layout.layer(134, 0))).merged()
    touching = [plate for plate in plates.each() if not (db.Region(plate) & mims).is_empty()]
    assert len(touching) == 1, f"{len(touching)} TopMetal2 pieces over the MIMs"
    plate = touching[0]
    assert plate.bbox().contains(mims.bbox().p1) and plate.bbox().contains(mims.bbox().p2)
    covered = (db.Region(plate) & mims).area() / mims.area()
    return plate, covered


@pytest.mark.parametrize("block, net", [("ct_string", "VSS"), ("ct_sense", "VSS"), ("ct_mirror", "VDD")])
def test_plate_covers_the_caps_on_its_net(drawn, block, net):
    metal = Metal(drawn / "cobalt_trip.gds")
    mims = block_mims(metal, block)
    plate, covered = plate_over(metal, mims)
    assert covered > 0.9

    corner = plate.bbox().p1 + db.Vector(50, 50)
    assert plate.inside(corner)
    probe = corner.to_dtype(metal.layout.dbu)
    plate_net = metal.net("TopMetal2", probe.x, probe.y)
    (pin,) = metal.label(net, "Metal3")
    assert plate_net == metal.net("Metal3", *pin)
    other = {"VSS": "VDD", "VDD": "VSS"}[net]
    (pin,) = metal.label(other, "Metal3")
    assert plate_net != metal.net("Metal3", *pin)

    for mim in mims.each():
        middle = mim.bbox().center().to_dtype(metal.layout.dbu)
        assert metal.net("TopMetal1", middle.x, middle.y) != plate_net


# ---------------------------------------------------------------------------
# R_vi beside the string
# ---------------------------------------------------------------------------

POLYRES = 128


def bars(metal, name, least):
    """Directions ('x' or 'y') of the 2 um rppd bodies of one placed block longer than least um."""
    found = []
    for instance in metal.top.each_inst():
        if instance.cell.name != name:
            continue
        bodies = db.Region(instance.cell.begin_shapes_rec(metal.layout.layer(POLYRES, 0)))
        for body in bodies.transformed(instance.cplx_trans).each():
            size = body.bbox().to_dtype(metal.layout.dbu)
            if abs(min(size.width(), size.height()) - 2.0) < 1e-3 and max(size.width(), size.height()) > least:
                found.append("y" if size.height() > size.width() else "x")
    return found


def test_direction_reads_a_turned_bar(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cobalt_trip")
    block = layout.create_cell("ct_vtoi")
    block.shapes(layout.layer(POLYRES, 0)).insert(db.DBox(0, 0, 2, 160))
    block.shapes(layout.layer(POLYRES, 0)).insert(db.DBox(5, 0, 5.5, 160))
    top.insert(db.DCellInstArray(block.cell_index(), db.DCplxTrans(1, 90, True, 0, 0)))
    path = tmp_path / "turned.gds"
    layout.write(str(path))
    assert bars(Metal(path), "ct_vtoi", 100) == ["x"]


def test_r_vi_runs_parallel_to_the_string(drawn):
    metal = Metal(drawn / "cobalt_trip.gds")
    string = bars(metal, "ct_string", 25.0)
    r_vi = bars(metal, "ct_vtoi", 150.0)
    assert len(string) >= 70 and len(r_vi) == 30
    assert set(string) == set(r_vi) and len(set(r_vi)) == 1


# ---------------------------------------------------------------------------
# Antenna areas of the abstract
# ---------------------------------------------------------------------------

def abstract_script():
    """The macro's layout script, loaded by path because the package cobalt_trip shares its name."""
    import importlib.util
    sys.path.insert(0, str(ROOT / "layout"))
    spec = importlib.util.spec_from_file_location("macro_layout", ROOT / "layout" / "cobalt_trip.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    return script


def test_antenna_areas_follow_the_hierarchy():
    script = abstract_script()
    cells = script.subcircuits([CASES / "antenna_cells.spice"])
    assert script.antenna_areas(cells, "cobalt_trip", "VREF") == pytest.approx((15.0, 0.0))
    assert script.antenna_areas(cells, "cobalt_trip", "TEST") == pytest.approx((5.0, 0.6084))
    assert script.antenna_areas(cells, "cobalt_trip", "VDD")[0] == pytest.approx(0.0)


def test_antenna_areas_refuse_an_unknown_device_and_a_missing_top(tmp_path):
    script = abstract_script()
    with pytest.raises(ValueError, match="sg13_hv_varicap"):
        script.pin_antennas([CASES / "antenna_unknown.spice"])
    empty = tmp_path / "empty.spice"
    empty.write_text("* empty\n")
    with pytest.raises(ValueError, match="no cobalt_trip"):
        script.pin_antennas([empty])
    with pytest.raises(FileNotFoundError):
        script.pin_antennas([tmp_path / "missing.spice"])


def test_abstract_names_every_metal_and_the_pins_areas(drawn):
    text = (drawn.parent / "lef" / "cobalt_trip.lef").read_text()
    obstruction = text[text.index("  OBS"):]
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
        assert f"LAYER {name} ;" in obstruction
    pins = {chunk.split("\n", 1)[0].strip(): chunk for chunk in text.split("  PIN ")[1:]}
    # the V-to-I input gates (16 um2) and the supply detector's 2/2 um gate
    assert "USE ANALOG ;" in pins["VREF"] and "ANTENNAGATEAREA 20.0000 ;" in pins["VREF"]
    assert "ANTENNADIFFAREA" not in pins["VREF"]
    for name in ("TRIM4", "TRIM3", "TRIM2", "TRIM1", "TRIM0"):
        assert "ANTENNAGATEAREA 24.0000 ;" in pins[name] and "ANTENNADIFFAREA 0.6084 ;" in pins[name]
    assert "ANTENNAGATEAREA 2.2000 ;" in pins["TEST"] and "ANTENNADIFFAREA 0.6084 ;" in pins["TEST"]
    assert "ANTENNA" not in pins["OTS"] and "ANTENNA" not in pins["VDD"]


# ---------------------------------------------------------------------------
# No-fill markers
# ---------------------------------------------------------------------------

def placed(metal, name, layer=None, cell=None):
    """A layer's shapes (or a subcell's outlines) of one placed block, in the macro's coordinates."""
    found = db.Region()
    for instance in metal.top.each_inst():
        if instance.cell.name != name:
            continue
        if cell is None:
            shapes = db.Region(instance.cell.begin_shapes_rec(metal.layout.layer(*layer)))
        else:
            shapes = db.Region()
            for inner in instance.cell.each_inst():
                if inner.cell.name == cell:
                    shapes.insert(inner.bbox())
        found += shapes.transformed(instance.cplx_trans)
    return found


@pytest.mark.parametrize("layer", [126, 134])
def test_top_metal_fill_is_kept_off_the_matched_parts(drawn, layer):
    metal = Metal(drawn / "cobalt_trip.gds")
    marker = db.Region(metal.top.begin_shapes_rec(metal.layout.layer(layer, 23))).merged()
    string = placed(metal, "ct_string", (POLYRES, 0))
    r_vi = db.Region([body for body in placed(metal, "ct_vtoi", (POLYRES, 0)).each()
                      if body.bbox().width() == 2000 and body.bbox().height() > 150000])
    sense = placed(metal, "ct_sense", cell="ct_npn13G2")
    for part, least in ((string, 70), (r_vi, 30), (sense, 4)):
        assert part.count() >= least
        assert (part - marker).is_empty()


# ---------------------------------------------------------------------------
# Macro picture
# ---------------------------------------------------------------------------

def two_level(path, pin=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cobalt_trip")
    block = layout.create_cell("ct_block")
    block.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 20, 10))
    block.shapes(layout.layer(8, 25)).insert(db.DText("A", 1, 1))
    block.shapes(layout.layer(63, 0)).insert(db.DText("sub!", 5, 5))
    top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(5, 5)))
    top.shapes(layout.layer(30, 0)).insert(db.DBox(0, 0, 1, 2))
    if pin:
        top.shapes(layout.layer(30, 25)).insert(db.DText("VDD", 0.5, 1))
    layout.write(str(path))


def test_macro_picture_names_its_blocks_and_pins(tmp_path):
    two_level(tmp_path / "macro.gds")
    plot.layout(tmp_path / "macro.gds", tmp_path / "macro.png", "test")
    assert (tmp_path / "macro.png").read_bytes()[:4] == b"\x89PNG"
    source = db.Layout()
    source.read(str(tmp_path / "macro.gds"))
    assert source.top_cell().name == "cobalt_trip"


def test_macro_picture_needs_pin_labels(tmp_path):
    two_level(tmp_path / "bare.gds", pin=False)
    with pytest.raises(ValueError, match="no pin labels"):
        plot.layout(tmp_path / "bare.gds", tmp_path / "bare.png", "test")
