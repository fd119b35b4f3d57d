"""Keeper sizing of Section 3.7.1"""

import os

from leantrace.devices import catalog
from leantrace.domino import design

KEEPER_MAX_UM = 4.0


def test_hvt_widths_hold_every_kit_bin_edge_a_keeper_crosses():
    bins = catalog.kit_bins(os.environ["PDK_ROOT"], "pfet_01v8_hvt")
    edges = {edge for lmin, lmax, wmin, wmax in bins if lmin <= design.LENGTH_UM < lmax
             for edge in (wmin, wmax) if design.KEEPER_MIN_UM <= edge <= KEEPER_MAX_UM}
    widths = set(catalog.lookup("pfet_01v8_hvt").widths)
    print(f"bin edges {sorted(edges)}, widths {sorted(widths)}")
    assert edges == {0.42, 0.55, 1.0, 3.0}
    assert edges | {KEEPER_MAX_UM} <= widths
