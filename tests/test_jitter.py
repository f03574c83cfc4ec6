import math

import numpy as np
import pytest

from hooxal import jitter, measure, spice

F0 = jitter.FREQ
T = jitter.PERIOD


def band(density, stop, floor=1e-15):
    """A flat density from 1 Hz up to stop, and a negligible floor above it up to 1 GHz."""
    below = np.linspace(1.0, stop, 4001)
    above = np.geomspace(stop * (1 + 1e-9), 1e9, 300)
    return np.concatenate([below, above]), np.concatenate([np.full(4001, density), np.full(300, floor)])


# edge jitter

def test_edge_jitter_white_band_known_answer():
    # 4 sin^2(pi f T) over 0 to B integrates to 2 B - sin(2 pi B T) / (pi T); at B = 4.25 f0 the sine is 1
    stop = 4.25 * F0
    freq, density = band(1e-7, stop)
    slope = 2 * math.pi * F0 * 0.3
    expected = 1e-7 * math.sqrt(2 * stop - F0 / math.pi) / slope
    assert jitter.edge_jitter(freq, density, slope) == pytest.approx(expected, rel=0.005, abs=0)


def test_edge_jitter_white_above_the_split_known_answer():
    # a flat density to 100 MHz: every period takes two independent edges, 2 S^2 B
    freq, density = band(2e-7, 1e8)
    expected = 2e-7 * math.sqrt(2 * 1e8) / 1e4
    assert jitter.edge_jitter(freq, density, 1e4) == pytest.approx(expected, rel=0.01, abs=0)


def test_edge_jitter_slow_noise_cancels_in_a_period():
    # below fc the weight is (2 pi f T)^2, so a flat density to fc gives S^2 4 pi^2 T^2 fc^3 / 3
    fc = F0 / 50
    freq = np.concatenate([np.linspace(1.0, fc, 2001), np.geomspace(fc * 1.0001, 1e9, 400)])
    density = np.where(freq <= fc, 1e-5, 1e-15)
    expected = 1e-5 * math.sqrt(4 * math.pi ** 2 * T ** 2 * fc ** 3 / 3) / 1e4
    found = jitter.edge_jitter(freq, density, 1e4)
    assert found == pytest.approx(expected, rel=0.02, abs=0)
    flat = 1e-5 * math.sqrt(fc) / 1e4
    assert found < 0.1 * flat


def test_edge_jitter_scales_with_density_and_slope():
    freq, density = band(1e-7, 3 * F0)
    base = jitter.edge_jitter(freq, density, 1e4)
    assert jitter.edge_jitter(freq, 2 * density, 1e4) == pytest.approx(2 * base, rel=1e-9, abs=0)
    assert jitter.edge_jitter(freq, density, 2e4) == pytest.approx(base / 2, rel=1e-9, abs=0)


# arm jitter

def narrow(density, half_width):
    """A flat density within f0 +- half_width, negligible elsewhere, on a grid that holds f0 itself."""
    inside = np.linspace(F0 - half_width, F0 + half_width, 801)
    below = np.geomspace(1.0, (F0 - half_width) * (1 - 1e-9), 200)
    above = np.geomspace((F0 + half_width) * (1 + 1e-9), 1e9, 300)
    freq = np.concatenate([below, inside, above])
    values = np.concatenate([np.full(200, 1e-15), np.full(801, density), np.full(300, 1e-15)])
    return freq, values


def test_arm_jitter_near_the_carrier_known_answer():
    # within 1% of f0 the arm is 2 L dw and the crossing slope w0 I, so sigma = S T sqrt(2 W) / (2 L w0 I)
    half = 0.01 * F0
    freq, density = narrow(1e-7, half)
    inductance, current = 7866.58, 0.8e-6
    expected = 1e-7 * T * math.sqrt(2 * half) / (2 * inductance * 2 * math.pi * F0 * current)
    found = jitter.arm_jitter(freq, density, current, inductance)
    assert math.isfinite(found)
    assert found == pytest.approx(expected, rel=0.01, abs=0)


def test_arm_jitter_scales_with_inductance_and_current():
    freq, density = band(1e-7, 3 * F0)
    base = jitter.arm_jitter(freq, density, 1e-6, 8000.0)
    assert jitter.arm_jitter(freq, density, 1e-6, 16000.0) == pytest.approx(base / 2, rel=1e-9, abs=0)
    assert jitter.arm_jitter(freq, density, 2e-6, 8000.0) == pytest.approx(base / 2, rel=1e-9, abs=0)
    assert jitter.arm_jitter(freq, 2 * density, 1e-6, 8000.0) == pytest.approx(2 * base, rel=1e-9, abs=0)


