"""Compiled node equations against their Python form, to the last bit"""

from bisect import bisect_right

import numpy as np
import pytest

from leantrace.drivers import drive, kernel, network
from leantrace.drivers.drivers import Driver
from leantrace.drivers.nodecaps import BINS, NodeCaps

VDD = 1.8


class Surface:
    """A card whose current is a smooth surface with unequal corners in every axis, scaled by
    device and width so that every table of a cell differs."""

    def __init__(self, scale=1.0):
        self.scale = scale

    def current(self, vgs, vds, vsb, temp):
        return self.scale * (1e-4 * (1.3 + np.sin(1.7 * vgs + 0.4)) * (0.8 + np.tanh(2.1 * vds))
                             * np.exp(-0.35 * vsb) + 1e-6 * vgs * vds)


class Cards:
    """Surface cards for every device and width a cell asks for."""

    def lookup(self, device, process, temp, width):
        return Surface(width * (1.7 if device.startswith("p") else 1.0))


def python_table_read(table, vgs, vds, vsb):
    """The Python read of a DeviceTable that kernel.table_current replaced."""
    gate_knots, drain_knots = table._gate_knots, table._drain_knots

    def read(k, vgs, vds):
        i = min(max(bisect_right(gate_knots, vgs) - 1, 3), len(gate_knots) - 5)
        j = min(max(bisect_right(drain_knots, vds) - 1, 3), len(drain_knots) - 5)
        first, second, third, fourth = table._cell(k, i, j)
        u = vgs - gate_knots[i]
        w = vds - drain_knots[j]
        return (((((first[0] * w + first[1]) * w + first[2]) * w + first[3]) * u
                 + ((second[0] * w + second[1]) * w + second[2]) * w + second[3]) * u
                + ((third[0] * w + third[1]) * w + third[2]) * w + third[3]) * u \
            + ((fourth[0] * w + fourth[1]) * w + fourth[2]) * w + fourth[3]

    low_gate, high_gate, high_drain, high_body = table._limits
    vgs = min(max(vgs, low_gate), high_gate)
    vds = min(max(vds, 0.0), high_drain)
    place = min(max(vsb, 0.0), high_body) / drive.BODY_STEP
    k = int(place)
    share = place - k
    low = read(k, vgs, vds)
    if share == 0.0:
        return low
    return low + share * (read(k + 1, vgs, vds) - low)


def python_node_currents(model, states, vin):
    """The Python node currents that kernel.node_currents replaced."""
    volts = list(states) + [vin] + list(model._fixed_volts)
    into = [0.0] * len(volts)
    for item in model.groups:
        a, b = item.ends
        high, low = (a, b) if volts[a] >= volts[b] else (b, a)
        if item.group.polarity == "n":
            vgs = volts[item.gate] - volts[low]
            vsb = volts[low] - volts[item.body]
        else:
            vgs = volts[high] - volts[item.gate]
            vsb = volts[item.body] - volts[high]
        current = item.group.fingers * python_table_read(item.table, vgs, volts[high] - volts[low], vsb)
        into[high] -= current
        into[low] += current
    return into[:len(states)]


def python_solve(matrix, right):
    """The Python elimination that kernel.solve replaced."""
    size = len(right)
    if size == 1:
        return [right[0] / matrix[0][0]]
    rows = [row + [value] for row, value in zip(matrix, right)]
    for column in range(size):
        pivot = column
        for k in range(column + 1, size):
            if abs(rows[k][column]) > abs(rows[pivot][column]):
                pivot = k
        rows[column], rows[pivot] = rows[pivot], rows[column]
        lead = rows[column]
        for k in range(column + 1, size):
            factor = rows[k][column] / lead[column]
            if factor:
                row = rows[k]
                for j in range(column, size + 1):
                    row[j] -= factor * lead[j]
    found = [0.0] * size
    for k in range(size - 1, -1, -1):
        row = rows[k]
        total = row[size] - sum(row[j] * found[j] for j in range(k + 1, size))
        found[k] = total / row[k]
    return found


def python_rates(model, caps, t, y, full, rising, load):
    """The Python right-hand side that kernel.rates replaced."""
    size = len(model.nodes)
    output = model.nodes.index(model.net.output)
    has_far = load.resistance > 0 and load.far > 0
    extra = {model.net.output: load.near if has_far else load.total}
    slope = (VDD if rising else -VDD) / full
    share = min(max(t / full, 0.0), 1.0)
    gate = VDD * share if rising else VDD * (1 - share)
    values = list(y)
    nodes = values[:size]
    currents = python_node_currents(model, nodes, gate)
    if 0 <= t < full:
        for k, per_volt in enumerate(caps.input_values(gate)):
            currents[k] -= per_volt * slope
    matrix = caps.matrix_values(nodes, extra)
    if has_far:
        flow = (values[output] - values[size]) / load.resistance
        currents[output] -= flow
        return python_solve(matrix, currents) + [flow / load.far]
    return python_solve(matrix, currents)


