#!/usr/bin/env python3
# ----------------------------------------------------------------------
# gds_xor.py -- layer-by-layer XOR of two GDS files
# ----------------------------------------------------------------------
# Usage: $PYTHON_EXE bin/gds_xor.py A.gds B.gds [TOPCELL]
#
# Reads both files with klayout.db and takes TOPCELL from each, or the
# single top cell of each file when no cell is named. For every
# layer/datatype that either file draws under that cell, the flattened
# and merged polygons of A are XORed with those of B. A layer drawn in
# only one file is a difference. The database units must match.
#
# Labels and texts are not compared: a layer that holds only texts under
# the cell is listed as "ignored" and does not count as compared.
#
# Output: one "differs" line per difference, "ignored" lines for layers
# without polygons, and exactly one last line, "XOR PASS ..." or
# "XOR FAIL ...". Tracebacks go to stderr.
#
# Exit status:
#   0   PASS, every compared layer equal
#   1   FAIL, a layer, the dbu or the top cell name differs
#   2   FAIL, an input can't be read or compared (missing or garbled
#       file, no top cell, several top cells, no such cell, no layers)
#   3   FAIL, the check itself can't run (usage, no klayout.db, crash)

import math
import os
import sys
import traceback

# ----------------------------------------------------------------------
# Exit status
# ----------------------------------------------------------------------
EXIT_PASS        = 0
EXIT_DIFFERS     = 1
EXIT_UNREADABLE  = 2
EXIT_CANT_RUN    = 3

DBU_TOLERANCE    = 1e-9    # relative dbu mismatch

try:
    import klayout.db as db
except ImportError as error:
    db = None
    KLAYOUT_IMPORT_ERROR = str(error)
else:
    KLAYOUT_IMPORT_ERROR = ""


class CompareError(Exception):
    """An input that can't be compared: message and exit status."""

    def __init__(self, reason, status):
        super().__init__(reason)
        self.reason = reason
        self.status = status


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------
def one_line(text):
    """KLayout messages joined to one line."""
    return " ".join(str(text).split())


def read_layout(path):
    """Layout read from path, or CompareError."""
    if not os.path.exists(path):
        raise CompareError(f"{path}: no such file", EXIT_UNREADABLE)
    if not os.path.isfile(path):
        raise CompareError(f"{path}: not a file", EXIT_UNREADABLE)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CompareError(f"{path}: unreadable: {one_line(error)}",
                           EXIT_UNREADABLE) from error
    return layout


def pick_cell(layout, path, cell_name):
    """Named cell, or the single top cell."""
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CompareError(f"{path}: no cell {cell_name}",
                               EXIT_UNREADABLE)
        return cell
    top_cells = layout.top_cells()
    if not top_cells:
        raise CompareError(f"{path}: no top cell", EXIT_UNREADABLE)
    if len(top_cells) > 1:
        names = " ".join(sorted(cell.name for cell in top_cells))
        raise CompareError(f"{path}: {len(top_cells)} top cells ({names}),"
                           f" name one", EXIT_UNREADABLE)
    return top_cells[0]


def layer_regions(layout, cell, path):
    """Flat polygons under cell, keyed by (layer, datatype)."""
    regions = {}
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        # Layers without a GDS number (named only) can't be paired.
        if info.layer < 0 or info.datatype < 0:
            raise CompareError(f"{path}: layer {info} has no GDS number",
                               EXIT_UNREADABLE)
        key = (info.layer, info.datatype)
        # Recursive iterator flattens; texts are dropped.
        region = db.Region(cell.begin_shapes_rec(layer_index))
        if key in regions:
            region = regions[key] + region
        regions[key] = region
    return regions


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------
def layer_name(key):
    return f"{key[0]}/{key[1]}"


def um_text(value_dbu, dbu_um):
    """Coordinate in um, digits to the dbu."""
    digits = max(0, -math.floor(math.log10(dbu_um) + 1e-9))
    return f"{value_dbu * dbu_um:.{digits}f}"


def first_corner(region):
    """Lower-left bbox corner of the leftmost, lowest polygon."""
    corners = [(polygon.bbox().left, polygon.bbox().bottom)
               for polygon in region.each()]
    return min(corners)


