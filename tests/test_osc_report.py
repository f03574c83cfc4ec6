import numpy as np
import pytest

from hooxal import osc

FREQ = 32768.0


def waves(freq=FREQ * (1 + 20e-6), duty=0.45, amplitude=0.27, cycles=300, points=400):
    time = np.linspace(0, cycles / FREQ, cycles * points + 1)
    phase = 2 * np.pi * freq * time
    xi = 0.7 + amplitude * np.sin(phase)
    xo = 0.9 - 0.5 * amplitude * np.sin(phase)
    # smooth edges, high while sin(phase) exceeds cos(pi duty)
    clk = 0.9 + 0.9 * np.tanh(5 * (np.sin(phase) - np.cos(np.pi * duty)))
    vbcore = np.full_like(time, 0.93)
    xs = np.full_like(time, 0.42)
    supply = np.full_like(time, -275e-9)
    return time, xi, xo, clk, vbcore, xs, supply


def figures(capsys, *args, **kwargs):
    osc.report(*args, **kwargs)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.splitlines()}


def test_known_answers(capsys):
    time, xi, xo, clk, vbcore, xs, supply = waves()
    found = figures(capsys, time, xi, xo, clk, vbcore, xs, supply, 1.8, 0.92, 30e3)
    assert found["idd_ua"] == pytest.approx(0.275, rel=1e-3)
    assert found["duty_pct"] == pytest.approx(45.0, abs=0.2)
    assert found["freq_simulated_ppm"] == pytest.approx(20.0, abs=0.5)
    # the trapezoidal shift at 1000 points a cycle, 3.29 ppm, is added back
    assert found["trap_error_ppm"] == pytest.approx(3.29, abs=0.01)
    assert found["freq_error_ppm"] == pytest.approx(23.29, abs=0.5)
    assert found["xi_amplitude_mv"] == pytest.approx(270.0, rel=2e-3)
    assert found["xo_min_mv"] == pytest.approx(765.0, abs=1.0)
    assert found["xi_min_mv"] == pytest.approx(430.0, abs=1.0)
    assert found["xs_min_mv"] == pytest.approx(420.0)
    assert found["vbcore_drift_mv"] == pytest.approx(10.0)
    assert found["envelope_rnet_pct"] == pytest.approx(0.0, abs=0.5)


def test_minimum_is_the_lowest_wherever_it_falls(capsys):
    found = []
    for early, late in ((0.4, 0.5), (0.5, 0.4)):
        time, xi, xo, clk, vbcore, xs, supply = waves()
        window = np.nonzero(time >= time[-1] - 100 / FREQ)[0]
        xo[window[10]] = early
        xo[window[-10]] = late
        found.append(figures(capsys, time, xi, xo, clk, vbcore, xs, supply, 1.8, 0.92, 30e3)["xo_min_mv"])
    assert found == [pytest.approx(400.0), pytest.approx(400.0)]


def test_lost_edges_fail(capsys):
    time, xi, xo, clk, vbcore, xs, supply = waves()
    clk[time > time[-1] / 2] = 0.0
    with pytest.raises(Exception):
        osc.report(time, xi, xo, clk, vbcore, xs, supply, 1.8, 0.92, 30e3)
