"""SPEF reader tests"""

from pathlib import Path

import numpy as np
import pytest

from leantrace.rc import moments, spef, technology, trees

CASES = Path(__file__).parent / "cases" / "wires"
DRIVER = "driver:Y"

# A value printed with 9 significant digits can be off by half a unit in the ninth digit,
# which is 5e-9 of a value whose mantissa starts with 1.
PRINTED = 5e-9


def variant(tmp_path, name, old, new):
    """A copy of a case file with one line replaced."""
    text = (CASES / name).read_text()
    assert text.count(old) == 1, old
    path = tmp_path / f"variant_{name}"
    path.write_text(text.replace(old, new))
    return path


def by_name(tree):
    return {name: node for node, name in enumerate(tree.names)}


# hand-written net

def test_hand_written_net():
    tree = spef.read(CASES / "net_ff.spef")
    nodes = by_name(tree)
    print(f"names {tree.names}, parents {tree.parent.tolist()}, driver {tree.driver}")
    assert tree.net == "n7" and tree.driver == "u1:Y" and tree.names[0] == "u1:Y"
    assert all(tree.parent[node] < node for node in range(1, len(tree.names)))

    # check values by node, in farads and ohms
    expected = {"u1:Y": (0, 1.5), "n7:1": (120, 4), "u2:A": (80, 2.5), "n7:2": (200, 3), "u3:A": (50, 1.5)}
    for name, (ohm, femto) in expected.items():
        node = nodes[name]
        print(f"{name}: {tree.resistance[node]:g} ohm, {tree.capacitance[node]:.4g} F")
        assert tree.resistance[node] == pytest.approx(ohm, rel=1e-12)
        assert tree.capacitance[node] == pytest.approx(femto * 1e-15, rel=1e-12)
    assert tree.names[tree.parent[nodes["u3:A"]]] == "n7:2"
    assert tree.names[tree.parent[nodes["u2:A"]]] == "n7:1"

    # check sinks, the cell taken from *D
    assert [(sink.instance, sink.cell, sink.pin, tree.names[sink.node]) for sink in tree.sinks] == [
        ("u2", "sky130_fd_sc_hd__inv_1", "A", "u2:A"), ("u3", "", "A", "u3:A")]

    # compare Elmore at both sinks with the hand sums, in ohm fF (fs)
    hand = {"u2:A": 120 * (4 + 2.5 + 3 + 1.5) + 80 * 2.5,
            "u3:A": 120 * (4 + 2.5 + 3 + 1.5) + 200 * (3 + 1.5) + 50 * 1.5}
    elmore = moments.elmore(tree)
    for name, femtoseconds in hand.items():
        print(f"Elmore at {name}: {elmore[nodes[name]] * 1e12:.4f} ps, by hand {femtoseconds / 1000:.4f} ps")
        assert elmore[nodes[name]] == pytest.approx(femtoseconds * 1e-15, rel=1e-12)


def test_cells_mapping_wins_over_star_d():
    tree = spef.read(CASES / "net_ff.spef", cells={"u2": "sky130_fd_sc_hd__buf_8", "u3": "sky130_fd_sc_hd__inv_1"})
    print(f"sinks {tree.sinks}")
    assert [sink.cell for sink in tree.sinks] == ["sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_1"]


def test_pin_load_is_not_added():
    # u2:A carries *L 2.3 fF, which duplicates the library pin capacitance
    tree = spef.read(CASES / "net_ff.spef")
    value = tree.capacitance[by_name(tree)["u2:A"]]
    print(f"u2:A reads {value:.4g} F against 2.5 fF in *CAP")
    assert value == pytest.approx(2.5e-15, rel=1e-12)


# units

def test_pf_and_kohm_read_as_ff_and_ohm():
    femto = spef.read(CASES / "net_ff.spef")
    pico = spef.read(CASES / "net_pf.spef")
    print(f"fF file {femto.capacitance}, pF file {pico.capacitance}")
    print(f"ohm file {femto.resistance}, kohm file {pico.resistance}")
    assert pico.names == femto.names and pico.parent.tolist() == femto.parent.tolist()
    np.testing.assert_allclose(pico.capacitance, femto.capacitance, rtol=1e-12)
    np.testing.assert_allclose(pico.resistance, femto.resistance, rtol=1e-12)

    # check by hand: 0.004 pF at n7:1 is 4e-15 F, 0.2 kohm to n7:2 is 200 ohm
    nodes = by_name(pico)
    assert pico.capacitance[nodes["n7:1"]] == pytest.approx(0.004 * 1e-12, rel=1e-12)
    assert pico.capacitance[nodes["n7:1"]] == pytest.approx(4e-15, rel=1e-12)
    assert pico.resistance[nodes["n7:2"]] == pytest.approx(0.2 * 1e3, rel=1e-12)