def mux2_model():
    """mux2_1, the cell with the most nodes and device groups, on Surface cards and charge
    tables whose parts all differ."""
    driver = Driver("sky130_fd_sc_hd__mux2_1", "A0", "X", (("S", 0), ("A1", 0)), inverting=False)
    net = network.build(driver)
    size = len(net.states)
    rng = np.random.default_rng(7)
    caps = {}
    for rising in (True, False):
        own = rng.uniform(1e-15, 4e-15, (size, BINS))
        cross = rng.uniform(-0.5e-15, 0.5e-15, (size, size, BINS))
        from_input = rng.uniform(-0.3e-15, 0.3e-15, (size, BINS))
        caps[rising] = NodeCaps(net.states, VDD, own, cross, from_input)
    return drive.build(driver, Cards(), caps, "tt", 27.0, VDD)


@pytest.fixture(scope="module")
def model():
    return mux2_model()


def test_table_reads_equal_the_python_table(model):
    compiled = model.compiled
    table = model.groups[0].table
    index = next(k for k, known in enumerate(compiled.sources) if known is table)
    assert len(compiled.sources) > 1 and index >= 0
    gates, drains, bodies = table.gates, table.drains, table.bodies
    # off the grid in both axes, in the last knot cells, between body biases, and beyond the table
    points = [(0.733, 1.217, 0.37), (gates[-2] + 0.011, drains[-2] + 0.013, bodies[-1] - 0.03),
              (gates[0] + 0.007, drains[0] + 0.003, 0.0), (1.405, 0.061, 1.05), (5.0, 5.0, 5.0), (-5.0, -1.0, -1.0)]
    for vgs, vds, vsb in points:
        found = compiled.call(kernel.table_current, *compiled.tables, index, vgs, vds, vsb, compiled.need)
        expected = python_table_read(table, vgs, vds, vsb)
        print(f"VGS {vgs:.3f} VDS {vds:.3f} VSB {vsb:.3f}: kernel {found!r}, Python {expected!r}")
        assert found == expected
        # the table read alone gives the same number
        assert table(vgs, vds, vsb) == expected


def test_node_currents_equal_the_python_form(model):
    rng = np.random.default_rng(11)
    for _ in range(40):
        states = rng.uniform(-0.1, VDD + 0.1, len(model.nodes))
        vin = float(rng.uniform(0.0, VDD))
        found = model.currents(states, vin).tolist()
        expected = python_node_currents(model, states.tolist(), vin)
        assert found == expected


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("load", [drive.Load.lumped(40e-15, "40 fF"), drive.Load(12e-15, 800.0, 30e-15, "pi")])
def test_rates_equal_the_python_form(model, rising, load):
    caps = model.caps[rising]
    full = 150e-12
    compiled = model.compiled
    charge, input_charge = caps.arrays
    output = model.nodes.index(model.net.output)
    has_far = load.resistance > 0 and load.far > 0
    extra = {model.net.output: load.near if has_far else load.total}
    loads = np.array([extra.get(node, 0.0) for node in model.nodes])
    rng = np.random.default_rng(13)
    for t in (0.0, 37e-12, 149e-12, 150e-12, 900e-12):
        y = rng.uniform(0.0, VDD, len(model.nodes) + (1 if has_far else 0))
        found, status = compiled.call(kernel.rates, t, y, model._fixed_volts, compiled.groups, compiled.fingers,
                                      *compiled.tables, charge, input_charge, BINS, caps.vdd, VDD, full, rising,
                                      (VDD if rising else -VDD) / full, output, loads,
                                      load.resistance if has_far else 0.0, load.far if has_far else 0.0,
                                      compiled.need)
        expected = python_rates(model, caps, t, y.tolist(), full, rising, load)
        print(f"t {t * 1e12:g} ps: status {status}, rates {found[:2]}")
        assert status == kernel.DONE
        assert found.tolist() == expected


def test_a_cell_is_formed_once_named():
    model = mux2_model()
    compiled = model.compiled
    assert not compiled.formed.any()
    compiled.need[:] = -1
    kernel.table_current(*compiled.tables, 0, 0.9, 0.9, 0.0, compiled.need)
    assert compiled.need[0] == 0 and compiled.need[1] == 0
    found = compiled.call(kernel.table_current, *compiled.tables, 0, 0.9, 0.9, 0.0, compiled.need)
    assert compiled.formed.sum() == 1
    assert found == python_table_read(compiled.sources[0], 0.9, 0.9, 0.0)


def test_a_call_that_never_stops_needing_cells_fails():
    model = mux2_model()

    def always(need):
        need[:] = 0
        return 0.0

    with pytest.raises(drive.DriveError, match=f"more than {drive.MAX_CELL_CALLS} table cells"):
        model.compiled.call(always, model.compiled.need)


def test_tables_on_other_grids_are_refused():
    model = mux2_model()
    other = drive.DeviceTable(Surface(), 27.0, VDD + 0.2)
    model.groups[1].table = other
    with pytest.raises(drive.DriveError, match="different grids"):
        model.compiled


def test_singular_rates_are_reported():
    matrix = np.array([[1e-15, 2e-15], [2e-15, 4e-15]])
    _, singular = kernel.solve(matrix, np.array([1e-4, 2e-4]))
    assert singular
    found, singular = kernel.solve(np.array([[2e-15, 1e-15], [1e-15, 3e-15]]), np.array([1e-4, -2e-4]))
    assert not singular
    assert found.tolist() == python_solve([[2e-15, 1e-15], [1e-15, 3e-15]], [1e-4, -2e-4])
