"""OpenSTA driver and wire delays"""

from pathlib import Path

import pytest

from leantrace import spice
from leantrace.drivers import drivers
from leantrace.drivers.drivers import Driver
from leantrace.sta import check as spef_check, liberty as kit_liberty, runner
from leantrace.sta.runner import StaError
from leantrace.rc import technology, trees
from leantrace.wires import sta

CASES = Path(__file__).parent / "cases" / "sta"

# made with: python -m leantrace.wires.sta point inv_2 branch3 300 --log tests/cases/sta/inv_2_branch3_300um.txt
CAPTURE = CASES / "inv_2_branch3_300um.txt"
INV_2 = drivers.driver("inv_2")


def captured_lines():
    return CAPTURE.read_text().splitlines()


def parse_capture(lines):
    return sta.parse("\n".join(lines) + "\n", INV_2, "branch3", 300.0)


def without_section(lines, marker, occurrence=0):
    """The lines with one section, from its marker to the next marker, cut out."""
    starts = [number for number, line in enumerate(lines) if line == marker]
    start = starts[occurrence]
    end = next(number for number in range(start + 1, len(lines)) if lines[number].startswith(sta.MARK))
    return lines[:start] + lines[end:]


def replaced(lines, old, new, occurrence=0):
    hits = [number for number, line in enumerate(lines) if old in line]
    changed = list(lines)
    changed[hits[occurrence]] = changed[hits[occurrence]].replace(old, new)
    return changed


@pytest.fixture
def fresh_version():
    # clear the cached version on both sides so a faked PATH is seen and then forgotten
    runner.sta_version.cache_clear()
    yield
    runner.sta_version.cache_clear()


# netlists

def test_netlists_use_the_kit_pins(build):
    layer = technology.read()
    for tree in trees.SHAPES:
        net = trees.build(tree, 100.0, layer.ohm_per_um, layer.farad_per_um)
        for drv in drivers.DRIVERS:
            text = sta.netlist(net, drv)
            assert f"{drv.cell} drv (.{drv.input}(in)" in text
            assert f".{drv.output}({tree}));" in text
            for sink in net.sinks:
                assert f"{sink.instance} (.A({tree})" in text
    print(sta.netlist(trees.build("branch3", 100.0, layer.ohm_per_um, layer.farad_per_um), drivers.driver("mux2_1")))
    assert kit_liberty.cell_pins("sky130_fd_sc_hd__a21oi_1") == {"A1": "input", "A2": "input", "B1": "input", "Y": "output"}
    assert kit_liberty.cell_pins("sky130_fd_sc_hd__buf_8") == {"A": "input", "X": "output"}


@pytest.mark.parametrize("drv, error, message", [
    (Driver("sky130_fd_sc_hd__inv_2", "A", "X"), StaError, "outputs"),
    (Driver("sky130_fd_sc_hd__nand3_2", "A", "Y", (("B", 1),)), StaError, "ties"),
    (Driver("sky130_fd_sc_hd__mux2_1", "A0", "X", (("S", 0), ("A1", 2))), StaError, "must be 0 or 1"),
    (Driver("sky130_fd_sc_hd__inv_9", "A", "Y"), kit_liberty.LibertyError, "no cell"),
])
def test_netlist_refuses_pins_the_kit_lacks(build, drv, error, message):
    net = trees.build("line20", 100.0, 1.0, 1e-16)
    with pytest.raises(error, match=message) as failure:
        sta.netlist(net, drv)
    print(f"{drv.cell}: {failure.value}")


# parser on the captured run

def test_parse_capture():
    rows = parse_capture(captured_lines())
    assert [(row.input_slew_ps, row.edge) for row in rows] == [
        (slew, edge) for slew in sta.SLEWS_PS for edge in sta.EDGES]
    for row in rows:
        print(f"{row.edge} {row.input_slew_ps:g} ps: delay {row.delay_ps:.3f} ps, slew {row.slew_ps:.3f} ps, "
              f"Ceff {row.ceff_ff:.3f} fF, " + ", ".join(f"{s.sink} {s.wire_ps:.3f}/{s.arrival_ps:.3f} ps" for s in row.sinks))
        assert [sink.sink for sink in row.sinks] == ["sink1", "sink2", "sink3"]
        for sink in row.sinks:
            assert sink.arrival_ps == pytest.approx(row.delay_ps + sink.wire_ps, abs=2e-3)
            assert sink.wire_ps > 0
        assert 0 < row.ceff_ff <= row.c_near_ff + row.c_far_ff + 1e-3

    # first row read off the capture by eye
    first = rows[0]
    assert (first.delay_ps, first.slew_ps, first.ceff_ff) == pytest.approx((76.912, 73.209, 31.070))
    assert first.sinks[2].wire_ps == pytest.approx(79.535 - 76.912)


