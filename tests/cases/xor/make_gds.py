#!/usr/bin/env python3
# ----------------------------------------------------------------------
# make_gds.py -- GDS test layout from a rectangle description
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE tests/cases/xor/make_gds.py CASE.txt OUT.gds
#
# Description format, one statement a line, "#" starts a comment,
# all lengths in um:
#
#   dbu VALUE                   database unit, before any cell (0.001)
#   cell NAME                   following lines draw into NAME
#   inst NAME X Y               place cell NAME at (X, Y) in this cell
#   LAYER DATATYPE X0 Y0 X1 Y1  rectangle, X0 < X1 and Y0 < Y1
#
# Rectangles before any "cell" line go into cell xor_case. A description
# without cells writes a layout without cells. Any line that does not
# parse, or a value off the dbu grid, stops with exit 2 and no file.

import sys

import klayout.db as db

# ----------------------------------------------------------------------
# Defaults
# ----------------------------------------------------------------------
DEFAULT_DBU_UM    = 0.001
DEFAULT_CELL      = "xor_case"
GRID_TOLERANCE    = 1e-6     # fraction of one dbu
GDS_NUMBER_MAX    = 65535


class DescriptionError(Exception):
    """A description line that does not parse."""


# ----------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------
def to_dbu(text, dbu_um, where):
    """Length in um to integer dbu, on grid only."""
    try:
        value_um = float(text)
    except ValueError:
        raise DescriptionError(f"{where}: not a number: {text}") from None
    steps = value_um / dbu_um
    if abs(steps - round(steps)) > GRID_TOLERANCE:
        raise DescriptionError(f"{where}: {text} um off the {dbu_um:g} um"
                               f" grid")
    return int(round(steps))


def to_gds_number(text, where):
    """Layer or datatype number."""
    try:
        number = int(text)
    except ValueError:
        raise DescriptionError(f"{where}: not an integer: {text}") from None
    if not 0 <= number <= GDS_NUMBER_MAX:
        raise DescriptionError(f"{where}: {number} out of range")
    return number


def cell_named(layout, name):
    """Existing cell, or a new one."""
    cell = layout.cell(name)
    if cell is None:
        cell = layout.create_cell(name)
    return cell


def build_layout(description_path):
    """Layout and counts drawn from one description."""
    layout = db.Layout()
    layout.dbu = DEFAULT_DBU_UM
    cell = None
    rectangle_count = 0
    with open(description_path, encoding="utf-8") as description:
        for line_number, raw_line in enumerate(description, start=1):
            where = f"{description_path}:{line_number}"
            fields = raw_line.split("#", 1)[0].split()
            if not fields:
                continue
            keyword = fields[0]

            # Database unit
            if keyword == "dbu":
                if len(fields) != 2:
                    raise DescriptionError(f"{where}: dbu takes one value")
                if layout.cells() or cell is not None:
                    raise DescriptionError(f"{where}: dbu after a cell")
                try:
                    layout.dbu = float(fields[1])
                except ValueError:
                    raise DescriptionError(f"{where}: not a number:"
                                           f" {fields[1]}") from None
                if layout.dbu <= 0:
                    raise DescriptionError(f"{where}: dbu not positive")
                continue

            # Current cell
            if keyword == "cell":
                if len(fields) != 2:
                    raise DescriptionError(f"{where}: cell takes one name")
                cell = cell_named(layout, fields[1])
                continue
            if cell is None:
                cell = layout.create_cell(DEFAULT_CELL)

            # Instance
            if keyword == "inst":
                if len(fields) != 4:
                    raise DescriptionError(f"{where}: inst takes NAME X Y")
                if fields[1] == cell.name:
                    raise DescriptionError(f"{where}: {cell.name} placed in"
                                           f" itself")
                child = cell_named(layout, fields[1])
                x_dbu = to_dbu(fields[2], layout.dbu, where)
                y_dbu = to_dbu(fields[3], layout.dbu, where)
                cell.insert(db.CellInstArray(child.cell_index(),
                                             db.Trans(x_dbu, y_dbu)))
                continue

            # Rectangle
            if len(fields) != 6:
                raise DescriptionError(f"{where}: expected LAYER DATATYPE"
                                       f" X0 Y0 X1 Y1, got: {raw_line.strip()}")
            layer = to_gds_number(fields[0], where)
            datatype = to_gds_number(fields[1], where)
            x0, y0, x1, y1 = (to_dbu(text, layout.dbu, where)
                              for text in fields[2:])
            if x0 >= x1 or y0 >= y1:
                raise DescriptionError(f"{where}: empty rectangle")
            layer_index = layout.layer(layer, datatype)
            cell.shapes(layer_index).insert(db.Box(x0, y0, x1, y1))
            rectangle_count += 1
    return layout, rectangle_count


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def main(argv):
    if len(argv) != 3:
        print("usage: make_gds.py CASE.txt OUT.gds", file=sys.stderr)
        return 2
    description_path, gds_path = argv[1], argv[2]
    try:
        layout, rectangle_count = build_layout(description_path)
    except (OSError, DescriptionError) as error:
        print(f"make_gds: {error}", file=sys.stderr)
        return 2
    layout.write(gds_path)
    print(f"wrote {gds_path}: {layout.cells()} cells,"
          f" {rectangle_count} rectangles, dbu {layout.dbu:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
