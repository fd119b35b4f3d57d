"""Compiled node equations of the driver model

The integrator calls the node equations of drive._integrate a few hundred times for each edge
and load, so they are compiled here with numba. Each function takes the same floating-point
operations in the same order as the Python it replaced (the device-table read, the model's node
currents, NodeCaps.matrix_values and input_values, and the elimination of drive._solve), and
numba compiles without fast-math, so the waveforms agree to the last bit. tests/test_kernel.py
holds each function against that Python form, which it keeps as its reference.

A table cell whose bicubic polynomial has not been formed yet is not formed here: the call
stops, names the cell in `need`, and drive.Compiled.call forms it with DeviceTable._cell, the
numpy code that formed it before, and calls again."""

from __future__ import annotations

import numpy as np
from numba import njit

# status of a call
DONE = 0
NEEDS_CELL = 1
SINGULAR = 2


@njit(cache=True)
def _knot_cell(knots, value):
    """Index of the knot interval that holds value, kept 3 knots from either end (bisect_right - 1)."""
    low, high = 0, knots.size
    while low < high:
        middle = (low + high) // 2
        if value < knots[middle]:
            high = middle
        else:
            low = middle + 1
    return min(max(low - 1, 3), knots.size - 5)


@njit(cache=True)
def _read(cells, formed, gate_knots, drain_knots, table, k, vgs, vds, need):
    i = _knot_cell(gate_knots, vgs)
    j = _knot_cell(drain_knots, vds)
    if not formed[table, k, i, j]:
        need[0], need[1], need[2], need[3] = table, k, i, j
        return 0.0
    cell = cells[table, k, i, j]
    u = vgs - gate_knots[i]
    w = vds - drain_knots[j]
    # Python's left-to-right sums of _read: each power of u gains its cubic in w without the
    # cubic's constant, then the constant
    found = ((cell[0, 0] * w + cell[0, 1]) * w + cell[0, 2]) * w + cell[0, 3]
    for power in range(1, 4):
        found = found * u + ((cell[power, 0] * w + cell[power, 1]) * w + cell[power, 2]) * w + cell[power, 3]
    return found


@njit(cache=True)
def table_current(cells, formed, gate_knots, drain_knots, limits, body_step, table, vgs, vds, vsb, need):
    """DeviceTable.__call__: clamp to the table, read the two body biases around vsb, and go
    straight between them."""
    low_gate, high_gate, high_drain, high_body = limits[0], limits[1], limits[2], limits[3]
    vgs = min(max(vgs, low_gate), high_gate)
    vds = min(max(vds, 0.0), high_drain)
    place = min(max(vsb, 0.0), high_body) / body_step
    k = int(place)
    share = place - k
    low = _read(cells, formed, gate_knots, drain_knots, table, k, vgs, vds, need)
    if need[0] >= 0 or share == 0.0:
        return low
    high = _read(cells, formed, gate_knots, drain_knots, table, k + 1, vgs, vds, need)
    return low + share * (high - low)


@njit(cache=True)
def node_currents(volts, groups, fingers, cells, formed, gate_knots, drain_knots, limits, body_step,
                  size, need):
    """DriverModel.node_currents. volts holds the states, the input and the fixed nodes; groups
    holds a row a device group: gate, first end, second end, body, 1 for an nfet, table."""
    into = np.zeros(volts.size)
    for g in range(groups.shape[0]):
        a, b = groups[g, 1], groups[g, 2]
        if volts[a] >= volts[b]:
            high, low = a, b
        else:
            high, low = b, a
        if groups[g, 4] == 1:
            vgs = volts[groups[g, 0]] - volts[low]
            vsb = volts[low] - volts[groups[g, 3]]
        else:
            vgs = volts[high] - volts[groups[g, 0]]
            vsb = volts[groups[g, 3]] - volts[high]
        read = table_current(cells, formed, gate_knots, drain_knots, limits, body_step, groups[g, 5],
                             vgs, volts[high] - volts[low], vsb, need)
        if need[0] >= 0:
            return into[:size]
        current = fingers[g] * read
        into[high] -= current
        into[low] += current
    return into[:size]


