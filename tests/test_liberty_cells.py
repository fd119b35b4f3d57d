"""Liberty of the use-case cells"""

import json
import subprocess

import numpy as np
import pytest

from leantrace import cells as kit_cells, spice
from leantrace.liberty import cells, characterise, flow, writer
from leantrace.liberty.characterise import Characterised, Corner, Grid, Tables
from leantrace.sta import liberty as kit_liberty

HOT = Corner("tt_150C_1v80", "tt", 1.8, 150.0)


# logic and arcs

def test_mux_select_has_both_senses_and_data_pins_two_side_states():
    found = {arc.label: arc for arc in cells.arcs(("A0", "A1", "S"), "(A0&!S) | (A1&S)")}
    assert set(found) == {"A0 positive_unate", "A1 positive_unate", "S positive_unate", "S negative_unate"}
    assert found["S positive_unate"].states == ((("A0", 0), ("A1", 1)),)
    assert found["S negative_unate"].states == ((("A0", 1), ("A1", 0)),)
    assert len(found["A0 positive_unate"].states) == 2


def test_a21oi_b1_has_three_side_states():
    found = {arc.label: arc for arc in cells.arcs(("A1", "A2", "B1"), "(!A1&!B1) | (!A2&!B1)")}
    assert len(found["B1 negative_unate"].states) == 3
    assert found["A1 negative_unate"].states == ((("A2", 1), ("B1", 0)),)


@pytest.mark.parametrize("function, state, value", [("(!A) | (!B) | (!C)", {"A": 1, "B": 1, "C": 1}, 0),
                                                    ("(!A) | (!B) | (!C)", {"A": 1, "B": 0, "C": 1}, 1),
                                                    ("(A)", {"A": 1}, 1)])
def test_function_by_hand(function, state, value):
    assert cells.evaluate(function, state) == value


@pytest.mark.parametrize("function, state, reason", [("(A^B)", {"A": 1, "B": 0}, "operator"),
                                                     ("(A&B)", {"A": 1}, "needs B")])
def test_garbled_function_fails(function, state, reason):
    with pytest.raises(cells.CellError, match=reason):
        cells.evaluate(function, state)


def test_input_that_never_changes_the_output_fails():
    with pytest.raises(cells.CellError, match="never changes"):
        cells.arcs(("A", "B"), "(A)")


def test_cell_facts_from_the_kit():
    mux = cells.cell("mux2_1")
    assert mux.inputs == ("A0", "A1", "S") and mux.output == "X"
    assert mux.area == pytest.approx(11.2608)
    with pytest.raises(cells.CellError, match="not in the library"):
        cells.cell("nokit_cell")


def test_kit_axes_are_read_and_a_missing_kit_corner_fails():
    slews, loads = cells.kit_axes("tt_025C_1v80", "inv_1")
    assert len(slews) == 7 and slews[0] == pytest.approx(0.01) and slews[-1] == pytest.approx(1.5)
    assert len(loads) == 7 and loads[0] == pytest.approx(0.0005)
    with pytest.raises(cells.CellError, match="ships no Liberty"):
        cells.kit_library("tt_150C_1v80")


def test_grid_gains_a_middle_in_each_interval():
    axis = (0.01, 0.1, 0.65, 1.5)
    found = characterise.refined(axis)
    assert found == pytest.approx((0.01, np.sqrt(0.001), 0.1, np.sqrt(0.065), 0.65, np.sqrt(0.975), 1.5))
    again = characterise.refined(axis, again=1)
    assert again == pytest.approx(found[:-1] + (np.sqrt(np.sqrt(0.975) * 1.5), 1.5))
    assert characterise.grid(axis, axis).slews == pytest.approx(tuple(v * 1e-9 for v in again))


def test_hot_corners_take_the_axes_of_the_kit_corner_of_their_process():
    assert flow.axes_corner(HOT) == "tt_100C_1v80"
    assert flow.axes_corner(Corner("ss_n40C_1v60", "ss", 1.6, -40.0)) == "ss_n40C_1v60"


def test_garbled_or_missing_corner_list_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no corner list"):
        flow.corners(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[corner]]\nname = "x"\nprocess = "tt"\n')
    with pytest.raises(flow.FlowError, match="lacks"):
        flow.corners(garbled)
    garbled.write_text("[[corner]\n")
    with pytest.raises(flow.FlowError):
        flow.corners(garbled)