def test_parse_fails_on_an_unknown_line():
    lines = replaced(captured_lines(), "Path Group: unconstrained", "Path Group: unconstrained\nClock skew 0.1", 3)
    with pytest.raises(StaError, match="does not know") as failure:
        parse_capture(lines)
    print(failure.value)
    assert "Clock skew 0.1" in str(failure.value)


def test_parse_fails_on_a_warning_line():
    lines = captured_lines()
    lines.insert(2, "Warning 1650: branch3.spef line 26, net ghost not found.")
    with pytest.raises(StaError, match="warned") as failure:
        parse_capture(lines)
    print(failure.value)


@pytest.mark.parametrize("marker, occurrence", [
    ("lean-trace: path fall sink2", 1),
    ("lean-trace: dcalc", 2),
    ("lean-trace: units", 0),
])
def test_parse_fails_on_a_missing_section(marker, occurrence):
    with pytest.raises(StaError, match="incomplete") as failure:
        parse_capture(without_section(captured_lines(), marker, occurrence))
    print(f"without {marker}: {failure.value}")


def test_parse_fails_on_a_cut_run_or_another_point():
    lines = captured_lines()
    with pytest.raises(StaError, match="did not finish"):
        parse_capture(lines[:-1])
    with pytest.raises(StaError, match="expected sky130_fd_sc_hd__inv_2 branch3 1000"):
        sta.parse(CAPTURE.read_text(), INV_2, "branch3", 1000.0)
    with pytest.raises(StaError, match="no section for input slew 50 ps"):
        sta.parse("", INV_2, "branch3", 300.0)
    with pytest.raises(StaError, match="incomplete"):
        sta.parse(CAPTURE.read_text(), INV_2, "branch3", 300.0, slews_ps=(50.0, 150.0, 400.0, 1000.0))


def test_parse_fails_on_a_swapped_edge():
    lines = replaced(captured_lines(), "A ^ -> Y v", "A ^ -> Y ^")
    with pytest.raises(StaError, match="negative_unate arc for input rise gives output rise") as failure:
        parse_capture(lines)
    print(failure.value)


@pytest.mark.parametrize("printed, passes", [
    ("0.076913", True), ("0.076911", True),
    ("0.076914", False), ("0.076910", False),
])
def test_arc_delay_agreement_limit(printed, passes):
    # report_dcalc prints 0.076912 ns for this arc; the path must print the same to one digit
    lines = replaced(captured_lines(), "0.076912    0.076912 v drv/Y", f"{printed}    0.076912 v drv/Y")
    print(f"path arc delay {printed} ns against report_dcalc 0.076912 ns, expected to pass: {passes}")
    if passes:
        parse_capture(lines)
    else:
        with pytest.raises(StaError, match="disagree"):
            parse_capture(lines)


def test_capture_matches_sta_now(build):
    live = sta.run_point(INV_2, "branch3", 300.0)
    kept = parse_capture(captured_lines())
    print(f"live {live[0].delay_ps:.3f} ps, captured {kept[0].delay_ps:.3f} ps")
    assert live == kept


# runs and tables

def test_table_reports_progress_and_renders(build, capsys):
    rows = sta.table(["line20"], [100.0], [drivers.driver("a21oi_1")], slews_ps=(150.0,))
    progress = capsys.readouterr().err
    print(progress)
    assert "sta 1/1: a21oi_1 line20 100 um" in progress
    assert [row.edge for row in rows] == ["rise", "fall"]

    text = sta.markdown(rows)
    print(text)
    assert "sky130_fd_sc_hd__tt_025C_1v80" in text and "25 C" in text
    assert sum(line.startswith("| a21oi_1 |") for line in text.splitlines()) == 2

    with pytest.raises(StaError, match="no rows"):
        sta.markdown([])
    with pytest.raises(StaError, match="holds no"):
        sta.table([], [100.0])


