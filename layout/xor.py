"""KLayout XOR of every layer of two GDS files' top cells, flattened: xor.py A.gds B.gds.

Prints each layer's count of differing polygons and labels and exits 1 if any layer differs or a layer
is in one file only. Used to show that a change to the drawing scripts leaves a cell as it was.
"""
import sys

import klayout.db as db


def top_region(layout, layer_index):
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layer_index)).merged()


def top_texts(layout, layer_index):
    """The labels on a layer, flattened, as (text, x, y) in database units."""
    found = set()
    shapes = layout.top_cell().begin_shapes_rec(layer_index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.add((text.string, text.x, text.y))
        shapes.next()
    return found


def layers(layout):
    return {(info.layer, info.datatype): index
            for index, info in ((index, layout.get_info(index)) for index in layout.layer_indexes())}


def main(first, second):
    a, b = db.Layout(), db.Layout()
    a.read(first)
    b.read(second)
    if a.top_cell().name != b.top_cell().name:
        print(f"top cells differ: {a.top_cell().name} and {b.top_cell().name}")
        return 1
    if abs(a.dbu - b.dbu) > 1e-12:
        print(f"database units differ: {a.dbu} and {b.dbu}")
        return 1
    la, lb = layers(a), layers(b)
    differing = 0
    for key in sorted(set(la) | set(lb)):
        ra = top_region(a, la[key]) if key in la else db.Region()
        rb = top_region(b, lb[key]) if key in lb else db.Region()
        count = (ra ^ rb).count()
        ta = top_texts(a, la[key]) if key in la else set()
        tb = top_texts(b, lb[key]) if key in lb else set()
        labels = len(ta ^ tb)
        print(f"layer {key[0]}/{key[1]}: {ra.count()} and {rb.count()} polygons, xor {count}; "
              f"{len(ta)} and {len(tb)} labels, {labels} differ")
        differing += count > 0 or labels > 0
    print(f"{len(set(la) | set(lb))} layers, {differing} differ")
    return 1 if differing else 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: xor.py A.gds B.gds")
    sys.exit(main(*sys.argv[1:]))