def compare(path_a, path_b, cell_name):
    """Printed lines, status and summary for one file pair."""
    lines = []
    layout_a = read_layout(path_a)
    layout_b = read_layout(path_b)
    cell_a = pick_cell(layout_a, path_a, cell_name)
    cell_b = pick_cell(layout_b, path_b, cell_name)

    # Cell label
    name_differs = cell_a.name != cell_b.name
    if name_differs:
        lines.append(f"differs cell name: {cell_a.name} in {path_a},"
                     f" {cell_b.name} in {path_b}")
        cell_label = f"{cell_a.name}/{cell_b.name}"
    else:
        cell_label = cell_a.name

    # Database unit
    dbu_a_um = layout_a.dbu
    dbu_b_um = layout_b.dbu
    if abs(dbu_a_um - dbu_b_um) > DBU_TOLERANCE * max(dbu_a_um, dbu_b_um):
        lines.append(f"differs dbu: {dbu_a_um:g} um in {path_a},"
                     f" {dbu_b_um:g} um in {path_b}")
        return (lines, EXIT_DIFFERS, cell_label,
                "database units differ, layers not compared")

    # Layers
    regions_a = layer_regions(layout_a, cell_a, path_a)
    regions_b = layer_regions(layout_b, cell_b, path_b)
    layer_count = 0
    differ_count = 0
    for key in sorted(set(regions_a) | set(regions_b)):
        region_a = regions_a.get(key, db.Region())
        region_b = regions_b.get(key, db.Region())
        if region_a.is_empty() and region_b.is_empty():
            lines.append(f"ignored {layer_name(key)}: no polygons under"
                         f" {cell_label} in either file")
            continue
        layer_count += 1
        xor_region = (region_a ^ region_b).merged()
        only_in = ""
        if region_b.is_empty():
            only_in = f"; only in {path_a}"
        elif region_a.is_empty():
            only_in = f"; only in {path_b}"
        if xor_region.is_empty() and not only_in:
            continue
        differ_count += 1
        polygon_count = xor_region.count()
        if polygon_count:
            x_dbu, y_dbu = first_corner(xor_region)
            where = (f", first at ({um_text(x_dbu, dbu_a_um)},"
                     f" {um_text(y_dbu, dbu_a_um)}) um")
        else:
            where = ""
        lines.append(f"differs {layer_name(key)}: {polygon_count} polygons"
                     f"{where}{only_in}")

    # Verdict
    if layer_count == 0:
        return lines, EXIT_UNREADABLE, cell_label, "no layers to compare"
    if differ_count or name_differs:
        reason = f"{differ_count} of {layer_count} layers differ"
        if name_differs:
            reason += "; top cell names differ"
        return lines, EXIT_DIFFERS, cell_label, reason
    return lines, EXIT_PASS, cell_label, f"{layer_count} layers equal"


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------
def finish(status, cell_label, path_a, path_b, reason):
    """Print the last line and return the exit status."""
    verdict = "PASS" if status == EXIT_PASS else "FAIL"
    print(f"XOR {verdict} {cell_label} {path_a} {path_b}: {reason}",
          flush=True)
    return status


def main(argv):
    if len(argv) not in (3, 4):
        return finish(EXIT_CANT_RUN, "-", "-", "-",
                      "usage: gds_xor.py A.gds B.gds [TOPCELL]")
    path_a = argv[1]
    path_b = argv[2]
    cell_name = argv[3] if len(argv) == 4 else None
    cell_label = cell_name if cell_name is not None else "-"
    if db is None:
        return finish(EXIT_CANT_RUN, cell_label, path_a, path_b,
                      f"klayout.db not importable by {sys.executable}:"
                      f" {KLAYOUT_IMPORT_ERROR}")
    try:
        lines, status, cell_label, reason = compare(path_a, path_b,
                                                    cell_name)
    except CompareError as error:
        return finish(error.status, cell_label, path_a, path_b,
                      error.reason)
    except Exception as error:
        traceback.print_exc(file=sys.stderr)
        return finish(EXIT_CANT_RUN, cell_label, path_a, path_b,
                      f"internal error: {type(error).__name__}:"
                      f" {one_line(error)}")
    for line in lines:
        print(line)
    return finish(status, cell_label, path_a, path_b, reason)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