@njit(cache=True)
def _place(volts, bins, vdd):
    place = min(max(volts * bins / vdd - 0.5, 0.0), bins - 1 - 1e-12)
    index = int(place)
    return index, place - index


@njit(cache=True)
def _solve(rows, size):
    """drive._solve on the augmented matrix rows (size by size + 1), in place. Returns the
    solution and whether the matrix was singular."""
    found = np.zeros(size)
    if size == 1:
        if rows[0, 0] == 0.0:
            return found, True
        found[0] = rows[0, 1] / rows[0, 0]
        return found, False
    for column in range(size):
        pivot = column
        for k in range(column + 1, size):
            if abs(rows[k, column]) > abs(rows[pivot, column]):
                pivot = k
        if rows[pivot, column] == 0.0:
            return found, True
        if pivot != column:
            for j in range(size + 1):
                swap = rows[column, j]
                rows[column, j] = rows[pivot, j]
                rows[pivot, j] = swap
        for k in range(column + 1, size):
            factor = rows[k, column] / rows[column, column]
            if factor != 0.0:
                for j in range(column, size + 1):
                    rows[k, j] -= factor * rows[column, j]
    for k in range(size - 1, -1, -1):
        total = 0.0
        for j in range(k + 1, size):
            total += rows[k, j] * found[j]
        found[k] = (rows[k, size] - total) / rows[k, k]
    return found, False


@njit(cache=True)
def solve(matrix, right):
    """drive._solve: Gaussian elimination with partial pivoting."""
    size = right.size
    rows = np.empty((size, size + 1))
    rows[:, :size] = matrix
    rows[:, size] = right
    return _solve(rows, size)


@njit(cache=True)
def rates(t, y, fixed, groups, fingers, cells, formed, gate_knots, drain_knots, limits, body_step,
          charge, input_charge, bins, charge_vdd, vdd, full, rising, slope, output, extra, resistance, far,
          need):
    """The right-hand side of drive._integrate: node voltage rates, and the far node's where
    resistance is above 0. Returns the rates and a status."""
    size = charge.shape[0]
    if full > 0:
        share = min(max(t / full, 0.0), 1.0)
    else:
        share = 1.0
    gate = vdd * share if rising else vdd * (1 - share)

    volts = np.empty(size + 1 + fixed.size)
    volts[:size] = y[:size]
    volts[size] = gate
    volts[size + 1:] = fixed
    currents = node_currents(volts, groups, fingers, cells, formed, gate_knots, drain_knots, limits, body_step,
                             size, need)
    rates_out = np.zeros(y.size)
    if need[0] >= 0:
        return rates_out, NEEDS_CELL

    # charge the input ramp couples into each node
    if 0 <= t < full:
        index, part = _place(gate, bins, charge_vdd)
        for k in range(size):
            per_volt = input_charge[k, index] * (1 - part) + input_charge[k, index + 1] * part
            currents[k] -= per_volt * slope

    # dQ/dV of the nodes at their voltages, column j read at node j's voltage
    rows = np.empty((size, size + 1))
    for column in range(size):
        index, part = _place(y[column], bins, charge_vdd)
        for row in range(size):
            rows[row, column] = charge[row, column, index] * (1 - part) + charge[row, column, index + 1] * part
    for k in range(size):
        rows[k, k] += extra[k]

    if resistance > 0.0:
        flow = (y[output] - y[size]) / resistance
        currents[output] -= flow
        rows[:, size] = currents
        found, singular = _solve(rows, size)
        rates_out[:size] = found
        rates_out[size] = flow / far
    else:
        rows[:, size] = currents
        found, singular = _solve(rows, size)
        rates_out[:size] = found
    if singular:
        return rates_out, SINGULAR
    return rates_out, DONE
