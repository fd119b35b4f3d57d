"""Cards and points built by hand for the device tests"""

import numpy as np

from leantrace.devices import model, sweeps


def known_card():
    base = np.array([bound[0] for bound in model.PARAMETERS.values()])
    return model.Card(base, np.zeros(len(model.SLOPED)), 1.5)


def card_points(card, temp=27.0, width=1.0):
    """Points of a card at the biases of the sweep plan, laid out as sweeps.points lays out a deck."""
    blocks = []
    for position, sweep in enumerate(sweeps.PLAN):
        scale = np.round(np.arange(round(sweeps.SWEEP_TOP / sweep.step) + 1) * sweep.step, 6)
        fixed = np.full_like(scale, sweep.fixed)
        vgs, vds = (scale, fixed) if sweep.swept == "vg" else (fixed, scale)
        keep = vds > 1e-9
        vgs, vds = vgs[keep], vds[keep]
        vsb = np.full_like(vgs, sweep.vsb)
        blocks.append((vgs, vds, vsb, card.current(vgs, vds, vsb, temp), np.full(len(vgs), position)))
    return sweeps.Points(width, *(np.concatenate(column) for column in zip(*blocks)))
