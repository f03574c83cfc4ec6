import numpy as np
import pytest

from hooxal import spice


def test_values_take_the_last():
    log = "iref_na = 25.1\nfoo bar\niref_na = 26.5\nrneg_kohm =  4.1e+02 at= 1e-3\n"
    assert spice.values(log) == {"iref_na": 26.5, "rneg_kohm": 410.0}


def test_check_finds_an_error():
    with pytest.raises(spice.SimulationError):
        spice.check("Error: unknown subckt: xdut\nrneg_kohm = 1\n", ["rneg_kohm"])


def test_check_finds_a_failed_measure():
    with pytest.raises(spice.SimulationError):
        spice.check("meas tran vbcore failed!\n", [])


def test_check_finds_a_missing_value():
    with pytest.raises(spice.SimulationError):
        spice.check("rneg_kohm = 1\n", ["rneg_kohm", "iref_na"])


def test_check_refuses_garbled_numbers():
    with pytest.raises(spice.SimulationError):
        spice.check("iref_na = nan\n", ["iref_na"])


def test_setup_needs_the_tool():
    with pytest.raises(spice.SimulationError):
        spice.Setup.from_environment({"SIGNOFF_DIR": "/tmp"})


def test_read_table(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.array([[0, 1, 0, 2], [1e-6, 1.5, 1e-6, 2.5]]))
    time, (first, second) = spice.read_table(path, 2)
    assert list(time) == [0, 1e-6] and list(first) == [1, 1.5] and list(second) == [2, 2.5]


def test_read_table_wrong_width(tmp_path):
    path = tmp_path / "wave.txt"
    np.savetxt(path, np.array([[0, 1, 0], [1e-6, 1.5, 1e-6]]))
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, 2)


def test_read_table_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "absent.txt", 2)


def test_bank_schematic_matches_its_generator():
    import subprocess
    import sys
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    written = subprocess.run([sys.executable, str(root / "cells" / "xo_cap_bank.py")], capture_output=True, text=True, check=True)
    assert written.stdout == (root / "cells" / "xo_cap_bank.sch").read_text()


def test_number_scales():
    assert spice.number("20k") == 20e3
    assert spice.number("1.5meg") == 1.5e6
    assert spice.number("10u") == pytest.approx(10e-6)
    assert spice.number("32") == 32.0


def test_number_garbled_fails():
    with pytest.raises(spice.SimulationError):
        spice.number("k20")


def test_check_refuses_a_transient_operating_point():
    with pytest.raises(spice.SimulationError):
        spice.check("Transient op started\nTransient op finished successfully\niref_na = 57.8\n", ["iref_na"])


def forced_setup(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 0\n.param vdd=1.62\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    setup = spice.Setup(header, netlist, tmp_path / "run", "slow_cold", 1.62, 0.0)
    return setup, setup.forced(tmp_path / "tester", temp=25, vdd=1.8)


def test_forced_temperature_and_supply_follow_the_header(tmp_path):
    setup, tester = forced_setup(tmp_path)
    lines = tester.preamble("* title").splitlines()
    header = lines.index(f'.include "{setup.header}"')
    assert lines[header + 1:header + 3] == [".temp 25", ".param vdd=1.8"]
    assert (tester.temp, tester.vdd, tester.folder) == (25.0, 1.8, tmp_path / "tester")
    assert (setup.temp, setup.vdd, setup.folder) == (0.0, 1.62, tmp_path / "run")
    assert ".temp" not in setup.preamble("* title")


def test_temperature_in_the_log():
    log = "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n" * 3
    spice.check_temperature(log, 25.0)
    with pytest.raises(spice.SimulationError):
        spice.check_temperature(log, 0.0)


@pytest.mark.parametrize("log", [
    "",
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\nDoing analysis at TEMP = 0.000000 and TNOM = 27.000000\n",
    "Doing analysis at TEMP = nan and TNOM = 27.000000\n",
])
def test_temperature_missing_or_wrong_fails(log):
    with pytest.raises(spice.SimulationError):
        spice.check_temperature(log, 25.0)


def test_ngspice_takes_the_forced_temperature_and_supply(tmp_path):
    _, tester = forced_setup(tmp_path)
    deck = tester.preamble("* forced").split(f'.include "{tester.netlist}"')[0] + """
Vdd vdd 0 {vdd}
.control
op
let vdd_v = v(vdd)
print vdd_v
.endc
"""
    found = spice.run(tester, "forced", deck, ["vdd_v"])
    assert found["vdd_v"] == pytest.approx(1.8)
