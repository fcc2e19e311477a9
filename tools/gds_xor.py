"""Compares two GDS files flattened, layer by layer and label by label (KLayout's Python module).

Prints each layer's polygon counts and the area of their XOR, and exits with 1 on any difference.
"""
import sys

import klayout.db as db


def flat(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(True)
    return layout, top


def labels(layout, top):
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add((info.layer, info.datatype, shape.text.string, shape.text.x, shape.text.y))
    return found


def region(layout, top, info):
    index = layout.find_layer(info)
    shapes = db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()
    shapes.merge()
    return shapes


def main():
    first, second = (flat(path) for path in sys.argv[1:3])
    differ = first[0].dbu != second[0].dbu
    layers = {(info.layer, info.datatype) for layout, _ in (first, second) for info in layout.layer_infos()}
    for layer, datatype in sorted(layers):
        info = db.LayerInfo(layer, datatype)
        a, b = region(*first, info), region(*second, info)
        xor = a ^ b
        differ |= not xor.is_empty()
        print(f"{layer}/{datatype}: {a.count()} and {b.count()} polygons, XOR {xor.count()} polygons, "
              f"{xor.area() * first[0].dbu ** 2:.6f} um2")

    only_first, only_second = labels(*first) - labels(*second), labels(*second) - labels(*first)
    differ |= bool(only_first or only_second)
    print(f"labels only in the first: {sorted(only_first)}, only in the second: {sorted(only_second)}")
    print("differ" if differ else "same")
    sys.exit(1 if differ else 0)


if __name__ == "__main__":
    main()