def test_run_point_into_a_relative_folder(build, tmp_path, monkeypatch):
    # lean-trace wires passes a folder under --out, which make test gives as a relative path
    monkeypatch.chdir(tmp_path)
    rows = sta.run_point(drivers.driver("inv_2"), "line20", 100.0, (150.0,), folder=Path("out") / "inv_2")
    print(f"{len(rows)} rows; files {sorted(path.name for path in (tmp_path / 'out' / 'inv_2').iterdir())}")
    assert [row.edge for row in rows] == ["rise", "fall"]
    assert (tmp_path / "out" / "inv_2" / "line20.spef").is_file()
    assert (tmp_path / "out" / "inv_2" / "line20.v").is_file()


def test_markdown_has_a_line_per_sink():
    text = sta.markdown(parse_capture(captured_lines()))
    assert sum(line.startswith("| inv_2 | branch3 | 300 |") for line in text.splitlines()) == 18


def test_missing_sta_fails(build, fresh_version, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="not on PATH"):
        sta.run_point(INV_2, "line20", 100.0)


def test_missing_liberty_fails(build, monkeypatch):
    monkeypatch.setattr(kit_liberty, "LIBERTY", "sky130A/libs.ref/sky130_fd_sc_hd/lib/missing.lib")
    with pytest.raises(kit_liberty.LibertyError, match="no Liberty file at .*missing.lib") as failure:
        sta.run_point(INV_2, "line20", 100.0)
    print(failure.value)


def test_other_sta_version_fails(fresh_version, monkeypatch):
    monkeypatch.setattr(runner, "VERSION", "9.9.9")
    with pytest.raises(StaError, match="reads the output of 9.9.9"):
        runner.sta_version()


def test_hung_or_failed_sta_fails(build):
    build.mkdir(parents=True)
    hung = build / "hung.tcl"
    hung.write_text("while {1} {}\n")
    with pytest.raises(StaError, match="did not finish in 1 s"):
        runner.run_sta(hung, timeout=1.0)
    failed = build / "failed.tcl"
    failed.write_text("exit 3\n")
    with pytest.raises(StaError, match="status 3"):
        runner.run_sta(failed)


# hand check against the Liberty table

def bilinear(x, y, xs, ys, table):
    (x0, x1), (y0, y1) = xs, ys
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * table[0][0] + (1 - u) * v * table[0][1]
            + u * (1 - v) * table[1][0] + u * v * table[1][1])


def test_inv_2_arc_against_the_liberty_table(build):
    # met1 from the technology LEF, 100 um at minimum width: area and both edges, in pF
    wire_pf = (2.57784e-5 * 0.14 + 2 * 4.0567e-5) * 100.0
    layer = technology.read()
    assert trees.build("line20", 100.0, layer.ohm_per_um, layer.farad_per_um).total_capacitance \
        == pytest.approx(wire_pf * 1e-12, rel=1e-6)

    # inv_1 pin A, and the corners of the inv_2 A to Y tables around 0.15 ns and 10.7 fF
    sink_fall_pf, sink_rise_pf = 0.0022140, 0.0023900
    slews = (0.1224740, 0.2823110)
    loads = (0.0043595800, 0.0128730000)
    cell_fall = ((0.0439276, 0.0689207), (0.0559354, 0.0961932))
    cell_rise = ((0.0750599, 0.1075488), (0.1145327, 0.1673453))
    text = kit_liberty.kit().read_text()
    block = text[text.index('cell ("sky130_fd_sc_hd__inv_2")'):text.index('cell ("sky130_fd_sc_hd__inv_4")')]
    assert '"0.0248258000, 0.0307580000, 0.0439276000, 0.0689207000,' in block
    assert '"0.0262075000, 0.0354142000, 0.0559354000, 0.0961932000,' in block
    assert '"0.0498930000, 0.0577606000, 0.0750599000, 0.1075488000,' in block
    assert '"0.0744968000, 0.0868541000, 0.1145327000, 0.1673453000,' in block

    # a rising input gives a falling output, which is cell_fall, and the other way round
    hand = {
        "rise": bilinear(0.15, wire_pf + sink_fall_pf, slews, loads, cell_fall) * 1e3,
        "fall": bilinear(0.15, wire_pf + sink_rise_pf, slews, loads, cell_rise) * 1e3,
    }
    rows = {row.edge: row for row in sta.run_point(INV_2, "line20", 100.0, slews_ps=(150.0,))}

    # OpenSTA looks the table up at the effective capacitance, a little below the total, so the two
    # agree to about 1%; 10% still catches a factor of 2 or a swapped edge
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        row = rows[edge]
        print(f"input {edge}: OpenSTA {row.delay_ps:.2f} ps at Ceff {row.ceff_ff:.3f} fF, "
              f"by hand {hand[edge]:.2f} ps at {(wire_pf + (sink_fall_pf if edge == 'rise' else sink_rise_pf)) * 1e3:.3f} fF, "
              f"swapped edge {hand[other]:.2f} ps")
        assert row.delay_ps == pytest.approx(hand[edge], rel=0.10)
        assert row.delay_ps != pytest.approx(hand[other], rel=0.10)
        assert row.delay_ps != pytest.approx(2 * hand[edge], rel=0.10)