def test_arm_jitter_off_the_carrier_known_answer():
    # at 2.5 f0 the weight is T^2 sinc^2(1.5) (w / (w + w0))^2 / L^2, with w / (w + w0) = 2.5 / 3.5
    centre, half = 2.5 * F0, 0.01 * F0
    freq = np.concatenate([np.geomspace(1.0, (centre - half) * (1 - 1e-9), 300),
                           np.linspace(centre - half, centre + half, 801),
                           np.geomspace((centre + half) * (1 + 1e-9), 1e9, 300)])
    density = np.where((freq >= centre - half) & (freq <= centre + half), 1e-7, 1e-15)
    inductance, current = 8000.0, 1e-6
    weight = (T * np.sinc(1.5) * (2.5 / 3.5) / inductance) ** 2
    expected = 1e-7 * math.sqrt(weight * 2 * half) / (2 * math.pi * F0 * current)
    assert jitter.arm_jitter(freq, density, current, inductance) == pytest.approx(expected, rel=0.01, abs=0)


def test_arm_jitter_far_from_the_carrier_known_answer():
    # far above f0 the weight's mean is 1 / (2 pi^2 f^2 L^2), which integrates to (1/a - 1/b) / (2 pi^2 L^2)
    start, stop = 100 * F0, 1e9
    freq = np.concatenate([np.geomspace(1.0, start * (1 - 1e-9), 300), np.geomspace(start, stop, 2000)])
    density = np.where(freq >= start, 1e-7, 1e-15)
    inductance, current = 8000.0, 1e-6
    variance = (1 / start - 1 / stop) / (2 * math.pi ** 2 * inductance ** 2)
    expected = 1e-7 * math.sqrt(variance) / (2 * math.pi * F0 * current)
    assert jitter.arm_jitter(freq, density, current, inductance) == pytest.approx(expected, rel=0.01, abs=0)


