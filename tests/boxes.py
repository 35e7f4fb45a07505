import klayout.db as db


def write_gds(path, shapes, layers, top="TOP"):
    """Write boxes given as (layer, x1, y1, x2, y2) in um, in the order given."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*layers[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path
