"""Prints every shape and label of a GDS file, flattened, as KLayout reads it."""

import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
top = layout.cell(sys.argv[2])
for index in layout.layer_indexes():
    info = layout.get_info(index)
    shapes = top.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        trans = shapes.trans()
        if shape.is_text():
            text = shape.text.transformed(trans)
            print(f"label {info.layer} {info.datatype} {text.string} {text.x} {text.y}")
        else:
            box = shape.polygon.transformed(trans).bbox()
            print(f"box {info.layer} {info.datatype} {box.left} {box.bottom} {box.right} {box.top}")
        shapes.next()
