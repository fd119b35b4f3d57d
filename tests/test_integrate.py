"""The driver model's integrator: accuracy against closed forms and a reference, its bounds and
errors, and the same bits whatever kernels numpy picks"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import odeint

from leantrace.drivers import integrate
from leantrace.drivers.integrate import IntegrationError
from leantrace.rc import response
from leantrace.rc.moments import PiModel

ROOT = Path(__file__).resolve().parents[1]


def robertson(t, y):
    return np.array([-0.04 * y[0] + 1e4 * y[1] * y[2],
                     0.04 * y[0] - 1e4 * y[1] * y[2] - 3e7 * y[1] ** 2,
                     3e7 * y[1] ** 2])


@pytest.mark.parametrize("rate", [-1.0, -10.0, -1e4])
def test_decay_against_the_closed_form(rate):
    times = [0.25, 0.5, 1.0]
    found, end = integrate.integrate(lambda t, y: rate * y, [1.0], 0.0, 1.0, times, rtol=1e-8, atol=1e-10)
    exact = [math.exp(rate * t) for t in times]
    print(f"rate {rate:g}: {found.ravel().tolist()} against {exact}")
    # TR-BDF2 is second order and holds the error of each step, so the error builds over the steps
    assert found.ravel() == pytest.approx(exact, rel=1e-4, abs=1e-9)
    assert end[0] == found[-1, 0]


def test_driven_oscillator_against_the_closed_form():
    # y'' = -y with y(0) = 0, y'(0) = 1 is sin t; a forcing term checks that t reaches the rates
    found, _ = integrate.integrate(lambda t, y: np.array([y[1], -y[0] + math.cos(t) - math.cos(t)]), [0.0, 1.0],
                                   0.0, 3.0, [1.0, 3.0], rtol=1e-9, atol=1e-11)
    assert found[:, 0] == pytest.approx([math.sin(1.0), math.sin(3.0)], rel=1e-5)


def test_stiff_robertson_against_odeint():
    times = [0.4, 4.0, 40.0]
    found, _ = integrate.integrate(robertson, [1.0, 0.0, 0.0], 0.0, 40.0, times, rtol=1e-6, atol=1e-10)
    reference = odeint(robertson, [1.0, 0.0, 0.0], [0.0] + times, tfirst=True, rtol=1e-11, atol=1e-14)[1:]
    print(f"Robertson at 40: {found[-1].tolist()} against {reference[-1].tolist()}")
    assert found[:, 0] == pytest.approx(reference[:, 0], rel=1e-4)
    assert found[:, 2] == pytest.approx(reference[:, 2], rel=1e-3)


def test_samples_come_back_in_the_order_given():
    times = [1.0, 0.0, 0.5, 1.0, 0.25]
    found, end = integrate.integrate(lambda t, y: -y, [2.0], 0.0, 1.0, times, rtol=1e-8, atol=1e-10)
    assert found[1, 0] == 2.0
    assert found[0, 0] == found[3, 0] == end[0]
    assert found[4, 0] > found[2, 0] > found[0, 0]


def test_steps_last_at_most_hmax():
    seen = []

    def rates(t, y):
        seen.append(t)
        return -y

    integrate.integrate(rates, [1.0], 0.0, 1.0, [], rtol=1e-3, atol=1e-3, hmax=0.05)
    points = sorted(set(seen))
    gap = max(b - a for a, b in zip(points, points[1:]))
    assert points[-1] == 1.0
    assert gap <= 0.05 * (1 + integrate.LAST_STRETCH)


def test_a_run_gives_the_same_bits_twice():
    first = integrate.integrate(robertson, [1.0, 0.0, 0.0], 0.0, 4.0, [1.0, 4.0], rtol=1e-6, atol=1e-10)
    second = integrate.integrate(robertson, [1.0, 0.0, 0.0], 0.0, 4.0, [1.0, 4.0], rtol=1e-6, atol=1e-10)
    assert first[0].tolist() == second[0].tolist()


@pytest.mark.parametrize("start, begin, end, samples, match", [
    ([math.nan], 0.0, 1.0, [], "finite numbers"),
    ([], 0.0, 1.0, [], "nonempty"),
    ([1.0], 1.0, 0.0, [], "finite and forward"),
    ([1.0], 0.0, math.inf, [], "finite and forward"),
    ([1.0], 0.0, 1.0, [1.5], "sample time"),
    ([1.0], 0.0, 1.0, [-0.1], "sample time"),
])
def test_bad_inputs_fail(start, begin, end, samples, match):
    with pytest.raises(IntegrationError, match=match):
        integrate.integrate(lambda t, y: -y, start, begin, end, samples, rtol=1e-6, atol=1e-9)


def test_rates_of_the_wrong_size_fail():
    with pytest.raises(IntegrationError, match="state's size"):
        integrate.integrate(lambda t, y: np.array([1.0, 2.0]), [1.0], 0.0, 1.0, [], rtol=1e-6, atol=1e-9)


def test_rates_that_turn_to_nan_fail():
    with pytest.raises(IntegrationError, match="step fell"):
        integrate.integrate(lambda t, y: -y if t < 0.5 else np.array([math.nan]), [1.0], 0.0, 1.0, [],
                            rtol=1e-6, atol=1e-9)


def test_the_step_count_is_bounded():
    # a slow decay at a loose tolerance takes steps of hmax, ten of them
    def run(bound):
        return integrate.integrate(lambda t, y: -0.01 * y, [1.0], 0.0, 1.0, [], rtol=1e-3, atol=1e-3, hmax=0.1,
                                   max_steps=bound)
    run(10)
    with pytest.raises(IntegrationError, match="no end after 9 steps"):
        run(9)


def test_pi_pin_poles_in_closed_form_match_the_eigenvalues():
    pi = PiModel(near=12e-15, resistance=850.0, far=31e-15)
    drive_ohm = 2300.0
    matrix = np.array([[-(1 / drive_ohm + 1 / pi.resistance) / pi.near, 1 / (pi.resistance * pi.near)],
                       [1 / (pi.resistance * pi.far), -1 / (pi.resistance * pi.far)]])
    values, vectors = np.linalg.eig(matrix)
    weights = np.linalg.solve(vectors, np.array([1 / (drive_ohm * pi.near), 0.0]))
    step = response.ramp(1.8, 50e-12, True, 0.0, 2e-9, 4000)
    expected = response.through(step, response.Poles(tuple(values.real), tuple((vectors[0] * weights).real), False))
    found = response.pi_pin(step, drive_ohm, pi)
    assert np.max(np.abs(found.volts - expected.volts)) < 1e-12


SCRIPT = """
import sys
sys.path.insert(0, "tests")
from test_kernel import mux2_model
from leantrace.drivers.drive import Load
from leantrace.rc import moments, response
from leantrace.rc.moments import PiModel
model = mux2_model()
pi = PiModel(near=8e-15, resistance=700.0, far=25e-15)
for rising in (True, False):
    source, pin = model.respond(rising, 80e-12, Load.pi(pi, "pi"), 1.5e-9, samples=6000)
    spread = response.lognormal(pin, 30e-12, 1.6e-21)[0]
    far = response.through(pin, moments.two_pole(30e-12, 1.6e-21, 1.2e-31))
    near = response.pi_pin(source, 2300.0, pi)
    print(*(float(wave.volts.sum()).hex() for wave in (pin, spread, far, near)))
"""


def test_driver_waveforms_do_not_follow_numpy_dispatch():
    runs = []
    for disabled in (None, "X86_V4 AVX512_ICL"):
        environment = dict(os.environ)
        if disabled:
            environment["NPY_DISABLE_CPU_FEATURES"] = disabled
        done = subprocess.run([sys.executable, "-c", SCRIPT], cwd=ROOT, env=environment, capture_output=True,
                              text=True, timeout=600)
        assert done.returncode == 0, done.stderr
        runs.append(done.stdout.split())
    print(runs)
    assert len(runs[0]) == 8
    assert runs[0] == runs[1]