def test_unit_scales_every_value(tmp_path):
    # read the fF numbers as pF: every capacitance must come out 1000 times larger
    path = variant(tmp_path, "net_ff.spef", "*C_UNIT 1 FF", "*C_UNIT 1 PF")
    tree = spef.read(path)
    value = tree.capacitance[by_name(tree)["n7:1"]]
    print(f"n7:1 with *C_UNIT 1 PF: {value:.4g} F")
    assert value == pytest.approx(4e-12, rel=1e-12)

    # scale by the multiplier too
    path = variant(tmp_path, "net_ff.spef", "*R_UNIT 1 OHM", "*R_UNIT 10 OHM")
    tree = spef.read(path)
    print(f"n7:2 with *R_UNIT 10 OHM: {tree.resistance[by_name(tree)['n7:2']]:g} ohm")
    assert tree.resistance[by_name(tree)["n7:2"]] == pytest.approx(2000, rel=1e-12)


@pytest.mark.parametrize("old, new, line", [
    ("*C_UNIT 1 FF", "*C_UNIT 1 NF", 7),
    ("*C_UNIT 1 FF", "*C_UNIT 1", 7),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 MOHM", 8),
    ("*R_UNIT 1 OHM", "*R_UNIT 0 OHM", 8),
    ("*R_UNIT 1 OHM", "*R_UNIT one OHM", 8),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 OHM\n*R_UNIT 1 KOHM", 9),
])
def test_garbled_unit_refused(tmp_path, old, new, line):
    path = variant(tmp_path, "net_ff.spef", old, new)
    with pytest.raises(spef.SpefError) as caught:
        spef.read(path)
    print(caught.value)
    assert caught.value.line == line and str(path) in str(caught.value)


# faults, one hand-written file each

FAULTS = [
    ("fault_no_c_unit.spef", 11, "no *C_UNIT"),
    ("fault_no_r_unit.spef", 11, "no *R_UNIT"),
    ("fault_unknown_cap_node.spef", 21, "unknown node n8:2"),
    ("fault_unknown_res_node.spef", 27, "unknown node u4:A"),
    ("fault_negative_cap.spef", 19, "negative"),
    ("fault_non_numeric_res.spef", 26, "not a number"),
    ("fault_resistor_loop.spef", 28, "resistor loop"),
    ("fault_no_driver.spef", 13, "no driver"),
    ("fault_floating.spef", 16, "u3:A is not reached"),
    ("fault_coupling.spef", 21, "coupling capacitance"),
]


@pytest.mark.parametrize("name, line, words", FAULTS)
def test_fault_refused_with_line(name, line, words):
    path = CASES / name
    with pytest.raises(spef.SpefError) as caught:
        spef.read(path)
    message = str(caught.value)
    print(message)
    assert isinstance(caught.value, ValueError)
    assert message.startswith(f"{path}:{line}: ") and words in message
    assert caught.value.line == line


# limits, a case on each side

@pytest.mark.parametrize("value, accepted", [("0", True), ("-1e-9", False)])
def test_capacitance_limit(tmp_path, value, accepted):
    path = variant(tmp_path, "net_ff.spef", "\n4 n7:2 3\n", f"\n4 n7:2 {value}\n")
    if accepted:
        tree = spef.read(path)
        print(f"capacitance {value} fF reads as {tree.capacitance[by_name(tree)['n7:2']]:g} F")
        assert tree.capacitance[by_name(tree)["n7:2"]] == 0
    else:
        with pytest.raises(spef.SpefError, match=r":21: capacitance -1e-9 is negative") as caught:
            spef.read(path)
        print(caught.value)


@pytest.mark.parametrize("value, accepted", [("1e-9", True), ("0", False)])
def test_resistance_limit(tmp_path, value, accepted):
    path = variant(tmp_path, "net_ff.spef", "\n4 n7:2 u3:A 50\n", f"\n4 n7:2 u3:A {value}\n")
    if accepted:
        tree = spef.read(path)
        print(f"resistance {value} ohm reads as {tree.resistance[by_name(tree)['u3:A']]:g} ohm")
        assert tree.resistance[by_name(tree)["u3:A"]] == pytest.approx(1e-9)
    else:
        with pytest.raises(spef.SpefError, match=r":27: resistance 0") as caught:
            spef.read(path)
        print(caught.value)


@pytest.mark.parametrize("old, new, line, words", [
    ("1 u1:Y n7:1 120", "1 u1:Y u1:Y 120", 24, "resistor loop"),
    ("2 n7:1 4", "2 n7:1 nan", 19, "not a finite number"),
    ("3 u2:A 2.5", "3 u2:A 2.5 1.1", 20, "coupling capacitance"),
    ("3 u2:A 2.5", "3 u2:A", 20, "*CAP entry"),
    ("4 n7:2 u3:A 50", "x n7:2 u3:A 50", 27, "entry number"),
    ("2 n7:1 4", "2 n7:x 4", 19, "unknown node n7:x"),
    ("*I u3:A I", "*I u3:A B", 16, "bidirectional"),
    ("*I u3:A I", "*I u3:A X", 16, "direction"),
    ("*I u3:A I", "*I u3:A O", 16, "second driver u3:A"),
    ("*I u3:A I", "*I u3 I", 16, "INSTANCE:PIN"),
    ("*END", "", 12, "no *END"),
    ("*CAP", "*INDUC", 17, "inductance"),
    ("*R_UNIT 1 OHM", "*R_UNIT 1 OHM\nstray words", 9, "outside a net"),
])
def test_garbled_entry_refused(tmp_path, old, new, line, words):
    path = variant(tmp_path, "net_ff.spef", old, new)
    with pytest.raises(spef.SpefError) as caught:
        spef.read(path)
    print(caught.value)
    assert caught.value.line == line and words in str(caught.value)


