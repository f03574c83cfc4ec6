import numpy as np
import pytest

from hooxal import describing, spice


def test_active_transconductance_takes_out_the_run_network():
    # 1 uS measured, the network's own y21 of 20 nS and y22 of 50 nS with XO at -0.5 XI
    network = (0j, 0j, complex(20e-9, 3e-6), complex(50e-9, 8e-6))
    found = describing.active_transconductance(1e-6, network, 0.5)
    assert found == pytest.approx(1e-6 - 20e-9 + 25e-9, rel=1e-12)


def test_active_transconductance_sign_of_the_ratio():
    network = (0j, 0j, 0j, complex(100e-9, 0))
    assert describing.active_transconductance(1e-6, network, 0.5) > describing.active_transconductance(1e-6, network, 0.25)


def test_open_loop_top_keeps_the_first_blocks(tmp_path, monkeypatch):
    (tmp_path / "top").mkdir()
    (tmp_path / "top" / "hooxal.spice").write_text(
        "* top\n.subckt hooxal vdd vss xi xo t0 t1 t2 t3 t4 t5 clk\n"
        "xbias vdd vss vbn vbp xo_bias\nxcore vdd vss xi xo vbn vbcore xo_core\n"
        "xreg vdd vss xi vbp vbcore xo_amp_reg\nxbankxi vdd vss vbn vbp xi t0 t1 t2 t3 t4 t5 xo_cap_bank\n"
        "xsquarer vdd vss xi vbn vbp clk xo_squarer\n.ends hooxal\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    text = describing.open_loop_top()
    assert text.splitlines()[0] == ".subckt hooxal_open vdd vss xi xo t0 t1 t2 t3 t4 t5 clk"
    assert "xreg vdd vss xi vbp vbcore xo_amp_reg" in text
    assert "xbankxi" not in text and "xsquarer" not in text


def test_open_loop_top_refuses_another_order(tmp_path, monkeypatch):
    (tmp_path / "top").mkdir()
    (tmp_path / "top" / "hooxal.spice").write_text(
        ".subckt hooxal vdd vss xi xo clk\nxcore vdd vss xi xo vbn vbcore xo_core\n"
        "xbias vdd vss vbn vbp xo_bias\nxreg vdd vss xi vbp vbcore xo_amp_reg\n.ends hooxal\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        describing.open_loop_top()


def test_settled_value_of_a_first_order_settling():
    final, tau, width = 2.0, 3e-3, 0.3e-3
    windows = [final - 1.5 * __import__("math").exp(-(1e-3 + k * width) / tau) for k in range(3)]
    found, remaining = describing.settled_value(windows)
    # window means of an exponential still form a geometric series, so the extrapolation is exact
    assert found == pytest.approx(final, rel=1e-9)
    assert remaining == pytest.approx(final - windows[2], rel=1e-9)


def test_settled_value_falling_towards_its_end():
    windows = [5.0, 4.5, 4.25]
    found, remaining = describing.settled_value(windows)
    assert found == pytest.approx(4.0)
    assert remaining == pytest.approx(0.25)


def test_settled_value_without_a_series_takes_the_last_window():
    assert describing.settled_value([1.0, 1.0, 1.0]) == (1.0, 0.0)
    assert describing.settled_value([1.0, 2.0, 1.5]) == (1.5, 0.5)


def test_split_top_gives_each_block_its_supply(tmp_path, monkeypatch):
    (tmp_path / "top").mkdir()
    (tmp_path / "top" / "hooxal.spice").write_text(
        ".subckt hooxal vdd vss xi xo clk\nxbias vdd vss vbn vbp xo_bias\n"
        "xcore vdd vss xi xo vbn vbcore xo_core\nxsquarer vdd vss xi vbn vbp clk xo_squarer\n.ends hooxal\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    names, text = describing.split_top()
    assert names == ["xbias", "xcore", "xsquarer"]
    lines = text.splitlines()
    assert lines[0] == ".subckt hooxal_split vdd_xbias vdd_xcore vdd_xsquarer vss xi xo clk"
    assert lines[2] == "xcore vdd_xcore vss xi xo vbn vbcore xo_core"


def test_split_top_refuses_an_instance_off_vdd(tmp_path, monkeypatch):
    (tmp_path / "top").mkdir()
    (tmp_path / "top" / "hooxal.spice").write_text(
        ".subckt hooxal vdd vss xi xo clk\nxbias vss vdd vbn vbp xo_bias\n.ends hooxal\n")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    with pytest.raises(spice.SimulationError):
        describing.split_top()


def test_excess_conductance_takes_out_the_run_network():
    # 40 nS measured at XI, the network's y11 of 100 nS and y12 of -10 nS with XO at -0.5 XI
    network = (complex(100e-9, 5e-6), complex(-10e-9, -2e-6), 0j, 0j)
    found = describing.excess_conductance(40e-9, network, 0.5)
    assert found == pytest.approx(40e-9 - 100e-9 - 5e-9, rel=1e-12)


def test_excess_conductance_sign_of_the_ratio():
    network = (0j, complex(-10e-9, 0), 0j, 0j)
    assert describing.excess_conductance(0.0, network, 0.5) < describing.excess_conductance(0.0, network, 0.25)


def test_excess_conductance_enters_y11_alone():
    passive = (complex(1e-9, 1e-5), complex(0, -2e-6), complex(0, -2e-6), complex(2e-9, 2e-5))
    shifted = describing.admittance.with_core_current(passive, 1e-6, -50e-9)
    assert shifted[0] == passive[0] - 50e-9
    assert shifted[1:3] == (passive[1], passive[2] + 1e-6)
    assert shifted[3] == passive[3]
    # less conductance at XI leaves more negative resistance for the arm
    assert describing.rneg_at(passive, 1e-6, -50e-9) > describing.rneg_at(passive, 1e-6)


class Recorder:
    """Stands in for spice.run and read_table, keeping the name of every deck that a bench writes."""

    def __init__(self):
        self.names = []

    def run(self, setup, name, deck, wanted=(), minutes=20):
        self.names.append(name)
        values = {key: 0.5 for key in wanted}
        values.update(iref_na=30.0, idd=1e-7, ixo=0.0)
        return values


def test_operating_point_names_carry_the_code(monkeypatch):
    recorder = Recorder()
    monkeypatch.setattr(describing.spice, "run", recorder.run)
    monkeypatch.setattr(describing, "whole_circuit", lambda code, top="hooxal": "")
    monkeypatch.setattr(describing, "open_loop_top", lambda: "")
    setup = type("Setup", (), {"preamble": lambda self, title: ""})()
    for code in (0, 63):
        describing.operating_point(setup, code)
        describing.operating_point(setup, code, core_off=True)
    describing.operating_point(setup, 32, core_off=True, open_loop=True)
    assert recorder.names == ["op_code0", "passive_code0", "op_code63", "passive_code63", "passive_open_code32"]
    assert len(set(recorder.names)) == len(recorder.names)


def test_core_run_names_carry_purpose_code_and_amplitude(monkeypatch):
    names = []

    def fake_run(setup, code, op, network, amplitude, vbcore, ratio, state, name):
        names.append(name)
        return {"ixo": 0.0, "idd": 1e-7, "xo_dc": 1.0, "xo_early": 1.0, "xg_dc": 0.3, "xi_dc": 0.8, "xi_early": 0.8}

    monkeypatch.setattr(describing, "_core_run", fake_run)
    state = {"amplitude": 0.0, "vbcore": 0.9, "xo_dc": 1.0, "xg_dc": 0.3, "xi_dc": 0.8}
    describing.core(None, 32, {}, None, 0.314, 0.9, 0.6, state)
    describing.core(None, 32, {}, None, 0.314, 0.902, 0.6, state, "loop_vbcore")
    describing.core(None, 63, {}, None, 0.314, 0.9, 0.6, state)
    assert names == ["core_code32_314_0", "loop_vbcore_code32_314_0", "core_code63_314_0"]


def test_core_refuses_a_servo_that_never_settles(monkeypatch):
    def drifting(setup, code, op, network, amplitude, vbcore, ratio, state, name):
        return {"ixo": 0.0, "idd": 1e-7, "xo_dc": 1.0, "xo_early": 1.0, "xg_dc": 0.3, "xi_dc": 0.8, "xi_early": 0.79}

    monkeypatch.setattr(describing, "_core_run", drifting)
    state = {"amplitude": 0.0, "vbcore": 0.9, "xo_dc": 1.0, "xg_dc": 0.3, "xi_dc": 0.8}
    with pytest.raises(spice.SimulationError):
        describing.core(None, 32, {}, None, 0.3, 0.9, 0.6, state)


def _servo_run(tmp_path, servo):
    """A sine on a pin loaded by 10 Mohm to 1 V and 10 pF to ground, its DC set by the servo."""
    setup = spice.Setup(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path)
    period = describing.PERIOD
    deck = f"""* servo on a known load
Bxi xib 0 V = v(ydcxi) + 0.3*sin(2*pi*{describing.FREQ}*time)
Vmxi xib xi 0
Rload xi one 10meg
Vone one 0 1
Cload xi 0 10p
{servo}
.ic v(ydcxi)=0.9
.tran {period / 100:.6e} {40e-3:.6e} 0 {period / 100:.6e}
.control
run
linearize v(xi)
wrdata servo.txt v(xi)
.endc
"""
    spice.run(setup, "servo", deck)
    time, (xi,) = spice.read_table(tmp_path / "servo.txt", 1)
    last = time >= time[-1] - 10 * period
    phase = 2 * np.pi * describing.FREQ * time[last]
    amplitude = 2 * abs(np.mean(xi[last] * np.exp(-1j * phase)))
    return float(np.mean(xi[last])), float(amplitude)


def test_filtered_servo_finds_the_dc_and_leaves_the_swing(tmp_path):
    # zero mean current through 10 Mohm to 1 V puts the DC at 1 V; the swing stays the drive's 0.3 V
    dc, amplitude = _servo_run(tmp_path, describing.dc_servo("ydcxi", "Vmxi", describing.XI_SERVO_GAIN))
    assert dc == pytest.approx(1.0, abs=2e-3)
    assert amplitude == pytest.approx(0.3, rel=0.01)


def test_unfiltered_servo_rides_on_the_drive(tmp_path):
    # the integrator alone takes the 10 pF's current at the fundamental into the DC source
    _, amplitude = _servo_run(tmp_path, f"Bservo ydcxi 0 I = {describing.XI_SERVO_GAIN}*i(Vmxi)\nCservo ydcxi 0 1")
    assert abs(amplitude / 0.3 - 1) > 0.05
