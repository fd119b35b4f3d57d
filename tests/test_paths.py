"""Whole timed paths"""

import json
from pathlib import Path

import numpy as np
import pytest

from leantrace import bench
from leantrace.liberty import flow as liberty_flow
from leantrace.liberty.characterise import Corner
from leantrace.paths import chains, designs, flow, library, netlist, reference, report, timing, wires
from leantrace.paths.flow import PathResult
from leantrace.paths.timing import PathPin, StaPath, StaError
from leantrace.sta import liberty as liberty_reader
from leantrace.rc import moments, spef, technology

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "paths"
LIB = ROOT / "lib" / "tt_150C_1v80" / "lean_trace_sky130_fd_sc_hd__tt_150C_1v80.lib"
CORNER = Corner("tt_150C_1v80", "tt", 1.8, 150.0)
INV_1 = "sky130_fd_sc_hd__inv_1"
TWO = CASES / "two_inverters.v"
TWO_KEY = ("a", "u1/A", "u1/Y", "u2/A", "u2/Y", "y")
OPPOSITE = {"rise": "fall", "fall": "rise"}

# copied from build/paths/tt_150C_1v80/ after `lean-trace paths --jobs 4`: map/mux4.v, sta/mux4_find.log and
# sta/mux4_time.log
MUX4 = CASES / "mux4_mapped.v"
FIND_LOG = CASES / "mux4_find.txt"
TIME_LOG = CASES / "mux4_time.txt"


@pytest.fixture(scope="module")
def layer():
    return technology.read()


@pytest.fixture(scope="module")
def mux4():
    return netlist.read(MUX4, liberty=LIB)


def two_inverters(layer, folder):
    """The netlist, trees and SPEF of two inverters joined by 20 um of met1, with 1 um at each port."""
    found = netlist.read(TWO, liberty=LIB)
    lengths = {"a": wires.Lengths("a", "a", 0.5, (("u1/A", 0.5),)),
               "n1": wires.Lengths("n1", "u1/Y", 10.0, (("u2/A", 10.0),)),
               "y": wires.Lengths("y", "u2/Y", 0.5, (("y", 0.5),))}
    built = {name: wires.tree(found, lengths[name], layer) for name in lengths}
    return found, built, wires.write_spef(found, built, folder / "two_inverters.spef")


def fake_result(error_pct, name="p", ngspice=1000.0):
    pins = (PathPin("a", "", "rise", 0.0, 100.0), PathPin("u1/A", INV_1, "rise", 1.0, 100.0),
            PathPin("u1/Y", INV_1, "fall", 500.0, 200.0),
            PathPin(name, "", "fall", ngspice * (1 + error_pct / 100), 200.0))
    return PathResult("tt_150C_1v80", "two_inverters", StaPath("two_inverters", "rise", pins), ngspice, (), ())


def replaced(tmp_path, source, old, new, count=1):
    text = Path(source).read_text()
    assert old in text, old
    path = tmp_path / Path(source).name
    path.write_text(text.replace(old, new, count))
    return path


# the three tests

