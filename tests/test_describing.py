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
