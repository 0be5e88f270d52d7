#!/usr/bin/env python3
# ==============================================================================
# npc_check.py         nitride poly cut around the poly contacts of a layout
# ==============================================================================
# The kit's rule licon.15: the nitride poly cut (95/20) encloses every poly
# contact (licon 66/44 over poly 66/20) by at least 0.1 um. The design rule
# checks of signoff/osc_core.toml do not include it, so make test runs this
# check on the drawn core. It counts each contact once, over the whole
# hierarchy of the named cell, and names the first few that fall short.
#
#   npc_check.py LAYOUT.gds CELL
#
# Exit 0 when every contact is enclosed, 1 when any falls short, and 2 when
# the layout can't be read, the cell is missing or it has no poly contact.

import sys

import klayout.db as db

POLY      = (66, 20)
LICON     = (66, 44)
NPC       = (95, 20)
ENCLOSURE = 0.10    # um, the kit's licon.15
SHOWN     = 5


class LayoutError(RuntimeError):
    pass


def short_contacts(path, name):
    """Poly contacts of cell NAME in PATH that the cut encloses by less than
    ENCLOSURE, as a list of boxes in um, and the number of poly contacts."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: can't be read: {error}") from None
    if not layout.has_cell(name):
        raise LayoutError(f"{path}: no cell {name}")
    cell = layout.cell(name)

    def flat(pair):
        return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()

    contacts = flat(POLY) & flat(LICON)
    contacts.merged_semantics = False
    if contacts.is_empty():
        raise LayoutError(f"{path}: cell {name} has no poly contact")
    npc = flat(NPC)
    depth = round(ENCLOSURE / layout.dbu)
    short = contacts.inside_check(npc, depth).polygons(1)
    outside = contacts - npc
    bad = contacts.interacting(short + outside)
    boxes = sorted((box.to_dtype(layout.dbu) for box in (poly.bbox() for poly in bad.each())),
                   key=lambda box: (box.left, box.bottom))
    return boxes, contacts.count()


def main(argv):
    if len(argv) != 3:
        print("usage: npc_check.py LAYOUT.gds CELL", file=sys.stderr)
        return 2
    path, name = argv[1], argv[2]
    try:
        boxes, total = short_contacts(path, name)
    except LayoutError as error:
        print(f"npc_check: {error}", file=sys.stderr)
        return 2
    print(f"npc_check: {name}: {total} poly contacts, {len(boxes)} enclosed by the nitride poly cut "
          f"by less than {ENCLOSURE:.2f} um (licon.15)")
    for box in boxes[:SHOWN]:
        print(f"  contact ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    if len(boxes) > SHOWN:
        print(f"  and {len(boxes) - SHOWN} more")
    return 1 if boxes else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
