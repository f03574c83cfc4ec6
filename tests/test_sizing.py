import pytest

from hooxal import sizing, spice

MEASURES = {measure.name: measure for measure in sizing.MEASURES}

# the reply of one tt evaluation at the present sizes, as the simulator hands it over
LOG = """Reset re-loads circuit * hooxal sizing at tt

Circuit: * hooxal sizing at tt

option SCALE: Scale is set to 1e-06 for instance and model parameters
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Warning: xboard.xdxop.xd1:pdiode: IKR too small - model effect disabled!
Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
vdd_v = 1.8000000000e+00
iref_na = 3.0769056414e+01
core_na = 2.3287650070e+02
xo_v = 1.0496443849e+00
xs_v = 5.0582339226e-01
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
rneg_code0_kohm = 5.9576793153e+02
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
iref63_na = 3.0769056414e+01
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

No. of Data Rows : 1
rneg_code63_kohm = 2.7227616157e+02
"""

CORE = """** sch_path: /somewhere/cells/xo_core.sch
.subckt xo_core vdd vss xi xo vbn vbcore
*.iopin vdd
XCg xi xg sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XM1 xo xg vss vss sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
{units}
XMbd vbcore vbcore vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 mult=1 m=1
XMf vdd xo xs vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 mult=1 m=1
XMfs xs vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 mult=1 m=1
XMrs vgr vbn vss vss sky130_fd_pr__nfet_01v8 L=20 W=2 nf=1 mult=1 m=1
XMxs vgx vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
Cw1 xi vss 10f m=1
.ends
.end
"""

OTHERS = {
    "xo_bias": ".subckt xo_bias vdd vss vbn vbp\n"
               + "".join(f"XR{k} r{k} r{k - 1} vss sky130_fd_pr__res_xhigh_po_0p35 L=118 mult=1 m=1\n" for k in range(1, 5))
               + "XC1 start vdd sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1\n.ends\n",
    "xo_amp_reg": ".subckt xo_amp_reg vdd vss xi vbp vbcore\n"
                  "XMs1a vbcore vg2 vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 mult=1 m=1\n.ends\n",
    "xo_cap_bank": ".subckt xo_cap_bank vdd vss vbn vbp pin t0 t1 t2 t3 t4 t5\n"
                   "XMs0 b0 g0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1 mult=1 m=1\n.ends\n",
    "xo_squarer": ".subckt xo_squarer vdd vss xi vbn vbp clk\n"
                  "XM1 out1 gate1 tail1 vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1\n.ends\n",
}

TOP = """.subckt hooxal vdd vss xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk
xbias vdd vss vbn vbp xo_bias
xcore vdd vss xi xo vbn vbcore xo_core
xreg vdd vss xi vbp vbcore xo_amp_reg
xbankxi vdd vss vbn vbp xi trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank
xbankxo1 vdd vss vbn vbp xo trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank
xbankxo2 vdd vss vbn vbp xo trim0 trim1 trim2 trim3 trim4 trim5 xo_cap_bank
xsquarer vdd vss xi vbn vbp clk xo_squarer
.ends hooxal
"""


def core(unit_length=4, last_length=4):
    lengths = [unit_length] * 7 + [last_length]
    units = "\n".join(f"XM2{unit} xo vbcore vdd vdd sky130_fd_pr__pfet_01v8 L={length} W=2 nf=1 mult=1 m=1"
                      for unit, length in zip("abcdefgh", lengths))
    return CORE.format(units=units)


@pytest.fixture
def netlists(tmp_path):
    (tmp_path / "xo_core.spice").write_text(core())
    for cell, text in OTHERS.items():
        (tmp_path / f"{cell}.spice").write_text(text)
    (tmp_path / "hooxal.spice").write_text(TOP)
    return tmp_path


def present():
    return {"m1_w": 5.0, "m1_l": 1.0, "m2_l": 4.0, "res_l": 118.0, "sink_l": 20.0}


def test_penalty_is_normalised_by_the_bound():
    rneg = MEASURES["rneg_code63_kohm"]
    assert rneg.penalty(150.0) == pytest.approx(30 / 180, abs=1e-12)
    assert rneg.penalty(181.0) == 0.0
    current = MEASURES["core_na"]
    assert current.penalty(440.0) == pytest.approx(40 / 400, abs=1e-12)
    assert current.penalty(120.0) == pytest.approx(30 / 150, abs=1e-12)
    assert current.penalty(200.0) == 0.0


