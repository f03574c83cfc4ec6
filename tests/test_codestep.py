import re

import pytest

from hooxal import codestep, loopstep, spice

CASES = spice.ROOT / "tests" / "cases"


def levels(lines, bit):
    """The trim source of one bit: its level before and after the edge."""
    line = next(line for line in lines.splitlines() if line.startswith(f"Vtrim{bit} "))
    points = re.search(r"pwl\((.*)\)", line)[1].split()
    return points[1], points[-1]


class TestStepSources:
    def test_32_to_24(self):
        lines = codestep.step_sources(32, 24, 1e-3)
        found = [levels(lines, bit) for bit in range(6)]
        assert found == [("0", "0")] * 3 + [("0", "{vdd}")] * 2 + [("{vdd}", "0")]

    def test_31_to_32(self):
        lines = codestep.step_sources(31, 32, 1e-3)
        found = [levels(lines, bit) for bit in range(6)]
        assert found == [("{vdd}", "0")] * 5 + [("0", "{vdd}")]

    def test_each_input_through_its_resistor(self):
        lines = codestep.step_sources(31, 32, 1e-3)
        for bit in range(6):
            assert f"Rtrim{bit} trims{bit} trim{bit} 10k" in lines

    def test_edge_at_the_step(self):
        line = codestep.step_sources(0, 1, 2e-3).splitlines()[0]
        times = [float(word) for word in re.search(r"pwl\((.*)\)", line)[1].split()[::2]]
        assert times[1] == pytest.approx(2e-3)
        assert times[2] - times[1] == pytest.approx(codestep.EDGE)




class TestCrystalWithStep:
    def test_resistor_becomes_the_step(self):
        text = loopstep.crystal_with_step(27e3, 3e-3)
        lines = text.splitlines()
        assert lines[0].startswith(".subckt crystal_esr_step a b ")
        assert lines[-1] == ".ends crystal_esr_step"
        assert not any(line.startswith("Rm ") for line in lines)
        step = next(line for line in lines if line.startswith("Bm m2 b "))
        assert "27000" in step and "3.000000000e-03" in step

    def test_the_rest_of_the_crystal_is_kept(self):
        text = loopstep.crystal_with_step(27e3, 3e-3)
        for element in ("Lm a m1", "Cm m1 m2", "C0 a b", "Ikick m1 a"):
            assert element in text

    def test_crystal_without_its_resistor(self, monkeypatch):
        monkeypatch.setattr(spice, "ROOT", CASES / "crystal_no_resistor")
        with pytest.raises(spice.SimulationError):
            loopstep.crystal_with_step(27e3, 3e-3)