def test_two_inverters_against_hand_sum(build, layer, tmp_path):
    found, built, parasitics = two_inverters(layer, tmp_path)
    timed = timing.time_paths(LIB, TWO, found, parasitics, tmp_path, [TWO_KEY])

    def library_pin(edge):
        found_pin = liberty_reader.pin_capacitance(INV_1, "A", LIB)
        return found_pin.rise if edge == "rise" else found_pin.fall

    def elmore(net, load):
        tree = built[net]
        sink = tree.sinks[0]
        return float(moments.elmore(tree.with_loads({sink.name: load}))[sink.node])

    def hand_sum(launch, swap):
        """Arrivals at u1/Y and at y; the pin capacitance follows the edge of the net it loads."""
        middle = OPPOSITE[launch]
        first_out, second_out = (launch, middle) if swap else (middle, launch)
        pin = library_pin(middle)
        first_load = built["n1"].total_capacitance + pin
        second_load = built["y"].total_capacitance + timing.OUTPUT_LOAD_FF * 1e-15
        slew = timing.INPUT_SLEW_PS * 1e-12
        first = elmore("a", library_pin(launch))
        first += library.table(LIB, INV_1, "A", "negative_unate", f"cell_{first_out}").lookup(slew, first_load)
        slew = library.table(LIB, INV_1, "A", "negative_unate", f"{first_out}_transition").lookup(slew, first_load)
        total = first + elmore("n1", pin)
        total += library.table(LIB, INV_1, "A", "negative_unate", f"cell_{second_out}").lookup(slew, second_load)
        total += elmore("y", timing.OUTPUT_LOAD_FF * 1e-15)
        return first * 1e12, total * 1e12

    # check both launching edges at the first stage and the whole path
    for launch in timing.EDGES:
        path = timed[(TWO_KEY, launch)]
        first = path.pins[2].arrival_ps
        (right_first, right), (swapped_first, swapped) = hand_sum(launch, False), hand_sum(launch, True)
        print(f"{launch} launch: OpenSTA {first:.2f} ps at u1/Y and {path.delay_ps:.2f} ps at y, hand sums "
              f"{right_first:.2f} and {right:.2f} ps, with the edges swapped {swapped_first:.2f} and {swapped:.2f} ps")
        assert first == pytest.approx(right_first, rel=0.03)
        assert path.delay_ps == pytest.approx(right, rel=0.03)

        # The two stages of a swapped path nearly cancel in the sum, so the first stage alone must catch it.
        assert abs(swapped_first / first - 1) > 0.03


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_worst_over_unequal_paths(order):
    results = [fake_result(3.0, "small"), fake_result(7.0, "large")]
    if order == "large first":
        results.reverse()
    found = flow.worst(results)
    print(f"{order}: worst {found.error_pct:.3f}% at {found.path.end}")
    assert found.path.end == "large" and found.error_pct == pytest.approx(7.0)


def test_absent_cell_fails(tmp_path, mux4):
    # nand2_1 is a kit cell, but not one of the written library
    absent = replaced(tmp_path, MUX4, "sky130_fd_sc_hd__mux2_1 _4_", "sky130_fd_sc_hd__nand2_1 _4_")
    with pytest.raises(netlist.NetlistError, match="nand2_1") as caught:
        netlist.read(absent, liberty=LIB)
    print(f"reader: {caught.value}")

    # OpenSTA alone makes a black box with a warning, which fails the run as well
    lengths = wires.read_case(wires.case_path("mux4"), mux4)
    parasitics = wires.write_spef(mux4, wires.trees(mux4, lengths), tmp_path / "mux4.spef")
    with pytest.raises(StaError, match="not found") as caught:
        timing.find(LIB, absent, mux4, parasitics, tmp_path)
    print(f"sta: {str(caught.value).splitlines()[1]}")


# worst figure and limit

def test_equal_errors_give_the_first():
    found = flow.worst([fake_result(5.0, "first"), fake_result(5.0, "second")])
    print(f"worst of equals: {found.path.end}")
    assert found.path.end == "first"


def test_no_results_fail():
    with pytest.raises(flow.PathsError, match="no path"):
        flow.worst([])


def test_just_past_the_limit():
    limit = flow.limit_pct()
    print(f"limit of {flow.ROW}: {limit:g}% at {', '.join(flow.judged_corners())}")
    assert limit == 10 and len(flow.judged_corners()) == 6
    inside, edge, past = fake_result(9.99, "inside"), fake_result(10.0, "edge"), fake_result(10.01, "past")
    assert [result.path.end for result in flow.misses([inside, edge, past], limit)] == ["past"]
    assert report.verdict(past, True, limit) == "miss" and report.verdict(edge, True, limit) == "pass"
    assert report.verdict(past, False, limit) == "reported"


# mapping