def test_bounds_as_chosen():
    assert MEASURES["rneg_code0_kohm"].minimum == 180.0
    assert MEASURES["rneg_code63_kohm"].minimum == 180.0
    assert (MEASURES["core_na"].minimum, MEASURES["core_na"].maximum) == (150.0, 400.0)
    assert (MEASURES["iref_na"].minimum, MEASURES["iref_na"].maximum) == (20.0, 45.0)
    assert MEASURES["xo_above_vss_v"].minimum == 0.25
    assert MEASURES["xo_below_vdd_v"].minimum == 0.2
    assert MEASURES["xs_above_vss_v"].minimum == 0.15


def test_area_adds_a_unit_per_100_um2():
    assert sizing.area_penalty(2750.0) == pytest.approx(2.5)
    assert sizing.area_penalty(2400.0) == 0.0


def corner_values(rneg_low=150.0, current_high=440.0):
    inside = {"rneg_code0_kohm": 400.0, "rneg_code63_kohm": 250.0, "core_na": 200.0, "iref_na": 30.0,
              "xo_above_vss_v": 1.0, "xo_below_vdd_v": 0.6, "xs_above_vss_v": 0.5}
    return {
        "tt": dict(inside),
        "slow_cold": dict(inside, rneg_code63_kohm=rneg_low),
        "fast_hot": dict(inside, core_na=current_high),
    }


def test_cost_sums_the_worst_penalties():
    assert sizing.cost(corner_values(), 2750.0) == pytest.approx(30 / 180 + 40 / 400 + 2.5, abs=1e-12)
    assert sizing.cost(corner_values(rneg_low=200.0, current_high=250.0), 2000.0) == 0.0


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_names_the_right_corner_in_both_orders(reverse):
    def ordered(values):
        return dict(reversed(list(values.items()))) if reverse else values

    rneg = MEASURES["rneg_code63_kohm"]
    assert sizing.worst(rneg, ordered({"tt": 272.3, "slow_cold": 196.1, "fast_hot": 479.8})) == ("slow_cold", 196.1, 0.0)
    assert sizing.worst(rneg, ordered({"tt": 175.0, "fast_hot": 170.0}))[:2] == ("fast_hot", 170.0)
    assert sizing.worst(rneg, ordered({"tt": 170.0, "fast_hot": 175.0}))[:2] == ("tt", 170.0)

    # a two-sided bound takes the value nearest its own bound, normalised
    current = MEASURES["core_na"]
    assert sizing.worst(current, ordered({"tt": 233.0, "slow_cold": 175.0, "fast_hot": 380.0}))[:2] == ("fast_hot", 380.0)
    assert sizing.worst(current, ordered({"tt": 233.0, "slow_cold": 158.0, "fast_hot": 280.0}))[:2] == ("slow_cold", 158.0)


def test_report_names_the_worst_corner():
    text = sizing.report(present(), corner_values(), 2194.4)
    line = next(line for line in text.splitlines() if line.startswith("rneg_code63_kohm"))
    assert line.split()[3:] == ["150", "slow_cold", "0.1667"]
    line = next(line for line in text.splitlines() if line.startswith("core_na"))
    assert line.split()[4:] == ["440", "fast_hot", "0.1000"]
    assert next(line for line in text.splitlines() if line.startswith("total cost")).split()[-1] == "0.2667"


def test_parse_reads_a_clean_log():
    found = sizing.parse(LOG, 1.8)
    assert found["rneg_code0_kohm"] == pytest.approx(595.768, abs=1e-3)
    assert found["rneg_code63_kohm"] == pytest.approx(272.276, abs=1e-3)
    values = sizing.measures(found, 1.8)
    assert values["core_na"] == pytest.approx(232.88, abs=0.01)
    assert values["xo_below_vdd_v"] == pytest.approx(1.8 - 1.04964, abs=1e-5)
    assert values["xs_above_vss_v"] == pytest.approx(0.50582, abs=1e-5)


