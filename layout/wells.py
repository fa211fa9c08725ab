# VDDH island spacing

import klayout.db as db

from . import layers


class WellError(Exception):
    pass


def cell_islands(layout, cell, below):
    """NWell islands of a cell: its NWell polygons that end below the given height."""
    index = layout.find_layer(*layers.NWELL)
    if index is None:
        raise WellError(f"{cell.name} has no NWell")
    wells = db.Region(cell.begin_shapes_rec(index)).merged()
    return db.Region([polygon for polygon in wells.each() if polygon.bbox().top < below])


def placed_islands(layout, top, cell_name, below):
    """Islands of every placed copy of a cell under the top cell, in the top cell's frame."""
    cell = layout.cell(cell_name)
    if cell is None:
        raise WellError(f"the layout holds no {cell_name}")
    islands = cell_islands(layout, cell, below)
    if islands.is_empty():
        raise WellError(f"{cell_name} has no NWell island below {below}")

    # Collect every placed copy
    found = db.Region()
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        if iterator.inst_cell().cell_index() == cell.cell_index():
            found += islands.transformed(iterator.trans() * iterator.inst_trans())
        iterator.next()
    return found.merged()


def island_spacing(layout, top, islands, spacing):
    """Edge pairs closer than spacing between a VDDH island and any other NWell.

    The kit's main DRC deck joins every well through transistor diffusion and its maximal deck
    has no NW.b1, so neither sees a VDDH island against a VDD well; this measures it directly."""
    index = layout.find_layer(*layers.NWELL)
    if index is None:
        raise WellError("the layout has no NWell layer")
    wells = db.Region(top.begin_shapes_rec(index)).merged()

    # Refuse wells joined to islands
    others = wells.not_interacting(islands)
    joined = wells.interacting(islands) - islands
    if not joined.is_empty():
        raise WellError(f"NWell joins a VDDH island at {joined.bbox()}")

    # Measure the island spacing
    return islands.separation_check(others, spacing, False, db.Metrics.Euclidian)
