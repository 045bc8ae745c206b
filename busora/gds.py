import json


class GdsError(Exception):
    pass


def read_object(path, what, error=GdsError):
    """A JSON file that must hold one object."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as problem:
        raise error(f"{path}: cannot read {what} ({problem.strerror})") from None
    except (UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise error(f"{path}: {what} is not valid JSON ({problem})") from None
    if not isinstance(data, dict):
        raise error(f"{path}: {what} is not a JSON object")
    return data


def klayout_db():
    try:
        import klayout.db as db
    except ImportError as error:
        raise GdsError(f"cannot import klayout.db ({error}), install klayout from PyPI into the environment") from None
    return db


def read_cell(db, path, name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsError(f"{path}: cannot read GDS ({error})") from None
    cell = layout.cell(name)
    if cell is None:
        raise GdsError(f"{path}: no cell named {name}")
    return layout, cell


def flat(db, layout, cell, layer):
    """Every shape of one GDS layer and datatype under the cell, flattened and merged."""
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()