@pytest.mark.parametrize("garbled", [
    LOG.replace("rneg_code63_kohm = 2.7227616157e+02", "rneg_code63_kohm ="),
    LOG.replace("rneg_code63_kohm = 2.7227616157e+02", "rneg_code63_kohm = 2.7227616157e+"),
    LOG.replace("core_na = 2.3287650070e+02", "core_na = nan"),
    LOG.replace("xs_v = 5.0582339226e-01\n", ""),
    LOG.replace("No. of Data Rows : 1\nvdd_v", "Note: Transient op started\nNote: Transient op finished successfully\n"
                "No. of Data Rows : 1\nvdd_v"),
    LOG.replace("iref63_na = 3.0769056414e+01", "iref63_na = 1.2e-03"),
    LOG + "Error: no such device or model name vtrim0\n",
    LOG[:len(LOG) // 2],
    "",
])
def test_parse_refuses_a_garbled_log(garbled):
    with pytest.raises(spice.SimulationError):
        sizing.parse(garbled, 1.8)


def test_parse_refuses_another_corner():
    with pytest.raises(spice.SimulationError):
        sizing.parse(LOG, 1.62)


def test_headers_follow_the_corners():
    corners = {corner["name"]: corner for corner in sizing.corners()}
    slow = sizing.header(corners["slow_cold"], "/kit")
    assert "/kit/continuous/parameters_fet_ss.spice" in slow
    assert "/kit/continuous/parameters_res_high.spice" in slow
    assert "/kit/continuous/parameters_cap_high.spice" in slow
    assert "/kit/corners/ss.spice" in slow
    assert "/kit/rescap/res_high__cap_high__lin.spice" in slow
    assert ".temp 0\n" in slow and slow.endswith(".param vdd=1.62")
    fast = sizing.header(corners["fast_hot"], "/kit")
    assert "/kit/corners/ff.spice" in fast and "/kit/rescap/res_low__cap_low.spice" in fast
    assert ".temp 70\n" in fast and fast.endswith(".param vdd=1.98")
    typical = sizing.header(corners["tt"], "/kit")
    assert "/kit/continuous/parameters_res_nom.spice" in typical
    assert "/kit/rescap/res_typical__cap_typical.spice" in typical
    assert ".temp 27\n" in typical and typical.endswith(".param vdd=1.8")


def test_parametrised_core():
    text = sizing.parametrised("xo_core", core())
    lines = {line.split()[0]: line for line in text.splitlines() if line.split()}
    assert lines[".subckt"].endswith("params: m1_w=5 m1_l=1 m2_l=4 sink_l=20")
    assert " L={m1_l} W={m1_w} " in lines["XM1"]
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in lines["XM1"]
    assert all(" L={m2_l} W=2 " in lines[f"XM2{unit}"] for unit in "abcdefgh")
    assert " L={sink_l} " in lines["XMfs"] and " L={sink_l} " in lines["XMrs"]
    assert " L=2 W=2 " in lines["XMxs"]
    assert " L=1 W=1 " in lines["XMf"]
    assert ".end" not in lines and "*.iopin" not in text


def test_present_sizes(netlists):
    assert sizing.present_sizes(netlists) == present()


def test_present_sizes_refuse_unequal_units(netlists):
    (netlists / "xo_core.spice").write_text(core(last_length=5))
    with pytest.raises(spice.SimulationError):
        sizing.present_sizes(netlists)


def test_missing_netlist_fails(netlists):
    (netlists / "xo_bias.spice").unlink()
    with pytest.raises(spice.SimulationError):
        sizing.present_sizes(netlists)


def test_area_counts_the_sized_devices(netlists):
    # M1 5, M2 and its diode 9 x 8, two sinks 2 x 40 and the pad sink 4, four resistor segments
    # 4 x 0.35 x 118, follower 1, a regulator pool unit 8, three bank switches 3 x 1.5 and the
    # squarer 4; the MIM and the wire load left out
    expected = 5 + 72 + 84 + 165.2 + 1 + 8 + 4.5 + 4
    top = netlists / "hooxal.spice"
    assert sizing.area(present(), netlists, top) == pytest.approx(expected, abs=1e-9)
    larger = dict(present(), m1_w=10.0, m2_l=8.0, res_l=150.0)
    assert sizing.area(larger, netlists, top) == pytest.approx(expected + 5 + 72 + 4 * 0.35 * 32, abs=1e-9)


def test_commands_move_every_copy_and_both_codes():
    corner = {"name": "slow_cold", "vdd": 1.62}
    lines = sizing.commands(corner, present())
    assert "alterparam xo_core m2_l=4" in lines and "alterparam xo_amp_reg m2_l=4" not in lines
    assert "alterparam xo_bias res_l=118" in lines
    reset = lines.index("reset")
    assert all(line.startswith(("alterparam", "destroy")) for line in lines[:reset])
    ops = [index for index, line in enumerate(lines) if line == "op"]
    assert len(ops) == 2
    assert lines[ops[0] - 6:ops[0]] == [f"alter vtrim{bit} dc=0" for bit in range(6)]
    assert lines[ops[1] - 6:ops[1]] == [f"alter vtrim{bit} dc=1.62" for bit in range(6)]
