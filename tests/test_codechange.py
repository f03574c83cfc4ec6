import pytest

from hooxal import codechange, measure, spice

CORE = """* cells
.subckt xo_bias vdd vss vbn vbp
X0 xo xg vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
.ends
.subckt xo_core vdd vss xi xo vbn vbcore
X3 xi vgx vxb vxb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
X7 xo vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
X9 vbcore vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
X20 xo xg vss vss sky130_fd_pr__nfet_01v8 w=5 l=1
X21 xo vbcore vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4
X22 vdd xo xs vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
"""


class TestCoreDevices:
    def test_names(self):
        assert codechange.core_devices(CORE) == ("x20", ["x7", "x21"])

    def test_no_core(self):
        with pytest.raises(spice.SimulationError):
            codechange.core_devices(CORE.replace("xo_core", "xo_other"))

    def test_two_candidates(self):
        with pytest.raises(spice.SimulationError):
            codechange.core_devices(CORE.replace("X22 vdd xo xs vss", "X22 xo xg vss vss"))


class TestChangeCodes:
    def test_full_scale(self):
        assert codechange.change_codes({"code": "0"}) == (0, 63)
        assert codechange.change_codes({"code": "63.0"}) == (63, 0)

    def test_given(self):
        assert codechange.change_codes({"code": "31", "new_code": "32"}) == (31, 32)

    def test_outside(self):
        with pytest.raises(measure.MeasureError):
            codechange.change_codes({"code": "64"})
        with pytest.raises(measure.MeasureError):
            codechange.change_codes({"code": "5", "new_code": "5"})

    def test_garbled(self):
        with pytest.raises(spice.SimulationError):
            codechange.change_codes({"code": "zero"})


def test_bench_top_drops_the_squarer():
    top = codechange.bench_top()
    assert "xsquarer" not in top.lower()
    assert "Csq xi vss {csq}" in top
    assert top.lower().count("xo_cap_bank") == 3