def test_mapping_gives_the_case(tmp_path):
    for design in designs.DESIGNS:
        mapped = designs.mapped(design, LIB, tmp_path)
        lengths = wires.read_case(wires.case_path(design), mapped)
        print(f"{design}: {len(mapped.instances)} cells, {len(mapped.nets)} nets fit {wires.case_path(design).name}")

        # a drawn case is what the generator writes from this mapping and seed
        if design in designs.DRAWN:
            assert wires.case_path(design).read_text() == wires.case_text(mapped, LIB.stem)
            assert wires.case_path(design).read_text().startswith("# Generated by python -m leantrace.paths.wires")
        low, high = designs.lengths_um(design)
        assert all(low <= item.trunk_um <= high for item in lengths.values())
    assert (tmp_path / "mux4.v").read_text().split("*/", 1)[1] == MUX4.read_text().split("*/", 1)[1]


def test_yosys_warning_fails(tmp_path):
    # a generate block named bit draws a lexer warning from Yosys
    source = replaced(tmp_path, designs.source("adder4"), "begin : stage", "begin : bit")
    with pytest.raises(netlist.NetlistError, match="warned") as caught:
        netlist.map_design(source, "adder4", LIB, tmp_path / "map")
    print(str(caught.value).splitlines()[-1])


def test_garbled_liberty_fails_mapping(tmp_path):
    text = LIB.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(netlist.NetlistError) as caught:
        netlist.map_design(designs.source("mux4"), "mux4", garbled, tmp_path / "map")
    print(str(caught.value).splitlines()[0])
    with pytest.raises(netlist.NetlistError, match="no Liberty"):
        netlist.map_design(designs.source("mux4"), "mux4", tmp_path / "none.lib", tmp_path / "map")
    with pytest.raises(netlist.NetlistError, match="no design"):
        netlist.map_design(tmp_path / "none.v", "mux4", LIB, tmp_path / "map")


