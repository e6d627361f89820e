# ----------------------------------------------------------------------------
# tie_reach.py
# Reach of the substrate ties over the N+ active of a drawn block
# ----------------------------------------------------------------------------
#
# The kit's latch-up rule LU.b (SG13G2 layout rules, section 7.2) allows at
# most 20 um from any portion of N+ active in the p-well to a p+ substrate
# tie. This check measures every part of that active, not each shape as a
# whole: a long diffusion with one end beside a tie still fails where its
# other end lies too far away.
#
#   nact  = Activ - pSD - nSD block, outside NWell and PWell block
#   ties  = Activ and pSD outside NWell and PWell block, holding a contact
#   reach = least r for which ties grown by r cover all of nact
#
# Growing is by octagons, as the kit's rule deck grows its ties for LU.b.
# The reach is found by bisection to RESOLUTION.

import argparse
import sys

import klayout.db as kdb

LIMIT_UM      = 20.0     # LU.b
RESOLUTION_UM = 0.01

# GDS layer and datatype of the kit's layers
ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
PSD         = (14, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

OCTAGON = 1              # Region.sized mode: corners cut, octagon around a point


class TieReachError(Exception):
    """Layout that cannot be read or measured."""


def load(path, cell_name):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise TieReachError(f"{path}: cannot read ({exc})") from None
    if not layout.has_cell(cell_name):
        raise TieReachError(f"{path}: no cell {cell_name}")
    return layout, layout.cell(cell_name)


def regions(layout, cell):
    """N+ active in the p-well and the contacted p+ ties, both merged."""
    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(index)).merged()

    activ = shapes(ACTIV)
    psd = shapes(PSD)
    pwell = kdb.Region(cell.bbox()) - shapes(PWELL_BLOCK) - shapes(NWELL)
    nact = (activ - psd - shapes(NSD_BLOCK)) & pwell
    ties = ((activ & psd) & pwell).merged().interacting(shapes(CONT))
    return nact, ties


def beyond(nact, ties, reach_dbu):
    """Parts of nact farther than reach_dbu from every tie."""
    return nact - ties.sized(reach_dbu, reach_dbu, OCTAGON)


def measure(path, cell_name, limit_um=LIMIT_UM):
    layout, cell = load(path, cell_name)
    dbu = layout.dbu
    nact, ties = regions(layout, cell)
    figures = {"n_active_shapes": nact.count(), "ties": ties.count()}
    if nact.is_empty():
        figures.update(reach_um=0.0, beyond_parts=0, beyond_um2=0.0)
        return figures, []
    if ties.is_empty():
        raise TieReachError(f"{path}: {cell_name} has N+ active in the p-well and no substrate tie")

    far = beyond(nact, ties, int(round(limit_um / dbu)))
    figures["beyond_parts"] = far.count()
    figures["beyond_um2"] = far.area() * dbu * dbu

    # least reach that covers all of nact
    box = nact.bbox() + ties.bbox()
    low, high = 0, int(box.width() + box.height())
    step = max(1, int(round(RESOLUTION_UM / dbu)))
    while high - low > step:
        middle = (low + high) // 2
        if beyond(nact, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["reach_um"] = high * dbu
    parts = [p.bbox().to_dtype(dbu) for p in far.each()]
    return figures, parts


def main(argv=None):
    """Print the figures of one cell. --max sets the limit, and a reach over it exits 1."""
    parser = argparse.ArgumentParser(prog="modquad.tie_reach")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--max", type=float, help="largest reach in um that passes")
    arguments = parser.parse_args(argv)
    limit_um = LIMIT_UM if arguments.max is None else arguments.max
    try:
        figures, parts = measure(arguments.gds, arguments.cell, limit_um)
    except TieReachError as error:
        print(f"modquad.tie_reach: {error}", file=sys.stderr)
        return 1
    for box in parts:
        print(f"beyond {limit_um:g} um: ({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})")
    print(f"n_active_shapes = {figures['n_active_shapes']}")
    print(f"ties = {figures['ties']}")
    print(f"beyond_parts = {figures['beyond_parts']}")
    print(f"beyond_um2 = {figures['beyond_um2']:.4f}")
    print(f"reach_um = {figures['reach_um']:.2f}")
    if arguments.max is not None:
        verdict = "met" if figures["reach_um"] <= limit_um else "FAILED"
        print(f"{arguments.cell}: N+ active {figures['reach_um']:.2f} um from a substrate tie, "
              f"limit {limit_um:g} um: {verdict}")
        if verdict != "met":
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
