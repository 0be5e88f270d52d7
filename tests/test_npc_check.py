# ==============================================================================
# test_npc_check.py    known answers for the nitride poly cut check
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import npc_check  # noqa: E402

SIDE = 0.17


def box(cell, layout, pair, x0, y0, x1, y1):
    cell.shapes(layout.layer(*pair)).insert(db.DBox(x0, y0, x1, y1))


def contact(cell, layout, x, y, margins, on_poly=True):
    """A 0.17 um contact at (x, y) with the cut drawn MARGINS (left, bottom,
    right, top) past it; no cut where MARGINS is None."""
    box(cell, layout, npc_check.LICON, x, y, x + SIDE, y + SIDE)
    if on_poly:
        box(cell, layout, npc_check.POLY, x - 0.05, y - 0.05, x + SIDE + 0.05, y + SIDE + 0.05)
    else:
        box(cell, layout, (65, 20), x - 0.06, y - 0.06, x + SIDE + 0.06, y + SIDE + 0.06)
    if margins is not None:
        left, bottom, right, top = margins
        box(cell, layout, npc_check.NPC, x - left, y - bottom, x + SIDE + right, y + SIDE + top)


def write(tmp_path, contacts, name="top.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for x, y, margins, *rest in contacts:
        contact(top, layout, x, y, margins, *rest)
    path = tmp_path / name
    layout.write(str(path))
    return path


def short(tmp_path, contacts):
    boxes, total = npc_check.short_contacts(write(tmp_path, contacts), "top")
    return [(round(b.left, 3), round(b.bottom, 3)) for b in boxes], total


def test_full_enclosure_passes(tmp_path):
    assert short(tmp_path, [(0, 0, (0.10, 0.10, 0.10, 0.10))]) == ([], 1)


@pytest.mark.parametrize("side", range(4))
def test_each_short_side_is_caught(tmp_path, side):
    margins = [0.10] * 4
    margins[side] = 0.09
    assert short(tmp_path, [(0, 0, tuple(margins))]) == ([(0.0, 0.0)], 1)


def test_half_the_enclosure_is_caught(tmp_path):
    assert short(tmp_path, [(0, 0, (0.05, 0.05, 0.05, 0.05))]) == ([(0.0, 0.0)], 1)


def test_contact_without_cut_is_caught(tmp_path):
    assert short(tmp_path, [(0, 0, None)]) == ([(0.0, 0.0)], 1)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_only_the_short_contact_is_named(tmp_path, order):
    good = (0.0, 0.0, (0.10, 0.10, 0.10, 0.10))
    bad = (2.0, 0.0, (0.10, 0.10, 0.10, 0.08))
    contacts = [(good, bad)[index] for index in order]
    assert short(tmp_path, contacts) == ([(2.0, 0.0)], 2)


def test_cut_in_two_abutting_pieces_encloses(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    contact(top, layout, 0, 0, None)
    box(top, layout, npc_check.NPC, -0.10, -0.10, 0.085, SIDE + 0.10)
    box(top, layout, npc_check.NPC, 0.085, -0.10, SIDE + 0.10, SIDE + 0.10)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert npc_check.short_contacts(path, "top") == ([], 1)


def test_diffusion_contact_is_not_counted(tmp_path):
    assert short(tmp_path, [(0, 0, (0.10,) * 4), (2.0, 0.0, None, False)]) == ([], 1)


def test_contact_in_a_child_cell_is_caught(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("child")
    contact(child, layout, 0, 0, (0.09, 0.10, 0.10, 0.10))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5.0, 1.0))))
    path = tmp_path / "child.gds"
    layout.write(str(path))
    boxes, total = npc_check.short_contacts(path, "top")
    assert total == 1
    assert [(round(b.left, 3), round(b.bottom, 3)) for b in boxes] == [(5.0, 1.0)]


def test_exit_codes(tmp_path, capsys):
    good = write(tmp_path, [(0, 0, (0.10,) * 4)], "good.gds")
    bad = write(tmp_path, [(0, 0, (0.09, 0.10, 0.10, 0.10))], "bad.gds")
    assert npc_check.main(["npc_check.py", str(good), "top"]) == 0
    assert npc_check.main(["npc_check.py", str(bad), "top"]) == 1
    assert "1 enclosed" in capsys.readouterr().out


def test_missing_or_garbled_input_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    empty = write(tmp_path, [], "empty.gds")
    good = write(tmp_path, [(0, 0, (0.10,) * 4)], "good.gds")
    assert npc_check.main(["npc_check.py", str(tmp_path / "missing.gds"), "top"]) == 2
    assert npc_check.main(["npc_check.py", str(garbled), "top"]) == 2
    assert npc_check.main(["npc_check.py", str(empty), "top"]) == 2
    assert npc_check.main(["npc_check.py", str(good), "nocell"]) == 2
    assert npc_check.main(["npc_check.py", str(good)]) == 2
