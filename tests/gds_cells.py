import klayout.db as db


# one cell of (layer, shape) pairs, in nm unless dbu says otherwise
def write_cell(path, shapes, name="made", dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(name)
    for layer, shape in shapes:
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path
