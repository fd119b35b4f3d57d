"""Wire moment, reduction and response tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from leantrace import spice
from leantrace.sta.liberty import Thresholds
from leantrace.waveform import Waveform
from leantrace.rc import moments, response, technology, trees
from leantrace.rc.moments import PiModel

CASES = Path(__file__).parent / "cases" / "wires"
LN2 = math.log(2)

# met1 rounded to three figures, as in line20_2000um_step.sp
OHM_PER_UM = 0.893
FARAD_PER_UM = 0.0848e-15
DRIVE_OHM = 1500.0
HALF = 0.5


def chain(resistance, capacitance):
    """A line from the root, one resistance into each later node."""
    names = [str(node) for node in range(len(capacitance))]
    return trees.RCTree("chain", names, list(range(-1, len(capacitance) - 1)), [0.0, *resistance], capacitance)


def sink_times(tree, source, vdd):
    """Pin 50% time, then each sink's 50% time through the pi path, D2M and Elmore."""
    half = vdd * HALF
    pin = response.pi_pin(source, DRIVE_OHM, moments.pi_model(tree))
    pin_time = pin.crossing(half)
    table = moments.transfer_moments(tree)
    times = {}
    for sink in tree.sinks:
        m1, m2, m3 = table[:, sink.node]
        times[sink.name, "pi"] = response.through(pin, moments.two_pole(m1, m2, m3)).crossing(half)
        wave, pure_delay = response.lognormal(pin, m1, m2)
        assert not pure_delay
        times[sink.name, "d2m"] = wave.crossing(half)
        times[sink.name, "elmore"] = pin_time + m1
    return pin_time, times


# the one tree builder

def test_capped_spans():
    for length, span in ((100.0, trees.Span(4, 25.0)), (60.0, trees.Span(3, 20.0)), (10.0, trees.Span(1, 10.0))):
        print(f"{length:g} um at most 25 um a segment: {trees.capped(length, 25.0)}")
        assert trees.capped(length, 25.0) == span


def test_study_tree_is_grown_by_spans():
    # branch3 holds a trunk of 8 segments and branches of 4, 8 and 12, all of one length
    piece = 320.0 / 32
    branches = [trees.Branch(trees.Span(count, piece), f"sink{number}", trees.INV_1, "A")
                for number, count in enumerate((4, 8, 12), start=1)]
    grown = trees.grow("branch3", trees.Span(8, piece), branches, OHM_PER_UM, FARAD_PER_UM, length_um=320.0)
    built = trees.build("branch3", 320.0, OHM_PER_UM, FARAD_PER_UM)
    print(f"branch3: {len(built.names)} nodes, sinks at {[sink.node for sink in built.sinks]}")
    assert built.names == grown.names and built.sinks == grown.sinks
    for name in ("parent", "resistance", "capacitance"):
        assert np.array_equal(getattr(built, name), getattr(grown, name))
    assert [sink.node for sink in built.sinks] == [12, 20, 32]


# two unequal segments by hand

def test_two_segments_by_hand():
    r1, r2 = 100.0, 300.0
    c0, c1, c2 = 2e-15, 5e-15, 11e-15
    tree = chain([r1, r2], [c0, c1, c2])

    # sum Elmore along the shared path
    elmore = [0.0, r1 * (c1 + c2), r1 * (c1 + c2) + r2 * c2]
    print(f"Elmore {moments.elmore(tree)} s, by hand {elmore}")
    assert moments.elmore(tree) == pytest.approx(elmore, rel=1e-12)

    # build second moments from the same path sums
    m2 = [0.0, r1 * (c1 * elmore[1] + c2 * elmore[2]), r1 * (c1 * elmore[1] + c2 * elmore[2]) + r2 * c2 * elmore[2]]
    table = moments.transfer_moments(tree)
    assert table[1] == pytest.approx(m2, rel=1e-12)

    # weight admittance moments by m1 and m2
    y1 = c0 + c1 + c2
    y2 = -(c1 * elmore[1] + c2 * elmore[2])
    y3 = c1 * m2[1] + c2 * m2[2]
    print(f"y1 {y1:.6e}, y2 {y2:.6e}, y3 {y3:.6e}; module {moments.admittance_moments(tree)}")
    assert moments.admittance_moments(tree) == pytest.approx((y1, y2, y3), rel=1e-12)
    assert (y1, y2, y3) == pytest.approx((18e-15, -61.9e-27, 276.91e-39), rel=1e-12)

    # reduce to the pi of O'Brien and Savarino
    far = y2 ** 2 / y3
    near = y1 - far
    resistance = -y3 ** 2 / y2 ** 3
    pi = moments.pi_model(tree)
    print(f"pi near {pi.near:.6e} F, R {pi.resistance:.4f} ohm, far {pi.far:.6e} F; "
          f"by hand {near:.6e}, {resistance:.4f}, {far:.6e}")
    assert (pi.near, pi.resistance, pi.far) == pytest.approx((near, resistance, far), rel=1e-12)
    assert (near, resistance, far) == pytest.approx((4.163e-15, 323.3, 13.837e-15), rel=1e-3)


