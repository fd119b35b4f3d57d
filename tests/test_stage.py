"""Stage integrator and ring prediction pieces"""

import math

import numpy as np
import pytest

from leantrace.ring import closedform, stage
from leantrace.ring.stage import CurrentTable, Stage
from leantrace.waveform import Waveform, WaveformError

VDD = 1.8
R = 10e3
C = 10e-15


def rc_stage(miller=0.0):
    # a resistor from the input to the output, nothing pulling down
    up = CurrentTable(VDD, lambda vin, vout: (vin - vout) / R)
    down = CurrentTable(VDD, lambda vin, vout: 0.0 * vin)
    return Stage(VDD, up, down, C, miller)


def test_rc_step_against_exponential():
    tau = R * C
    time = np.linspace(0, 20 * tau, 4001)
    step = 1e-13
    vin = Waveform(time, np.clip((time - tau) / step, 0, 1) * VDD)
    out = rc_stage().respond(vin)
    delay = out.crossing(VDD / 2) - vin.crossing(VDD / 2)
    print(f"RC delay {delay * 1e12:.3f} ps, tau ln 2 = {tau * math.log(2) * 1e12:.3f} ps")
    assert delay == pytest.approx(tau * math.log(2), rel=2e-3)

    # one point of the exponential itself, three time constants after the step
    t = vin.crossing(VDD / 2) + 3 * tau
    assert np.interp(t, out.time, out.volts) == pytest.approx(VDD * (1 - math.exp(-3)), rel=2e-3)


def test_miller_step_adds_charge_sharing_jump():
    # with a coupling capacitor, a step at the input lifts the output by Cm / (C + Cm) at once
    tau = R * C
    time = np.linspace(0, 20 * tau, 20001)
    vin = Waveform(time, np.clip((time - tau) / 1e-13, 0, 1) * VDD)
    out = rc_stage(miller=C).respond(vin)
    just_after = np.interp(tau + 1e-12, out.time, out.volts)
    print(f"output just after the step {just_after:.4f} V, expected about {VDD / 2:.4f} V")
    assert just_after == pytest.approx(VDD / 2, rel=0.02)


def test_crossing_and_missing_crossing():
    wave = Waveform(np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0, 2.0]))
    assert wave.crossing(0.5) == pytest.approx(0.5)
    with pytest.raises(WaveformError, match="never crosses"):
        wave.crossing(3.0)


def test_evaluation_bound_stops_a_runaway(monkeypatch):
    monkeypatch.setattr(stage, "MAX_EVALUATIONS", 10)
    tau = R * C
    time = np.linspace(0, 20 * tau, 401)
    vin = Waveform(time, np.clip((time - tau) / 1e-12, 0, 1) * VDD)
    with pytest.raises(stage.StageError, match="evaluations"):
        rc_stage().respond(vin)


def test_closed_form_pole_is_reported_not_returned():
    fast = closedform.Device(idmax=300e-6, vd0=0.5, lam=0.1, vt=0.4, alpha=1.3)
    slow = closedform.Device(idmax=100e-6, vd0=0.24, lam=0.1, vt=0.55, alpha=1.5)
    value = closedform.fo4_delays(10e-15, 0.6e-15, VDD, fast, slow)
    assert isinstance(value, closedform.Pole) and value.edge == "pfet"
    assert "pole" in str(value)
    high_low, low_high = closedform.fo4_delays(10e-15, 0.6e-15, VDD, fast, fast)
    assert high_low > 0 and low_high > 0


def test_closed_form_by_hand():
    n = closedform.Device(idmax=400e-6, vd0=0.5, lam=0.1, vt=0.4, alpha=1.3)
    p = closedform.Device(idmax=200e-6, vd0=0.6, lam=0.2, vt=0.45, alpha=1.5)
    load, miller = 10e-15, 1e-15

    # (4.9), (4.10) and (4.12) written out
    rise = load * VDD / (0.7 * 200e-6) * 8 * 0.36 * (1 + 0.2 * VDD) / ((4 * 0.6 - 1) * (2 + 0.2 * VDD))
    fall = load * VDD / (0.7 * 400e-6) * 8 * 0.25 * (1 + 0.1 * VDD) / ((4 * 0.5 - 1) * (2 + 0.1 * VDD))
    coupling = 1 + 2 * 0.5e-15 / load
    high_low = rise * (0.5 - 0.6 / 2.3) + coupling * load * VDD / 400e-6
    low_high = fall * (0.5 - 0.55 / 2.5) + coupling * load * VDD / 200e-6
    assert closedform.fo4_delays(load, miller, VDD, n, p) == pytest.approx((high_low, low_high), rel=1e-12)


def test_current_table_off_grid_in_both_axes():
    # a cubic whose four corners all differ, read off the grid and in the last interval of both axes
    def f(vin, vout):
        return 1e-4 * (0.3 + vin + 2 * vout ** 2 + 0.5 * vin * vout - 0.1 * vout ** 3)

    table = CurrentTable(VDD, f)
    axis = table.axis
    corners = {f(axis[i], axis[j]) for i in (0, -1) for j in (0, -1)}
    assert len(corners) == 4
    for vin, vout in ((1.975, 1.971), (0.123, 1.969), (1.977, 0.457), (0.8111, 0.9333)):
        assert axis[-2] < 1.975 < axis[-1]
        print(f"table at ({vin}, {vout}): {table(vin, vout):.9e}, function {f(vin, vout):.9e}")
        assert table(vin, vout) == pytest.approx(f(vin, vout), rel=1e-9)