def test_crossing_slope_and_arm_current():
    assert jitter.crossing_slope(0.314) == pytest.approx(2 * math.pi * 32768 * 0.314, rel=1e-9, abs=0)
    assert jitter.arm_current(0.314, 3e4, -3.8e5) == pytest.approx(0.314 / math.hypot(3e4, 3.8e5), rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        jitter.arm_current(0.314, 0.0, 0.0)


def test_thermal_density_of_one_kilohm():
    assert jitter.thermal_density(1e3, 27) == pytest.approx(4.0714e-9, rel=1e-3, abs=0)
    assert jitter.thermal_density(4e3, 27) == pytest.approx(2 * 4.0714e-9, rel=1e-3, abs=0)


def test_combine_adds_in_power():
    assert jitter.combine({"core": 3.0, "squarer": 4.0}) == pytest.approx(5.0, rel=1e-12, abs=0)


def test_arm_and_edge_refuse_bad_scales():
    freq, density = band(1e-7, 3 * F0)
    with pytest.raises(measure.MeasureError):
        jitter.edge_jitter(freq, density, 0.0)
    with pytest.raises(measure.MeasureError):
        jitter.arm_jitter(freq, density, -1e-6, 8000.0)


# spectra

@pytest.mark.parametrize("change", ["nan", "zero", "negative", "order", "narrow", "short"])
def test_spectrum_refuses_a_garbled_one(change):
    freq, density = band(1e-7, 3 * F0)
    if change == "nan":
        density[10] = np.nan
    elif change == "zero":
        density[10] = 0.0
    elif change == "negative":
        density[10] = -1e-7
    elif change == "order":
        freq[[10, 11]] = freq[[11, 10]]
    elif change == "narrow":
        keep = freq < 1e6
        freq, density = freq[keep], density[keep]
    else:
        freq, density = freq[:5], density[:5]
    with pytest.raises(measure.MeasureError):
        jitter.spectrum(freq, density)


def write_noise(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_read_spectrum_gives_output_and_input(tmp_path):
    freq = np.geomspace(1.0, 1e9, 451)
    write_noise(tmp_path / "noise.txt", [(f, 2e-7, f, 1e-9) for f in freq])
    found, output, source = jitter.read_spectrum(tmp_path / "noise.txt")
    assert found == pytest.approx(freq, rel=1e-6, abs=0)
    assert output == pytest.approx(np.full(451, 2e-7), rel=1e-6, abs=0)
    assert source == pytest.approx(np.full(451, 1e-9), rel=1e-6, abs=0)


def test_read_spectrum_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        jitter.read_spectrum(tmp_path / "absent.txt")


def test_read_spectrum_garbled_file_fails(tmp_path):
    freq = np.geomspace(1.0, 1e9, 451)
    write_noise(tmp_path / "three.txt", [(f, 2e-7, f) for f in freq])
    with pytest.raises(spice.SimulationError):
        jitter.read_spectrum(tmp_path / "three.txt")
    (tmp_path / "text.txt").write_text("frequency onoise\n1 nan 1 1\n")
    with pytest.raises((spice.SimulationError, ValueError)):
        jitter.read_spectrum(tmp_path / "text.txt")


def test_read_spectrum_with_a_failed_point_fails(tmp_path):
    freq = np.geomspace(1.0, 1e9, 451)
    rows = [(f, 2e-7, f, 1e-9) for f in freq]
    rows[200] = (freq[200], 0.0, freq[200], 0.0)
    write_noise(tmp_path / "noise.txt", rows)
    with pytest.raises(measure.MeasureError):
        jitter.read_spectrum(tmp_path / "noise.txt")


# solver

def test_solver_check_takes_sparse():
    jitter.solver_check("Using SPARSE 1.3 as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n", "run")


@pytest.mark.parametrize("log", ["Using SPARSE 1.3 as Direct Linear Solver\nUsing KLU as Direct Linear Solver\n",
                                 "No. of Data Rows : 451\n"])
def test_solver_check_refuses_klu_or_none(log):
    with pytest.raises(spice.SimulationError):
        jitter.solver_check(log, "run")


# poly resistors

CELLS = """\
.subckt xo_bias vdd vss vbn vbp
XR1 r1 tail vss sky130_fd_pr__res_xhigh_po_0p35 L=118 mult=1
+ m=1
XR2 vss r1 vss sky130_fd_pr__res_xhigh_po_0p35 L=118 mult=1 m=1
Xdummy tail tail vss sky130_fd_pr__res_xhigh_po_0p35 L=118 mult=1 m=1
XM1 vbn vbn tail vss sky130_fd_pr__nfet_01v8 L=2 W=2
.ends
.subckt xo_core vdd vss xi xo vbn vbcore
* a poly resistor on a port
XRb vbcore xo vss sky130_fd_pr__res_xhigh_po W=0.35 L=20
.ends
"""
TOP = """\
.subckt hooxal vdd vss xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk
xbias vdd vss vbn vbp xo_bias
xcore vdd vss xi xo vbn vbcore xo_core
.ends hooxal
"""


def test_poly_resistors_walks_the_macro():
    found = jitter.poly_resistors(jitter.subcircuits([CELLS, TOP]))
    assert found == [
        ("xdut.xbias.r1", "xdut.xbias.tail", "r.xdut.xbias.xr1.x0.rend1"),
        ("0", "xdut.xbias.r1", "r.xdut.xbias.xr2.x0.rend1"),
        ("xdut.vbcore", "xo", "r.xdut.xcore.xrb.rend1"),
    ]


def test_poly_resistors_refuses_a_port_count_mismatch():
    top = TOP.replace("xbias vdd vss vbn vbp xo_bias", "xbias vdd vss vbn xo_bias")
    with pytest.raises(spice.SimulationError):
        jitter.poly_resistors(jitter.subcircuits([CELLS, top]))


def test_poly_resistors_without_the_top_fails():
    with pytest.raises(spice.SimulationError):
        jitter.poly_resistors(jitter.subcircuits([CELLS]))


# bias checks

def bias(poly, **changes):
    found = {"poly_noise_v": 1e-4, "idd_shift": 1e-9, "vbcore_dc": 0.918}
    found.update({f"rpoly{index}": 1.08e5 for index in range(len(poly))})
    found.update(changes)
    return found


POLY = [("a", "b", "r.x.rend1"), ("b", "0", "r.y.rend1")]


def test_checked_bias_passes_a_sound_run():
    jitter._checked_bias(bias(POLY), 0.918, POLY, "run")


@pytest.mark.parametrize("changes", [{"poly_noise_v": 0.0}, {"idd_shift": 1e-3}, {"rpoly1": -1.0},
                                     {"rpoly0": float("nan")}, {"vbcore_dc": 0.85}, {"trip_offset": 8e-3},
                                     {"trip_offset": -8e-3}])
def test_checked_bias_refuses(changes):
    with pytest.raises(spice.SimulationError):
        jitter._checked_bias(bias(POLY, **changes), 0.918, POLY, "run")