@pytest.mark.parametrize("old, new, words", [
    ("  sky130_fd_sc_hd__mux2_1 _2_ (", "  assign y = d[0];\n  sky130_fd_sc_hd__mux2_1 _2_ (", "assign"),
    (".S(s[1]),", ".S(1'bx),", "constant"),
    (".S(s[1]),", ".S(2'b01),", "constant"),
    ("    .X(y)", "    .X(1'b0)", "ties its output"),
    (".S(s[1]),", ".S(s[1]), .Q(s[0]),", "connects pins"),
    (".S(s[1]),", "", "only an output may be left open"),
    ("    .X(_1_)", "    .X(_0_)", "second driver"),
    ("    .X(y)", "    .X(_9_)", "not declared"),
    ("endmodule", "", "no endmodule"),
    ("  wire _0_;", "  wire _0_\n  reg q;", "unknown statement"),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    with pytest.raises(netlist.NetlistError, match=words) as caught:
        netlist.read(replaced(tmp_path, MUX4, old, new), liberty=LIB)
    print(caught.value)


def test_tied_inputs_are_read(tmp_path):
    found = designs.mapped("fanout12", LIB, tmp_path / "map")
    gate = found.instance("u_gate")
    assert gate.ties == {"A2": 1, "B1": 0} and gate.pins == {"A1": "n", "Y": "y"}
    print(f"u_gate ties {gate.ties}, nets {gate.pins}")
    with pytest.raises(netlist.NetlistError, match="connects pin B1 twice"):
        netlist.read(replaced(tmp_path, tmp_path / "map" / "fanout12.v", ".B1(1'b0),", ".B1(1'b0), .B1(1'b1),"),
                     liberty=LIB)


def test_chains_are_what_the_generator_writes(tmp_path):
    assert chains.main(["--out", str(tmp_path)]) == 0
    for stages, fanout in chains.CHAINS:
        name = chains.name(stages, fanout)
        assert name in designs.DESIGNS and name in designs.DRAWN
        assert (tmp_path / f"{name}.v").read_text() == designs.source(name).read_text()
    with pytest.raises(chains.ChainError, match="one stage"):
        chains.text(0, 4)


def test_open_outputs_are_read_and_timed_to_ports_only(tmp_path):
    found = designs.mapped("chain8_fanout4", LIB, tmp_path / "map")
    assert found.open_outputs == sorted(f"u_t{k}_{j}/Y" for k in range(1, 9) for j in range(1, 4))
    assert len(found.instances) == 8 + 1 + 2 * 8 * 3
    assert [pin.name for pin in found.nets["n3"].sinks] == ["u_c4/A", "u_s3_1/A", "u_s3_2/A", "u_s3_3/A"]
    assert sorted(pin.name for pin in found.nets["y"].sinks) == sorted(
        ["u_c9/A", "u_s8_1/A", "u_s8_2/A", "u_s8_3/A", "y"])

    # every path found ends at a port, not at an open output
    layer = technology.read()
    built = wires.trees(found, wires.read_case(wires.case_path("chain8_fanout4"), found), layer)
    parasitics = wires.write_spef(found, built, tmp_path / "chain8_fanout4.spef")
    paths = timing.find(LIB, tmp_path / "map" / "chain8_fanout4.v", found, parasitics, tmp_path, load_ff=0.0)
    assert {path.end for path in paths} == {"y", "w"}
    assert {len(path.cells) for path in paths} == {8, 9}
    print(f"{len(paths)} paths, to {sorted({path.end for path in paths})}")


def test_unannotated_drivers_must_be_the_open_outputs(mux4):
    text = captured(TIME_LOG)
    keys = time_keys(text, mux4)
    opened = netlist.Netlist(mux4.design, mux4.inputs, mux4.outputs, mux4.instances, mux4.nets, ["_9_/X"])
    listed = text.replace("Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n _9_/X", 1)
    assert timing.parse_time(listed, opened, keys)
    for garbled, words in ((text, "expected 1 unannotated"),
                           (listed.replace(" _9_/X", " _8_/X", 1), "net without parasitics: '_8_/X'")):
        with pytest.raises(StaError, match=words) as caught:
            timing.parse_time(garbled, opened, keys)
        print(str(caught.value).splitlines()[-1])
    with pytest.raises(StaError, match="expected 0 unannotated"):
        timing.parse_time(listed, mux4, keys)


def test_undriven_and_missing_netlist_fail(tmp_path):
    path = replaced(tmp_path, MUX4, "    .A0(d[2]),", "    .A0(_5_),")
    path.write_text(path.read_text().replace("  wire _0_;", "  wire _0_;\n  wire _5_;"))
    with pytest.raises(netlist.NetlistError, match="no driver") as caught:
        netlist.read(path, liberty=LIB)
    print(caught.value)
    with pytest.raises(netlist.NetlistError, match="no mapped netlist"):
        netlist.read(tmp_path / "none.v", liberty=LIB)


# wire cases and SPEF

@pytest.mark.parametrize("old, new, words", [
    ('design = "mux4"', 'design = "adder4"', "not mux4"),
    ("trunk_um = 401.5", "trunk_um = 40.1", "outside 50 to 500"),
    ('name = "_0_"', 'name = "_8_"', "no lengths"),
    ('{sink = "_4_/A1", um = 322.6}', '{sink = "_4_/A0", um = 322.6}', "has sinks"),
    ("trunk_um = 401.5", "trunk_um = ", "Invalid|Expected|value"),
    ("trunk_um = 401.5", "length = 401.5", "lacks or garbles"),
])
def test_garbled_wire_case_fails(tmp_path, mux4, old, new, words):
    path = replaced(tmp_path, wires.case_path("mux4"), old, new)
    with pytest.raises(wires.WireError, match=words) as caught:
        wires.read_case(path, mux4)
    print(str(caught.value).splitlines()[-1])


def test_wire_lengths_held_to_the_design_range(tmp_path):
    fanout = designs.mapped("fanout12", LIB, tmp_path / "map")
    low, high = designs.lengths_um("fanout12")
    assert (low, high) == (1.0, 10.0)
    case = wires.case_path("fanout12")
    longest = replaced(tmp_path, case, 'trunk_um = 1\n', f"trunk_um = {high:g}\n")
    assert wires.read_case(longest, fanout)["a"].trunk_um == high
    for value in (high + 0.1, low - 0.1):
        with pytest.raises(wires.WireError, match=f"outside {low:g} to {high:g}") as caught:
            wires.read_case(replaced(tmp_path, case, 'trunk_um = 1\n', f"trunk_um = {value:g}\n"), fanout)
        print(str(caught.value))


def test_missing_wire_case_fails(tmp_path, mux4):
    with pytest.raises(wires.WireError, match="no wire case"):
        wires.read_case(tmp_path / "none.toml", mux4)


def test_trees_follow_the_case(mux4, layer):
    lengths = wires.read_case(wires.case_path("mux4"), mux4)
    built = wires.trees(mux4, lengths, layer)
    for name, tree in built.items():
        item = lengths[name]
        total = item.trunk_um + sum(um for _, um in item.branches)
        print(f"{name}: {total:.1f} um, {len(tree.names)} nodes, {tree.total_capacitance * 1e15:.2f} fF")
        assert tree.total_capacitance == pytest.approx(total * layer.farad_per_um, rel=1e-12)
        assert tree.total_resistance == pytest.approx(total * layer.ohm_per_um, rel=1e-12)
        assert np.all(tree.resistance[1:] <= wires.SEGMENT_UM * layer.ohm_per_um * (1 + 1e-12))

        # each sink lies at the trunk plus its own branch
        for sink, (_, um) in zip(tree.sinks, item.branches):
            along = sum(tree.resistance[node] for node in tree.path(sink.node)[1:])
            assert along == pytest.approx((item.trunk_um + um) * layer.ohm_per_um, rel=1e-12)


def test_many_nets_round_trip(tmp_path, mux4, layer):
    built = wires.trees(mux4, wires.read_case(wires.case_path("mux4"), mux4), layer)
    path = wires.write_spef(mux4, built, tmp_path / "mux4.spef")
    text = path.read_text()
    print(f"{text.count('*D_NET')} nets; ports {text.count('*P ')}")
    assert text.count("*D_NET") == len(mux4.nets) and "*P d[0] I" in text and "*P y O" in text
    for name, tree in built.items():
        read = spef.read(path, net=name)
        assert read.driver == tree.driver and len(read.names) == len(tree.names)
        assert read.total_capacitance == pytest.approx(tree.total_capacitance, rel=1e-8)
    with pytest.raises(ValueError, match="twice"):
        spef.text_nets([(built["_0_"], built["_0_"].driver)] * 2)
    with pytest.raises(ValueError, match="no net"):
        spef.text_nets([])


# OpenSTA output

def captured(path):
    return path.read_text()


def time_keys(text, found):
    sections, _ = timing._check_common(text, found)
    return [timing.parse_path(lines, found, marker).key for marker, lines in sections[::2]]


def test_captured_logs_parse(mux4):
    found = timing.parse_find(captured(FIND_LOG), mux4)
    keys = time_keys(captured(TIME_LOG), mux4)
    timed = timing.parse_time(captured(TIME_LOG), mux4, keys)
    print(f"find: {len(found)} paths, {len(timing.chosen_paths(found))} distinct; time: {len(timed)} paths and edges")
    assert timing.chosen_paths(found) == keys
    for path in found:
        assert timed[(path.key, path.launch)].delay_ps == pytest.approx(path.delay_ps, abs=timing.AGREE_PS)


@pytest.mark.parametrize("old, new, words", [
    ("lean-trace: end", "", "did not finish|appears 0"),
    (" time 1ns", " time 1ps", "time 1ps"),
    ("Found 0 unannotated drivers.", "Found 1 unannotated drivers.", "unannotated"),
    ("Path Type: max", "Path Type: max\nStrange line", "unknown line"),
    ("Path Type: max", "Warning: something odd", "warned"),
    ("Startpoint: s[1] (input port)", "No paths found.", "no path"),
    ("data arrival time", "data arrival time\n   9.000000   data arrival time", "arrival"),
    ("0.100000    0.000000    0.000000 ^ s[1] (in)", "0.120000    0.000000    0.000000 ^ s[1] (in)", "slew"),
    ("(sky130_fd_sc_hd__mux2_1)", "(sky130_fd_sc_hd__mux2_2)", "sta names"),
])
def test_garbled_time_log_fails(mux4, old, new, words):
    text = captured(TIME_LOG)
    keys = time_keys(text, mux4)
    assert old in text, old
    with pytest.raises(StaError, match=words) as caught:
        timing.parse_time(text.replace(old, new, 1), mux4, keys)
    print(str(caught.value).splitlines()[-1])


def test_time_log_of_other_paths_fails(mux4):
    text = captured(TIME_LOG)
    keys = time_keys(text, mux4)
    with pytest.raises(StaError, match="differ|asked for"):
        timing.parse_time(text, mux4, keys[::-1])
    with pytest.raises(StaError, match="differ"):
        timing.parse_time(text, mux4, keys[:-1])


def test_garbled_find_log_fails(mux4):
    text = captured(FIND_LOG)
    with pytest.raises(StaError, match="missing") as caught:
        timing.parse_find(text.replace("lean-trace: to y fall", "lean-trace: to y sideways", 1), mux4)
    print(caught.value)


def test_missing_sta_inputs_fail(tmp_path, mux4):
    for liberty, verilog, parasitics, words in ((tmp_path / "none.lib", MUX4, MUX4, "no Liberty"),
                                                (LIB, tmp_path / "none.v", MUX4, "no mapped netlist"),
                                                (LIB, MUX4, tmp_path / "none.spef", "no SPEF")):
        with pytest.raises(StaError, match=words):
            timing.find(liberty, verilog, mux4, parasitics, tmp_path)
    print("missing Liberty, netlist and SPEF each refused")


def test_garbled_liberty_fails_in_sta(tmp_path, mux4, layer):
    built = wires.trees(mux4, wires.read_case(wires.case_path("mux4"), mux4), layer)
    parasitics = wires.write_spef(mux4, built, tmp_path / "mux4.spef")
    text = LIB.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(StaError) as caught:
        timing.find(garbled, MUX4, mux4, parasitics, tmp_path)
    print(str(caught.value).splitlines()[1])


def test_garbled_spef_fails_in_sta(tmp_path, mux4, layer):
    built = wires.trees(mux4, wires.read_case(wires.case_path("mux4"), mux4), layer)
    path = wires.write_spef(mux4, built, tmp_path / "mux4.spef")
    path.write_text(path.read_text().replace("*D_NET _1_", "*D_NET _1_ \n*CONN\n*BROKEN", 1))
    with pytest.raises(StaError) as caught:
        timing.find(LIB, MUX4, mux4, path, tmp_path)
    print(str(caught.value).splitlines()[1])


# ngspice

def two_inverter_plans(layer, folder):
    found, built, parasitics = two_inverters(layer, folder)
    timed = timing.time_paths(LIB, TWO, found, parasitics, folder, [TWO_KEY])
    states = liberty_flow.read_side_states(CASES / "side_states_inv_1.json")
    return timed, reference.plans(list(timed.values()), found, built, states, CORNER)


def test_two_inverters_in_ngspice(build, layer, tmp_path):
    timed, plans = two_inverter_plans(layer, tmp_path)
    assert len(plans) == 1 and plans[0].deck.text.startswith("* lean-trace path delay two_inverters")
    timings = reference.run(plans[0], CORNER.vdd)
    for item in timings:
        error = abs(item.path.delay_ps - item.delay * 1e12) / (item.delay * 1e12) * 100
        print(f"{item.path.launch} launch: OpenSTA {item.path.delay_ps:.2f} ps, ngspice {item.delay * 1e12:.2f} ps "
              f"({error:.2f}%), pins {[round(value * 1e12, 1) for value in item.arrivals]}")
        assert error < 10 and list(item.arrivals) == sorted(item.arrivals)


def test_ngspice_measures_checked(layer, tmp_path):
    _, plans = two_inverter_plans(layer, tmp_path)
    plan = plans[0]
    measures = {}
    for item in plan.circuits:
        k, rows = item.number, len(item.path.pins)
        high = item.path.pins[-1].edge == "rise"
        measures.update({f"a{k}_{row}": 1e-10 * row for row in range(1, rows)})
        measures.update({f"w{k}_{row}": 1e-10 for row in range(rows)})
        measures[f"s{k}"] = CORNER.vdd if high else 0.0
    assert len(reference.read(plan, measures, CORNER.vdd)) == len(plan.circuits)

    # a missing measure, an endpoint that never settles, a delay that is not positive
    first = plan.circuits[0].number
    rows = len(plan.circuits[0].path.pins)
    for change, words in (({f"a{first}_2": None}, "missing"),
                          ({f"s{first}": CORNER.vdd / 2}, "not settled"),
                          ({f"a{first}_{rows - 1}": -1e-12}, "path delay")):
        garbled = {name: value for name, value in {**measures, **change}.items() if value is not None}
        with pytest.raises(reference.PathDeckError, match=words) as caught:
            reference.read(plan, garbled, CORNER.vdd)
        print(caught.value)


def test_side_states_checked(layer, tmp_path):
    found, built, parasitics = two_inverters(layer, tmp_path)
    timed = timing.time_paths(LIB, TWO, found, parasitics, tmp_path, [TWO_KEY])
    with pytest.raises(reference.PathDeckError, match="no sky130_fd_sc_hd__inv_1 pin A") as caught:
        reference.plans(list(timed.values()), found, built, {}, CORNER)
    print(caught.value)
    wrong = {INV_1: {"A": {"negative_unate": {"rise": {"B": 1}, "fall": {"B": 1}}}}}
    with pytest.raises(reference.PathDeckError, match="must set exactly"):
        reference.plans(list(timed.values()), found, built, wrong, CORNER)
    garbled = tmp_path / "side_states.json"
    garbled.write_text(json.dumps({INV_1: {"A": {"negative_unate": {"rise": {}}}}}))
    with pytest.raises(liberty_flow.FlowError):
        liberty_flow.read_side_states(garbled)
    with pytest.raises(liberty_flow.FlowError, match="no side states"):
        flow.run_corner(CORNER, LIB, tmp_path / "none.json")


def test_design_ties_must_match_the_side_state(layer, tmp_path):
    fanout = designs.mapped("fanout12", LIB, tmp_path / "map")
    lengths = wires.read_case(wires.case_path("fanout12"), fanout)
    built = wires.trees(fanout, lengths, layer)
    spef_path = wires.write_spef(fanout, built, tmp_path / "fanout12.spef")
    key = ("a", "u_in/A", "u_in/Y", "u_gate/A1", "u_gate/Y", "y")
    timed = timing.time_paths(LIB, tmp_path / "map" / "fanout12.v", fanout, spef_path, tmp_path, [key],
                              load_ff=designs.output_load_ff("fanout12"))
    states = liberty_flow.read_side_states(LIB.parent / liberty_flow.SIDE_STATES)
    assert fanout.instance("u_gate").ties == {"A2": 1, "B1": 0}
    plans = reference.plans(list(timed.values()), fanout, built, states, CORNER, load_ff=0.0)
    # A1 on the net, A2 high and B1 low, as the a21oi_1 port order A1 A2 B1 VGND VNB VPB VPWR Y
    assert "x1p2 n1_1_2 vdd 0 0 0 vdd vdd n1_2_0 sky130_fd_sc_hd__a21oi_1" in plans[0].deck.text

    # each of the twelve inverters off the path drives its own 2 um net and an inv_1 with a free output
    text = plans[0].deck.text
    first = [line for line in text.splitlines() if line.startswith("x1o1 ")]
    assert first and first[0].endswith(" g1_1_0 sky130_fd_sc_hd__inv_1")
    assert "r1g1_1 g1_1_0 g1_1_1" in text and "r1g1_2 g1_1_1 g1_1_2" in text
    assert any(line.startswith("x1q1_1 g1_1_2 ") and " f1_1_1 " in line for line in text.splitlines())
    assert sum(line.startswith("x1o") for line in text.splitlines()) == 12
    assert sum(line.startswith("x1q") for line in text.splitlines()) == 12

    # a side state that sets A2 low is not the design
    a21oi = "sky130_fd_sc_hd__a21oi_1"
    other = {**states, a21oi: {**states[a21oi], "A1": {"negative_unate": {"rise": {"A2": 0, "B1": 0},
                                                                          "fall": {"A2": 1, "B1": 0}}}}}
    with pytest.raises(reference.PathDeckError, match="ties A2 to 1") as caught:
        reference.plans(list(timed.values()), fanout, built, other, CORNER, load_ff=0.0)
    print(caught.value)


def test_open_output_off_the_path_stays_free(layer, tmp_path):
    source = tmp_path / "open_side.v"
    source.write_text(TWO.read_text().replace("module two_inverters", "module open_side").replace(
        "endmodule", "  (* keep *) sky130_fd_sc_hd__inv_1 u3 (.A(n1), .Y());\nendmodule"))
    found = netlist.read(netlist.map_design(source, "open_side", LIB, tmp_path / "map"), liberty=LIB)
    assert found.open_outputs == ["u3/Y"]
    lengths = {"a": wires.Lengths("a", "a", 0.5, (("u1/A", 0.5),)),
               "n1": wires.Lengths("n1", "u1/Y", 10.0, (("u2/A", 10.0), ("u3/A", 5.0))),
               "y": wires.Lengths("y", "u2/Y", 0.5, (("y", 0.5),))}
    built = {name: wires.tree(found, lengths[name], layer) for name in lengths}
    parasitics = wires.write_spef(found, built, tmp_path / "open_side.spef")
    timed = timing.time_paths(LIB, tmp_path / "map" / "open_side.v", found, parasitics, tmp_path, [TWO_KEY])
    states = liberty_flow.read_side_states(LIB.parent / liberty_flow.SIDE_STATES)
    text = reference.plans(list(timed.values()), found, built, states, CORNER)[0].deck.text
    placed = [line for line in text.splitlines() if line.startswith("x1o1 ")]
    assert len(placed) == 1 and placed[0].endswith(" g1_1_0 sky130_fd_sc_hd__inv_1")
    assert "r1g1" not in text and sum(line.startswith("x1q") for line in text.splitlines()) == 0


def test_thresholds_must_match(tmp_path):
    flow.check_thresholds(LIB)
    path = replaced(tmp_path, LIB, "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 40;")
    with pytest.raises(flow.PathsError, match="thresholds") as caught:
        flow.check_thresholds(path)
    print(str(caught.value)[:120])


def test_bench_needs_the_corner(monkeypatch, tmp_path, capsys):
    header = tmp_path / "header.spice"
    header.write_text(".temp 150\n")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "150")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert bench.main(["paths"]) == 1
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_150C_1v60")
    assert bench.main(["paths"]) == 1
    out = capsys.readouterr()
    print(out.err.strip().splitlines()[-1])
    assert "delay_error_pct" not in out.out and "corner ss_150C_1v60 is ss" in out.err


def test_table_lookup_off_the_grid_in_both_axes_in_the_last_interval_and_beyond():
    # corners that all differ, so a swapped axis or corner shows
    table = library.Table(np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0, 50.0]),
                          np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]]))

    # inside the last interval of both axes: a quarter along the transitions, two thirds along the loads
    found = table.lookup(2.5, 40.0)
    low = 5.0 + (8.0 - 5.0) * 2 / 3
    high = 9.0 + (15.0 - 9.0) * 2 / 3
    print(f"lookup at (2.5, 40): {found:.6f}, by hand {low + (high - low) * 0.25:.6f}")
    assert found == pytest.approx(low + (high - low) * 0.25)

    # past the last load, OpenSTA's straight line through the last two points
    beyond = table.lookup(4.0, 80.0)
    print(f"lookup at (4, 80): {beyond:.6f}, by hand {15.0 + (15.0 - 9.0) * 30 / 30:.6f}")
    assert beyond == pytest.approx(15.0 + (15.0 - 9.0) * 30 / 30)
    assert table.lookup(1.0, 10.0) == pytest.approx(1.0)