# one RC section

@pytest.mark.parametrize("resistance, capacitance", [(1000.0, 100e-15), (100.0, 100e-15)])
def test_single_section(resistance, capacitance):
    tau = resistance * capacitance
    tree = chain([resistance], [0.0, capacitance])
    m1, m2, m3 = moments.transfer_moments(tree)[:, 1]
    delay = float(moments.d2m(m1, m2))
    print(f"tau {tau * 1e12:g} ps: D2M {delay * 1e12:.9f} ps, tau ln 2 {tau * LN2 * 1e12:.9f} ps")
    assert delay == pytest.approx(tau * LN2, rel=1e-12)

    # A single pole gives m2 = m1^2, so the Pade denominator is zero and two_pole falls back.
    # Rounding can leave it a few ulps off zero instead, and then the match returns the same
    # pole with a second pole whose zero cancels it.
    poles = moments.two_pole(m1, m2, m3)
    dominant = int(np.argmax(np.abs(poles.residues)))
    others = [r / p for number, (p, r) in enumerate(zip(poles.poles, poles.residues)) if number != dominant]
    print(f"two_pole: {'fell back to one pole' if poles.one_pole else 'two poles, one cancelled'} {poles}")
    assert poles.poles[dominant] == pytest.approx(-1 / tau, rel=1e-9)
    assert poles.residues[dominant] == pytest.approx(1 / tau, rel=1e-9)
    assert all(abs(weight) < 1e-9 for weight in others)
    if resistance == 1000.0:
        assert poles.one_pole

    # pass a step through the match
    source = response.ramp(1.0, 0.0, True, 0.0, 10 * tau)
    sink = response.through(source, poles)
    found = sink.crossing(0.5) - source.crossing(0.5)
    print(f"step 50% after {found * 1e12:.6f} ps")
    assert found == pytest.approx(tau * LN2, rel=1e-6)

    # pass a ramp of T = tau / 5, whose output for t > T is 1 - (tau / T) e^(-t / tau) (e^(T / tau) - 1)
    full = tau / 5
    source = response.ramp(1.0, full, True, 0.0, 10 * tau)
    found = response.through(source, poles).crossing(0.5) - source.crossing(0.5)
    exact = tau * math.log(2 * tau * (math.exp(full / tau) - 1) / full) - full / 2
    print(f"ramp of {full * 1e12:g} ps: 50% after {found * 1e12:.6f} ps, exact {exact * 1e12:.6f} ps")
    assert found == pytest.approx(exact, rel=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_single_pole_slew(rising):
    # 20% at tau ln(1 / 0.8) and 80% at tau ln(1 / 0.2), so the slew is tau ln 4 either way
    tau = 100e-12
    source = response.ramp(1.8, 0.0, rising, 0.0, 10 * tau)
    sink = response.through(source, moments.Poles((-1 / tau,), (1 / tau,), True))
    found = response.slew(sink, 1.8, rising, Thresholds())
    print(f"{'rising' if rising else 'falling'} slew {found * 1e12:.4f} ps, tau ln 4 {tau * math.log(4) * 1e12:.4f} ps")
    assert found == pytest.approx(tau * math.log(4), rel=1e-6)


# dense uniform line against the distributed line

@pytest.mark.parametrize("segments", [20, 400])
def test_uniform_line_moments(segments):
    # Equal pi sections keep m1 exact and overstate m2 by (RC)^2 / (24 N^2), which is
    # 1 / (5 N^2) of the distributed 5 (RC)^2 / 24. m3 is off by about 0.41 / N^2.
    total_r, total_c = 1000.0, 1e-12
    tau = total_r * total_c
    if segments == 20:
        tree = trees.build("line20", 1000.0, total_r / 1000.0, total_c / 1000.0)
    else:
        piece = total_c / segments
        tree = chain([total_r / segments] * segments, [piece / 2] + [piece] * (segments - 1) + [piece / 2])
    m1, m2, m3 = moments.transfer_moments(tree)[:, -1]
    error_m2 = m2 / (5 * tau ** 2 / 24) - 1
    error_m3 = m3 / (61 * tau ** 3 / 720) - 1
    print(f"N {segments}: m1 {m1 / (tau / 2) - 1:+.2e}, m2 {error_m2:+.3e} (bound {1 / (5 * segments ** 2):.3e}), "
          f"m3 {error_m3:+.3e} (bound {0.5 / segments ** 2:.3e})")
    assert m1 == pytest.approx(tau / 2, rel=1e-12)
    assert m2 == pytest.approx(tau ** 2 * (5 * segments ** 2 + 1) / (24 * segments ** 2), rel=1e-9)
    assert 0 < error_m2 < 1.001 / (5 * segments ** 2)
    assert 0 < error_m3 < 0.5 / segments ** 2


# later ramp, later sinks

@pytest.mark.parametrize("shape", ["line20", "branch3"])
def test_ramp_delay_moves_every_sink(shape):
    tree = trees.build(shape, 300.0, OHM_PER_UM, FARAD_PER_UM)
    thresholds = Thresholds()
    full = thresholds.full_ramp(150e-12, True)
    assert full == pytest.approx(250e-12, rel=1e-12)

    results = []
    for start in (0.0, 1e-9):
        source = response.ramp(1.8, full, True, start, 2e-9)
        assert response.slew(source, 1.8, True, thresholds) == pytest.approx(150e-12, rel=1e-6)
        results.append((source.crossing(0.9), *sink_times(tree, source, 1.8)))
    (source_early, pin_early, early), (source_late, pin_late, late) = results

    assert abs(pin_late - pin_early - 1e-9) < 1e-14
    for key in early:
        moved = late[key] - early[key]
        print(f"{shape} {key[0]} {key[1]}: {(early[key] - source_early) * 1e12:.3f} ps, "
              f"moved {moved * 1e9:.12f} ns")
        assert abs(moved - 1e-9) < 1e-14
        assert (late[key] - source_late) == pytest.approx(early[key] - source_early, abs=1e-14)


# strong driver on a long line

@pytest.mark.parametrize("pin_load", [0.0, 2.3e-15])
def test_strong_driver_long_line(build, pin_load):
    # The stored deck is the bare line, so the sink pin is added as its own capacitor.
    text = (CASES / "line20_2000um_step.sp").read_text()
    if pin_load:
        text = text.replace(".tran", f"cpin n20 0 {pin_load:g}\n.tran")
    result = spice.run(spice.Deck(f"line20 2000 um step, pin {pin_load:g} F", text, measures=("tpin", "tsink")), build)
    ngspice_pin, ngspice_sink = result.measures["tpin"], result.measures["tsink"]
    if not pin_load:
        assert ngspice_pin == pytest.approx(118e-12, abs=1e-12)
        assert ngspice_sink == pytest.approx(296e-12, abs=1e-12)

    tree = trees.build("line20", 2000.0, OHM_PER_UM, FARAD_PER_UM)
    tree = tree.with_loads({tree.sinks[0].name: pin_load})
    source = response.ramp(1.0, 0.0, True, 0.0, 3e-9)
    start = source.crossing(HALF)
    pin_time, times = sink_times(tree, source, 1.0)
    name = tree.sinks[0].name
    print(f"pin load {pin_load * 1e15:g} fF: ngspice pin {ngspice_pin * 1e12:.2f} ps, sink {ngspice_sink * 1e12:.2f} ps")
    print(f"    model pin {(pin_time - start) * 1e12:.2f} ps")
    for model in ("pi", "d2m", "elmore"):
        found = times[name, model] - start
        print(f"    {model} sink {found * 1e12:.2f} ps, {100 * (found / ngspice_sink - 1):+.2f}%")
    assert pin_time - start == pytest.approx(ngspice_pin, rel=0.05)
    assert times[name, "pi"] - start == pytest.approx(ngspice_sink, rel=0.05)
    assert times[name, "d2m"] - start == pytest.approx(ngspice_sink, rel=0.05)


# two-pole limits

@pytest.mark.parametrize("m1", [0.0, -1e-12])
def test_two_pole_refuses_non_positive_m1(m1):
    with pytest.raises(moments.ReductionError) as caught:
        moments.two_pole(m1, 1e-24, 1e-36)
    print(caught.value)


def test_two_pole_accepts_small_m1():
    poles = moments.two_pole(1e-15, 1e-30, 1e-45)
    print(poles)
    assert poles.poles == pytest.approx((-1e15,))


def pade(m1, m2, m3):
    """a1 and a2 of (1 + b1 s) / (1 + a1 s + a2 s^2), matched by hand."""
    a1 = (m3 - m1 * m2) / (m2 - m1 ** 2)
    return a1, a1 * m1 - m2


# Moments in ns picked from a1 = 2 ns and a2 = 2, 1.001 or 0.999 ns^2: m2 = a1 m1 - a2 and
# m3 = a1 m2 - a2 m1 with m1 = 3 ns. a1^2 - 4 a2 is -4, -0.004 and +0.004 ns^2.
@pytest.mark.parametrize("m2, m3, real", [(4.0, 2.0, False), (4.999, 6.995, False), (5.001, 7.005, True)])
def test_two_pole_complex_poles_fall_back(m2, m3, real):
    ns = 1e-9
    m1 = 3.0
    a1, a2 = pade(m1, m2, m3)
    print(f"a1 {a1:.6f} ns, a2 {a2:.6f} ns^2, a1^2 - 4 a2 {a1 ** 2 - 4 * a2:+.4f}")
    assert a1 == pytest.approx(2.0, rel=1e-12)
    poles = moments.two_pole(m1 * ns, m2 * ns ** 2, m3 * ns ** 3)
    print(poles)
    assert poles.one_pole is not real
    if real:
        root = math.sqrt(a1 ** 2 - 4 * a2)
        hand = ((-a1 + root) / (2 * a2) / ns, (-a1 - root) / (2 * a2) / ns)
        assert poles.poles == pytest.approx(hand, rel=1e-9)
        assert sum(-r / p for p, r in zip(poles.poles, poles.residues)) == pytest.approx(1.0, rel=1e-9)
    else:
        assert poles.poles == pytest.approx((-1 / (m1 * ns),), rel=1e-12)
        assert poles.residues == pytest.approx((1 / (m1 * ns),), rel=1e-12)


@pytest.mark.parametrize("m2, m3", [(float("nan"), 1e-30), (1e-20, float("nan"))])
def test_two_pole_refuses_nan_moments(m2, m3):
    with pytest.raises(moments.ReductionError):
        print(moments.two_pole(1e-10, m2, m3))


# garbled inputs

@pytest.mark.parametrize("where", ["first", "last"])
def test_non_uniform_grid_refused(where):
    # _check_uniform measures every step against the first, so the odd step goes at each end
    time = np.linspace(0.0, 1e-9, 101)
    if where == "first":
        time[1:] += 1e-12
    else:
        time[-1] += 1e-12
    wave = Waveform(time, np.linspace(0.0, 1.8, 101))
    for name, call in [("first_order", lambda: response.first_order(wave, -1e10, 1e10)),
                       ("lognormal", lambda: response.lognormal(wave, 1e-11, 2e-22))]:
        with pytest.raises(response.ResponseError) as caught:
            call()
        print(f"odd {where} step, {name}: {caught.value}")


def test_single_sample_refused():
    wave = Waveform(np.array([0.0]), np.array([0.0]))
    with pytest.raises(response.ResponseError) as caught:
        response.first_order(wave, -1e10, 1e10)
    print(caught.value)


@pytest.mark.parametrize("pi, drive", [
    (PiModel(0.0, 300.0, 10e-15), 1500.0),
    (PiModel(10e-15, 300.0, 0.0), 1500.0),
    (PiModel(10e-15, 0.0, 10e-15), 1500.0),
    (PiModel(10e-15, 300.0, 10e-15), 0.0),
])
def test_pi_pin_refuses_zero_part(pi, drive):
    source = response.ramp(1.8, 100e-12, True, 0.0, 1e-9)
    with pytest.raises(response.ResponseError) as caught:
        response.pi_pin(source, drive, pi)
    print(caught.value)


def test_pi_model_refuses_capacitance_at_root_only():
    tree = chain([100.0], [10e-15, 0.0])
    with pytest.raises(moments.ReductionError) as caught:
        moments.pi_model(tree)
    print(caught.value)


@pytest.mark.parametrize("full, span, accepted", [(1e-10, 1e-10, False), (1e-10, 1.000001e-10, True), (-1e-12, 1e-9, False)])
def test_ramp_limits(full, span, accepted):
    if accepted:
        wave = response.ramp(1.8, full, True, 0.0, span)
        print(f"full {full:g} s in span {span:g} s: ends at {wave.volts[-1]:g} V")
        assert wave.volts[-1] == pytest.approx(1.8)
    else:
        with pytest.raises(response.ResponseError) as caught:
            response.ramp(1.8, full, True, 0.0, span)
        print(caught.value)


@pytest.mark.parametrize("share, pure_delay", [(1 - 1e-9, True), (1.001, False)])
def test_lognormal_limit(share, pure_delay):
    # D2M reaches m1 where m2 = (ln 2 m1)^2; there a pure delay of D2M stands in
    m1 = 50e-12
    m2 = (LN2 * m1) ** 2 * share
    source = response.ramp(1.8, 0.0, True, 0.0, 1e-9)
    wave, flag = response.lognormal(source, m1, m2)
    found = wave.crossing(0.9) - source.crossing(0.9)
    print(f"m2 at {share:.9f} of the limit: pure delay {flag}, 50% after {found * 1e12:.4f} ps, "
          f"D2M {float(moments.d2m(m1, m2)) * 1e12:.4f} ps")
    assert flag is pure_delay
    step = 1e-9 / response.SAMPLES
    if pure_delay:
        assert found == pytest.approx(float(moments.d2m(m1, m2)), abs=step)


def test_lognormal_step_lands_on_d2m():
    # A step convolved with the lognormal crosses 50% at its median, D2M.
    m1 = 50e-12
    m2 = (LN2 * m1) ** 2 * 1.5
    source = response.ramp(1.8, 0.0, True, 0.0, 1e-9, samples=1000)
    wave, _ = response.lognormal(source, m1, m2)
    found = wave.crossing(0.9) - source.crossing(0.9)
    print(f"50% after {found * 1e12:.4f} ps, D2M {float(moments.d2m(m1, m2)) * 1e12:.4f} ps, sample 1 ps")
    assert found == pytest.approx(float(moments.d2m(m1, m2)), abs=0.1e-12)


@pytest.mark.parametrize("m2", [0.0, -1e-20])
def test_d2m_refuses_non_positive_m2(m2):
    with pytest.raises(moments.ReductionError), np.errstate(all="ignore"):
        print(moments.d2m(1e-10, m2))


# met1 from the technology LEF

def test_lef_met1_by_hand():
    layer = technology.read(CASES / "met1.lef")
    print(f"{layer}: {layer.ohm_per_um:g} ohm/um, {layer.farad_per_um * 1e15:g} fF/um")
    assert layer.width_um == 0.2 and layer.ohm_per_square == 0.1
    assert layer.ohm_per_um == pytest.approx(0.1 / 0.2, rel=1e-12)
    assert layer.farad_per_um == pytest.approx((30e-6 * 0.2 + 2 * 40e-6) * 1e-12, rel=1e-12)


@pytest.mark.parametrize("name", ["met1_no_edge.lef", "met1_edge_comment.lef"])
def test_lef_without_edge_capacitance_refused(name):
    with pytest.raises(technology.TechnologyError) as caught:
        technology.read(CASES / name)
    print(caught.value)
    assert "EDGECAPACITANCE" in str(caught.value) and name in str(caught.value)


def test_lef_without_met1_refused(tmp_path):
    path = tmp_path / "no_met1.lef"
    path.write_text((CASES / "met1.lef").read_text().replace("met1", "met9"))
    with pytest.raises(technology.TechnologyError, match="no LAYER met1") as caught:
        technology.read(path)
    print(caught.value)


def test_lef_garbled_number_refused(tmp_path):
    path = tmp_path / "garbled.lef"
    path.write_text((CASES / "met1.lef").read_text().replace("EDGECAPACITANCE 40E-6 ;", "EDGECAPACITANCE 40E-6E ;"))
    with pytest.raises(technology.TechnologyError, match="EDGECAPACITANCE") as caught:
        technology.read(path)
    print(caught.value)


def test_lef_error_names_the_layer_read(tmp_path):
    path = tmp_path / "upper_layer.lef"
    path.write_text((CASES / "met1.lef").read_text().replace("  EDGECAPACITANCE 35.0151E-6 ;\n", ""))
    with pytest.raises(technology.TechnologyError, match="layer met2 has no EDGECAPACITANCE") as caught:
        technology.read(path, layer="met2")
    print(caught.value)


def test_kit_met1():
    layer = technology.read()
    ohm = 0.125 / 0.14
    farad = (25.7784e-6 * 0.14 + 2 * 40.567e-6) * 1e-12
    print(f"kit met1: {layer.ohm_per_um:.6f} ohm/um, {layer.farad_per_um * 1e15:.6f} fF/um; "
          f"by hand {ohm:.6f}, {farad * 1e15:.6f}")
    assert layer.ohm_per_um == pytest.approx(ohm, rel=1e-9)
    assert layer.farad_per_um == pytest.approx(farad, rel=1e-9)
    assert layer.ohm_per_um == pytest.approx(0.893, rel=1e-3)
    assert layer.farad_per_um == pytest.approx(0.0848e-15, rel=1e-3)