def test_missing_file_refused(tmp_path):
    with pytest.raises(spef.SpefError, match="no such SPEF file") as caught:
        spef.read(tmp_path / "absent.spef")
    print(caught.value)


def test_file_without_nets_refused(tmp_path):
    path = tmp_path / "header.spef"
    path.write_text("*SPEF \"IEEE 1481-1998\"\n*C_UNIT 1 FF\n*R_UNIT 1 OHM\n")
    with pytest.raises(spef.SpefError, match="no \\*D_NET") as caught:
        spef.read(path)
    print(caught.value)


# several nets, ports and name maps

def test_several_nets_need_a_name():
    path = CASES / "two_nets.spef"
    with pytest.raises(spef.SpefError) as caught:
        spef.read(path)
    print(caught.value)
    assert caught.value.line == 26 and "n7, clk" in str(caught.value)
    with pytest.raises(spef.SpefError, match="no net data; the file holds n7, clk") as caught:
        spef.read(path, net="data")
    print(caught.value)


def test_net_picked_by_name():
    path = CASES / "two_nets.spef"
    wire = spef.read(path, net="n7")
    clock = spef.read(path, net="clk")
    print(f"n7: {wire.names} driver {wire.driver}; clk: {clock.names} driver {clock.driver}")
    assert wire.names == ["u1:Y", "n7:1", "u2:A"] and wire.total_capacitance == pytest.approx(5e-15)
    assert wire.resistance.tolist() == [0, 100, 40]

    # check a primary input as the driver
    assert clock.driver == "clk" and clock.names == ["clk", "u1:A"]
    assert clock.resistance.tolist() == [0, 25]
    assert clock.capacitance == pytest.approx([1e-15, 2e-15], rel=1e-12)
    assert [(sink.instance, sink.pin, sink.node) for sink in clock.sinks] == [("u1", "A", 1)]


def test_name_map_expanded():
    mapped = spef.read(CASES / "name_map.spef")
    plain = spef.read(CASES / "net_ff.spef")
    print(f"mapped names {mapped.names}")
    assert mapped.net == "n7" and mapped.names == plain.names and mapped.driver == "u1:Y"
    np.testing.assert_allclose(mapped.capacitance, plain.capacitance, rtol=1e-12)
    np.testing.assert_allclose(mapped.resistance, plain.resistance, rtol=1e-12)
    assert [sink.name for sink in mapped.sinks] == ["u2:A", "u3:A"]


def test_unmapped_index_refused(tmp_path):
    path = variant(tmp_path, "name_map.spef", "4 *1:2 *4:A 50", "4 *1:2 *5:A 50")
    with pytest.raises(spef.SpefError, match=r":32: \*5 is not in the \*NAME_MAP") as caught:
        spef.read(path)
    print(caught.value)


# round trip of the study trees

@pytest.fixture(scope="module")
def met1():
    return technology.read()


@pytest.mark.parametrize("length_um", [100.0, 2000.0])
@pytest.mark.parametrize("shape", list(trees.SHAPES))
def test_round_trip(tmp_path, met1, shape, length_um):
    built = trees.build(shape, length_um, met1.ohm_per_um, met1.farad_per_um)
    path = spef.write(built, DRIVER, tmp_path / f"{shape}.spef")
    read = spef.read(path, cells={sink.instance: sink.cell for sink in built.sinks})
    assert len(read.names) == len(built.names) and read.driver == DRIVER and read.net == shape

    # match nodes by the names the writer gave them
    nodes = by_name(read)
    match = np.array([nodes[spef.node_name(built, node, DRIVER)] for node in range(len(built.names))])
    assert match[0] == 0
    resistance = np.max(np.abs(read.resistance[match][1:] / built.resistance[1:] - 1))
    capacitance = np.max(np.abs(read.capacitance[match] / built.capacitance - 1))
    print(f"{shape} {length_um:g} um: {len(read.names)} nodes, worst R {resistance:.2e}, worst C {capacitance:.2e}")
    assert resistance < PRINTED and capacitance < PRINTED
    assert read.sinks == [trees.Sink(sink.instance, sink.cell, sink.pin, int(match[sink.node]))
                          for sink in built.sinks]

    # compare moments at every node but the root, and the pi-model
    before = moments.transfer_moments(built)[:, 1:]
    after = moments.transfer_moments(read)[:, match][:, 1:]
    worst = np.max(np.abs(after / before - 1))
    pi_before, pi_after = moments.pi_model(built), moments.pi_model(read)
    pi_worst = max(abs(getattr(pi_after, part) / getattr(pi_before, part) - 1)
                   for part in ("near", "resistance", "far"))
    print(f"    worst moment {worst:.2e}, worst pi part {pi_worst:.2e}; pi {pi_after}")
    assert worst < 1e-8 and pi_worst < 1e-8
