# ============================================================================
# test_layout.py    MULT layout read back from its GDS
# ============================================================================

import json
from pathlib import Path

import klayout.db as db
import pytest

from conftest import SIZING
from daysizer.layout import rules
from daysizer.layout.__main__ import main
from daysizer.layout.mult import NAME_PROPERTY

ROOT = Path(__file__).resolve().parent.parent


def schematic_ports():
    for line in (ROOT / "templates" / "mult.spice.j2").read_text().splitlines():
        if line.lower().startswith(".subckt mult "):
            return line.split()[2:]
    raise AssertionError("no .subckt mult line in the template")


def write_gds(tmp_path, sizing=SIZING):
    out = tmp_path / "mult.gds"
    code = main(["mult", str(sizing), str(out)])
    return code, out


@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    code, out = write_gds(tmp_path_factory.mktemp("gds"))
    assert code == 0
    found = db.Layout()
    found.read(str(out))
    return found


def instances(layout):
    top = layout.cell("mult")
    return {inst.property(NAME_PROPERTY): inst for inst in top.each_inst()}


def flat_region(cell, layer):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


# ----------------------------------------------------------------------------
# Labels
# ----------------------------------------------------------------------------

def test_one_label_per_port_in_top_cell(layout):
    top = layout.cell("mult")
    texts = []
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                info = layout.get_info(index)
                texts.append((shape.text.string, (info.layer, info.datatype), shape.text.trans.disp))
    assert sorted(text for text, _, _ in texts) == sorted(schematic_ports())

    metal_of_label = {label: drawing for drawing, label in rules.LABEL.items()}
    for text, layer, point in texts:
        assert layer in metal_of_label, f"{text} is not on a label layer"
        metal = flat_region(top, metal_of_label[layer])
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count(), f"{text} is off its metal"


def test_no_label_below_top_cell(layout):
    for cell in layout.each_cell():
        if cell.name == "mult":
            continue
        for index in layout.layer_indexes():
            assert not any(shape.is_text() for shape in cell.shapes(index).each()), cell.name


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

def gate_count(cell):
    gates = flat_region(cell, rules.POLY) & flat_region(cell, rules.DIFF)
    return gates.merged().count()


def test_devices_have_their_fingers(layout):
    size = json.loads(SIZING.read_text())["devices"]
    placed = instances(layout)
    assert gate_count(placed["MP1"].cell) == size["mirror"]["nf"]
    assert gate_count(placed["MC2"].cell) == size["cascode"]["nf"]
    assert gate_count(placed["ML1.a"].cell) == size["ml"]["nf"] // 2
    assert gate_count(placed["MS4.b"].cell) == size["ms"]["nf"] // 2


def rows_of(layout, prefix):
    placed = instances(layout)
    rows = {}
    for name, inst in placed.items():
        if name.startswith(prefix) or name.startswith(f"dummy_{prefix.lower()}_"):
            rows.setdefault(inst.trans.disp.y, []).append((inst.trans.disp.x, name))
    return [[name for _, name in sorted(row)] for _, row in sorted(rows.items())]


@pytest.mark.parametrize("prefix", ["ML", "MS"])
def test_quads_in_common_centroid(layout, prefix):
    first, second = rows_of(layout, prefix)
    assert [name for name in first if not name.startswith("dummy")] == [f"{prefix}{n}.a" for n in "1234"]
    assert [name for name in second if not name.startswith("dummy")] == [f"{prefix}{n}.b" for n in "4321"]
    for row in (first, second):
        assert row[0].startswith("dummy") and row[-1].startswith("dummy")
        assert sum(name.startswith("dummy") for name in row) == 2


def test_guard_ring_encloses_every_nmos(layout):
    top = layout.cell("mult")
    ptap = flat_region(top, rules.TAP) & flat_region(top, rules.PSDM)
    rings = [polygon for polygon in ptap.merged().each() if polygon.holes()]
    assert len(rings) == 1
    inside = db.Region(db.Polygon(list(rings[0].each_point_hull())))
    ndiff = flat_region(top, rules.DIFF) & flat_region(top, rules.NSDM)
    assert ndiff.count() and (ndiff - inside).is_empty()


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------

def test_odd_ml_fingers_fail(tmp_path, capsys):
    size = json.loads(SIZING.read_text())
    size["devices"]["ml"].update(w=1.5, nf=3)
    sizing = tmp_path / "odd.json"
    sizing.write_text(json.dumps(size))
    code, out = write_gds(tmp_path, sizing)
    assert code != 0 and not out.exists()
    assert "odd" in capsys.readouterr().err


def test_garbled_sizing_fails(tmp_path, capsys):
    sizing = tmp_path / "garbled.json"
    sizing.write_text('{"devices": {"ml": ')
    code, out = write_gds(tmp_path, sizing)
    assert code != 0 and not out.exists()
    assert "not a readable JSON sizing file" in capsys.readouterr().err


def test_missing_sizing_fails(tmp_path, capsys):
    code, out = write_gds(tmp_path, tmp_path / "absent.json")
    assert code != 0 and not out.exists()
    assert "not found" in capsys.readouterr().err