# SPEF check

def written_designs():
    layer = technology.read()
    paths = []
    for drv, tree in ((INV_2, "line20"), (drivers.driver("a21oi_1"), "branch3"), (drivers.driver("clkbuf_4"), "line_buf8")):
        net = trees.build(tree, 300.0, layer.ohm_per_um, layer.farad_per_um)
        paths.append(sta.write_design(net, drv, spice.build_dir() / "designs" / drv.name)[1])
    return paths


def test_check_passes_written_spefs(build):
    paths = written_designs()
    assert spef_check.check(paths) == paths
    print(f"sta read {len(paths)} SPEF files cleanly")


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("\n5 line20:4 ", "\n5 ghost:4 "), "net ghost not found"),
    (lambda text: text.replace("*R_UNIT 1 OHM\n", ""), "syntax error"),
    (lambda text: text.replace("*I sink1:A I", "*I sink1:B I"), "pin sink1:B not found"),
])
def test_check_fails_on_a_garbled_spef(build, garble, message):
    good = written_designs()[0]
    bad = good.parent / "garbled" / good.name
    bad.parent.mkdir()
    bad.write_text(garble(good.read_text()))
    bad.with_suffix(".v").write_text(good.with_suffix(".v").read_text())
    with pytest.raises(StaError, match=message) as failure:
        spef_check.check([good, bad])
    print(failure.value)
    assert str(bad) in str(failure.value) and f"{good}:" not in str(failure.value)


def test_check_fails_without_a_netlist_or_any_spef(build):
    good = written_designs()[0]
    lonely = good.parent / "lonely.spef"
    lonely.write_text(good.read_text())
    with pytest.raises(StaError, match="no netlist lonely.v"):
        spef_check.check([lonely])
    with pytest.raises(StaError, match="no SPEF to check"):
        spef_check.check([])


def test_check_output_with_a_partial_net_fails():
    # the annotation report of sta 3.1.0 for a *CAP entry on a node no net holds, less its warnings
    output = ("lean-trace: annotation\nFound 2 unannotated drivers.\n in\n sink1/Y\n"
              "Found 1 partially unannotated drivers.\n drv/Y\n  sink1/A\nlean-trace: end\n")
    problems = spef_check._check_output(output)
    print(problems)
    assert problems == ["parasitics reach only part of the net of drv/Y"]
    assert spef_check._check_output(output.replace("Found 1 partially", "Found 0 partially").replace(" drv/Y\n  sink1/A\n", "")) == []


# faults in trees.py found while writing the SPEF check

def test_tree_refuses_a_nan_resistance():
    with pytest.raises(trees.TreeError):
        trees.RCTree("net", ["0", "1"], [-1, 0], [0.0, float("nan")], [0.0, 1e-15])


def test_build_refuses_an_infinite_length():
    with pytest.raises(trees.TreeError):
        trees.build("line20", float("inf"), 1.0, 1e-16)


def test_check_catches_a_nan_in_a_written_spef(build, tmp_path):
    net = trees.build("line20", 100.0, 0.9, 1e-16)
    _, parasitics = sta.write_design(net, INV_2, spice.build_dir() / "nan")
    # a resistance the writer can no longer produce, put in by hand
    parasitics.write_text(parasitics.read_text().replace("*RES\n1 drv:Y line20:1 4.5", "*RES\n1 drv:Y line20:1 nan"))
    assert " nan" in parasitics.read_text()
    with pytest.raises(StaError) as failure:
        spef_check.check([parasitics])
    print(failure.value)