def test_garbled_or_missing_signoff_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="no signoff report"):
        flow.read_report(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{")
    with pytest.raises(flow.FlowError):
        flow.read_report(tmp_path / "report.json")


def test_left_out_rows_are_read():
    rows = [type("Row", (), {"key": key}) for key in ("liberty:liberty:mux2_1/ss_100C_1v60/present",
                                                       "liberty:liberty:ff_150C_1v95/present",
                                                       "liberty:liberty:*", "left-out:*")]
    assert flow.left_out(rows) == {("mux2_1", "ss_100C_1v60"), (None, "ff_150C_1v95")}


# tables

GRID = Grid((1e-11, 1e-10, 1e-9), (1e-15, 1e-14, 1e-13))
TABLE = np.array([[1.0, 2.0, 4.0], [3.0, 5.0, 8.0], [6.0, 9.0, 15.0]])


def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval():
    assert writer.interpolate(GRID, TABLE, 1e-10, 1e-14) == pytest.approx(5.0)
    assert writer.interpolate(GRID, TABLE, 5.5e-11, 1e-15) == pytest.approx(2.0)
    assert writer.interpolate(GRID, TABLE, 1e-11, 5.5e-15) == pytest.approx(1.5)
    # last interval in both axes, middle: the mean of 5, 8, 9 and 15
    assert writer.interpolate(GRID, TABLE, 5.5e-10, 5.5e-14) == pytest.approx(9.25)
    assert writer.interpolate(GRID, TABLE, 1e-9, 1e-13) == pytest.approx(15.0)
    with pytest.raises(ValueError, match="outside"):
        writer.interpolate(GRID, TABLE, 2e-9, 1e-14)


def small_case() -> Characterised:
    cell = cells.Cell("nand2_x", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), "Y", "(!A) | (!B)",
                      3.75, cells.arcs(("A", "B"), "(!A) | (!B)"))
    tables = {arc: Tables(TABLE * 1e-11, TABLE * 1.2e-11, TABLE * 2e-11, TABLE * 1.5e-11, TABLE * 1e-15,
                          TABLE * -1e-16, {"rise": arc.states[0], "fall": arc.states[0]}) for arc in cell.arcs}
    leakage = [({"A": a, "B": b}, (1 + a + 2 * b) * 1e-10) for a in (0, 1) for b in (0, 1)]
    return Characterised(cell, HOT, GRID, tables, {"A": (2e-15, 2.1e-15), "B": (2.2e-15, 2.3e-15)}, leakage)


def test_written_library_is_read_by_opensta_and_yosys(tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(writer.library(HOT, [small_case()], "test library\nsecond line"))
    text = path.read_text()
    assert text.startswith("/*\n * test library")
    assert 'cell_rise ("delay_3x3_' in text and 'timing_sense : "negative_unate";' in text
    assert "nom_temperature : 150;" in text and 'when : "A&!B";' in text

    # both tools read it with no warning
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nreport_lib_cell sky130_fd_sc_hd__nand2_x\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    print(sta.stdout[-800:], sta.stderr[-800:])
    assert sta.returncode == 0 and "Warning" not in sta.stdout + sta.stderr and "Error" not in sta.stdout + sta.stderr
    yosys = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=60)
    print(yosys.stdout[-800:], yosys.stderr[-800:])
    assert yosys.returncode == 0 and "Warning" not in yosys.stdout + yosys.stderr


def test_garbled_liberty_is_refused_by_opensta(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(writer.library(HOT, [small_case()], "test").replace("cell_fall (", "cell_fall ((", 1))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    sta = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=60)
    assert "Error" in sta.stdout + sta.stderr or sta.returncode != 0
    with pytest.raises(ValueError, match="no cell"):
        writer.library(HOT, [], "test")


def _one_edge(slew: float, load: float, build) -> dict[str, float]:
    """One inverter, its input falling, in a deck of its own under the default integration with
    1 ps steps."""
    ramp = characterise.ramp(slew)
    start = 0.5e-9
    text = "\n".join([
        "* lean-trace test one inverter edge", spice.model_lines(HOT.process, HOT.temp),
        kit_cells.netlist("inv_1"),
        "vpwr vpwr 0 dc 1.8", f"vin a 0 pwl(0 1.8 {start:.6g} 1.8 {start + ramp:.6g} 0)",
        "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", f"c1 y 0 {load:.6g}",
        f".tran 1p {start + ramp + 5e-9:.6g} 0 1p",
        ".measure tran rise trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1",
        ".measure tran slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1", ".end"])
    return spice.run(spice.Deck("liberty test one edge", text, measures=("rise", "slew")), build).measures


def test_one_delay_against_a_second_ngspice_run(build):
    cell = cells.cell("inv_1")
    grid = flow.grid_of(cell, HOT)
    found = characterise.characterise(cell, HOT, grid, build)
    tables = found.arcs[cell.arcs[0]]

    # a fast input, and the slowest input into the smallest load, where a fast output follows a slow ramp
    for i, j in ((2, 3), (len(grid.slews) - 1, 0)):
        slew, load = grid.slews[i], grid.loads[j]
        second = _one_edge(slew, load, build)
        print(f"inv_1 at {HOT.name}, {slew * 1e12:.4g} ps and {load * 1e15:.4g} fF: table delay "
              f"{tables.cell_rise[i, j] * 1e12:.3f} ps, slew {tables.rise_transition[i, j] * 1e12:.3f} ps; "
              f"second run {second['rise'] * 1e12:.3f} and {second['slew'] * 1e12:.3f} ps")
        assert tables.cell_rise[i, j] == pytest.approx(second["rise"], rel=0.01, abs=0.2e-12)
        assert tables.rise_transition[i, j] == pytest.approx(second["slew"], rel=0.01, abs=0.2e-12)

    # The pin capacitance against a second pair of runs: the first finds the output's crossing, the
    # second integrates the input's current up to it. Rise and fall differ by 12% here, so a swap
    # fails too.
    rise, fall = found.capacitance["A"]
    second_rise = _charge_per_volt(True, characterise.capacitance_slew(grid), grid.loads[0], build)
    second_fall = _charge_per_volt(False, characterise.capacitance_slew(grid), grid.loads[0], build)
    print(f"inv_1 A at {HOT.name}: Liberty rise {rise * 1e15:.4f} fF, fall {fall * 1e15:.4f} fF; second runs "
          f"{second_rise * 1e15:.4f} and {second_fall * 1e15:.4f} fF")
    assert rise == pytest.approx(second_rise, rel=0.01)
    assert fall == pytest.approx(second_fall, rel=0.01)
    assert abs(rise / fall - 1) > 0.03


def _charge_per_volt(rising: bool, slew: float, load: float, build) -> float:
    """The charge into inv_1's input from the start of one edge to the output's 50% crossing, over
    the input's swing by then: two decks of one inverter with 1 ps steps."""
    ramp = characterise.ramp(slew)
    start = 0.5e-9
    low, high = (0.0, 1.8) if rising else (1.8, 0.0)
    out = "fall" if rising else "rise"

    def run(measures: list[str], names: tuple[str, ...]) -> dict[str, float]:
        text = "\n".join([
            "* lean-trace test one inverter input charge", spice.model_lines(HOT.process, HOT.temp),
            kit_cells.netlist("inv_1"),
            "vpwr vpwr 0 dc 1.8", f"vin a 0 pwl(0 {low} {start:.6g} {low} {start + ramp:.6g} {high})",
            "x1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_1", f"c1 y 0 {load:.6g}",
            f".tran 1p {start + ramp + 5e-9:.6g} 0 1p", *measures, ".end"])
        return spice.run(spice.Deck("liberty test input charge", text, measures=names), build).measures

    crossing = run([f".measure tran tc when v(y)=0.9 {out}=1"], ("tc",))["tc"]
    found = run([f".measure tran q integ i(vin) from={start:.6g} to={crossing:.9g}",
                 f".measure tran v find v(a) at={crossing:.9g}"], ("q", "v"))
    return abs(found["q"]) / abs(found["v"] - low)


def test_report_gives_signoff_items_the_slowest_states_and_the_second_route(tmp_path):
    found = small_case()
    written = [flow.Written(HOT, tmp_path / "x.lib", ["nand2_x"], ["mux2_1"])]
    routes = [flow.Route(HOT.name, "inv_2", "rise", 5e-11, 1e-14, 1.1e-11, 1.0e-11),
              flow.Route(HOT.name, "inv_2", "fall", 5e-11, 1e-14, 0.97e-11, 1.0e-11)]
    report = {"verdict": "SIGNOFF PASS", "figures": {"kit_median_error_tt_025C_1v80_pct": 9.1},
              "checks": {"arcs": {"items": [{"name": f"nand2_x/{HOT.name}", "status": "pass"},
                                            {"name": "nand2_x/tt_025C_1v80", "status": "fail", "text": "7%"}]}}}
    text = flow.markdown({("nand2_x", HOT.name): found}, written, routes, report, tmp_path / "report.json",
                         "lean-trace liberty", "2026-12-23")
    print(text)
    assert f"| {HOT.name} | nand2_x | mux2_1 |" in text
    assert f"| {HOT.name} | arcs | 1 of 1 passed |" in text
    assert "worst is 10.0% (inv_2" in text
    assert "kit_median_error_tt_025C_1v80_pct | 9.1" in text
    unjudged = flow.markdown({}, written, [], None, tmp_path / "none.json", "lean-trace liberty", "2026-12-23")
    assert "signoff has not judged these files" in unjudged


def test_timing_deck_holds_a_circuit_a_grid_point_with_its_own_ramp(monkeypatch):
    cell = cells.cell("nor2_1")
    grid = Grid((1e-11, 6e-11), (1e-15, 1e-14))
    assert characterise.deck_slews(cell, grid) == [(1e-11, 6e-11)]
    deck, found = characterise.timing_deck(cell, HOT, grid, (1e-11, 6e-11))
    assert len(found) == 2 * 4
    instances = [line for line in deck.text.splitlines() if line.startswith("x")]
    assert len(instances) == 8 and not any("m=" in line for line in instances)
    assert characterise.ramp(6e-11) == pytest.approx(1e-10)

    # B held low for the A arc, the ramp's 20 to 80% time the input transition
    assert "x1 in1 0 0 0 vdd1 vdd1 out1 sky130_fd_sc_hd__nor2_1" in deck.text
    assert f"vin3 in3 0 pwl(0 0 1e-10 0 {1e-10 + 1e-10:.6g} 1.8" in deck.text
    assert ".save v(in1) v(out1) i(vdd1)" in deck.text
    assert ".option klu method=gear" in deck.text

    # a deck a transition once two would pass the transistor bound, numbered over the whole grid
    monkeypatch.setattr(characterise, "DECK_TRANSISTORS", 2 * 2 * 4)
    assert characterise.deck_slews(cell, grid) == [(1e-11,), (6e-11,)]
    second, found = characterise.timing_deck(cell, HOT, grid, (6e-11,))
    assert [point.number for point in found] == [3, 4, 7, 8]
    assert "x3 in3 0 0 0 vdd3 vdd3 out3 sky130_fd_sc_hd__nor2_1" in second.text and "x1 " not in second.text
    with pytest.raises(characterise.CharacteriseError, match="not one deck's group"):
        characterise.timing_deck(cell, HOT, grid, (1e-11, 6e-11))


@pytest.mark.parametrize("slews, nearest", [((1e-10, 2.5e-10, 4e-10), 2.5e-10), ((1e-10, 2e-10, 3e-10), 3e-10),
                                             ((5e-10, 1e-9), 5e-10), ((1e-11, 2e-11), 2e-11)])
def test_capacitance_slew_is_the_nearest_on_the_grid(slews, nearest):
    assert characterise.capacitance_slew(Grid(slews, (1e-15,))) == nearest


def test_capacitance_is_read_up_to_the_output_crossing():
    cell = cells.cell("inv_1")
    grid = Grid((1e-11, 2.823e-10), (1e-15, 1e-14))
    deck, found = characterise.timing_deck(cell, HOT, grid, grid.slews)
    chosen = next(point.number for point in found if point.slew == 2.823e-10 and point.load == 1e-15)
    first, second, _ = characterise._edges(cell, grid, grid.slews)
    assert f"fq{chosen} 0 q{chosen} vin{chosen} 1" in deck.text
    assert f".measure tran qs1_{chosen} find v(q{chosen}) at={first:.6g}" in deck.text
    assert f".measure tran qs2_{chosen} find v(q{chosen}) at={second:.6g}" in deck.text
    # the output falls on the rising input and rises on the falling one
    assert f".measure tran qc1_{chosen} find v(q{chosen}) when v(out{chosen})=0.9 fall=1" in deck.text
    assert f".measure tran vc2_{chosen} find v(in{chosen}) when v(out{chosen})=0.9 rise=1" in deck.text
    assert sum(line.startswith(".measure tran qc1_") for line in deck.text.splitlines()) == 1
    assert f"v(q{chosen})" in deck.text and "v(q1)" not in deck.text.replace(f"v(q{chosen})", "")

    # 1.8 fC into the rising input by its 1.2 V, and 1.4 fC out of the falling one by its 0.4 V, on
    # the 1 fF integrator
    values = {}
    for k in (point.number for point in found):
        values.update({f"d1_{k}": 1e-11, f"d2_{k}": 1e-11, f"t1_{k}": 1e-11, f"t2_{k}": 1e-11,
                       f"e1_{k}": -1e-15, f"e2_{k}": -1e-15, f"l1_{k}": -1e-10, f"l2_{k}": -1e-10,
                       f"s1_{k}": 0.01, f"s2_{k}": 1.79})
    values.update({f"qs1_{chosen}": 0.2, f"qc1_{chosen}": -1.6, f"vc1_{chosen}": 1.2,
                   f"qs2_{chosen}": -1.6, f"qc2_{chosen}": -0.2, f"vc2_{chosen}": 0.4})
    _, capacitance = characterise.tables_from(cell, HOT, grid, found, values, "test")
    print(f"inv_1 A: rise {capacitance['A'][0] * 1e15:.3f} fF, fall {capacitance['A'][1] * 1e15:.3f} fF")
    assert capacitance["A"] == pytest.approx((1.5e-15, 1.0e-15))

    # the input at its full swing by the crossing is read; just past it, or at none, fails
    _, full = characterise.tables_from(cell, HOT, grid, found, {**values, f"vc1_{chosen}": 1.8}, "test")
    assert full["A"][0] == pytest.approx(1.0e-15)
    for name, value in ((f"vc1_{chosen}", 1.8 * 1.001), (f"vc2_{chosen}", 1.8), (f"vc2_{chosen}", -0.002)):
        with pytest.raises(characterise.CharacteriseError, match="outside 0 to 1.8 V"):
            characterise.tables_from(cell, HOT, grid, found, {**values, name: value}, "test")

    # a missing charge, and a charge of the wrong sign
    with pytest.raises(characterise.CharacteriseError, match="no capacitance measurement"):
        characterise.tables_from(cell, HOT, grid, found, {k: v for k, v in values.items() if k != f"qc1_{chosen}"},
                                 "test")
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.tables_from(cell, HOT, grid, found, {k: v for k, v in values.items() if k != f"qs2_{chosen}"},
                                 "test")
    with pytest.raises(characterise.CharacteriseError, match="must be positive"):
        characterise.tables_from(cell, HOT, grid, found, {**values, f"qc2_{chosen}": -3.0}, "test")


def test_unsettled_output_fails(tmp_path):
    cell = cells.cell("inv_1")
    grid = Grid((1e-11,), (1e-15,))
    _, found = characterise.timing_deck(cell, HOT, grid, (1e-11,))
    values = {"d1_1": 1e-11, "d2_1": 1e-11, "t1_1": 1e-11, "t2_1": 1e-11, "e1_1": -1e-15, "e2_1": -1e-15,
              "l1_1": -1e-10, "l2_1": -1e-10, "s1_1": 0.01, "s2_1": 1.79, "qs1_1": 0.0, "qc1_1": -4.0,
              "vc1_1": 1.0, "qs2_1": -4.0, "qc2_1": 0.0, "vc2_1": 0.8}
    characterise.tables_from(cell, HOT, grid, found, values, "test")
    with pytest.raises(characterise.CharacteriseError, match="does not settle"):
        characterise.tables_from(cell, HOT, grid, found, {**values, "s1_1": 0.19}, "test")
    with pytest.raises(characterise.CharacteriseError, match="missing"):
        characterise.tables_from(cell, HOT, grid, found, {k: v for k, v in values.items() if k != "t2_1"}, "test")


def test_side_states_are_written_and_read_back(tmp_path):
    path = tmp_path / flow.SIDE_STATES
    path.write_text(flow.side_states([small_case()], "test library"))
    found = flow.read_side_states(path)
    assert found["sky130_fd_sc_hd__nand2_x"]["A"]["negative_unate"] == {"rise": {"B": 1}, "fall": {"B": 1}}

    # missing, garbled and a level that is no rail
    with pytest.raises(flow.FlowError, match="no side states"):
        flow.read_side_states(tmp_path / "none.json")
    path.write_text("{")
    with pytest.raises(flow.FlowError, match="side_states.json"):
        flow.read_side_states(path)
    path.write_text('{"c": {"A": {"negative_unate": {"rise": {"B": 2}, "fall": {"B": 1}}}}}')
    with pytest.raises(flow.FlowError, match="rise and fall states"):
        flow.read_side_states(path)


def test_decks_measure_at_the_kit_thresholds(tmp_path):
    flow.check_thresholds()

    # a kit header with another delay threshold
    text = kit_liberty._open(None).read_text()
    assert "input_threshold_pct_rise : 50.000000000;" in text
    path = tmp_path / "other.lib"
    path.write_text(text.replace("input_threshold_pct_rise : 50.000000000;", "input_threshold_pct_rise : 40.0;", 1))
    with pytest.raises(flow.FlowError, match="thresholds"):
        flow.check_thresholds(path)
