import numpy as np
import pytest

from hooxal import measure, recovery, spice

FREQ = 32768.0
PERIOD = 1 / FREQ


def clock(duties, points=1000, high=1.8):
    """A clock of one period per entry, high for that share of its period from its rising edge."""
    cycles = len(duties)
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    index = np.minimum((time / PERIOD).astype(int), cycles - 1)
    phase = time / PERIOD - index
    value = np.where(phase < np.asarray(duties)[index], high, 0.0)
    # start low so that the first rising edge is seen
    value[0] = 0.0
    return time, value


class TestCycleDuties:
    def test_known_duties(self):
        time, value = clock([0.3, 0.5, 0.7, 0.5])
        _, _, duties = measure.cycle_duties(time, value, 0.9)
        assert duties == pytest.approx([30.0, 50.0, 70.0], abs=0.2)

    def test_swapped_polarity_gives_the_complement(self):
        time, value = clock([0.3, 0.3, 0.3, 0.3])
        _, _, duties = measure.cycle_duties(time, 1.8 - value, 0.9)
        assert duties == pytest.approx([70.0, 70.0, 70.0], abs=0.2)


class TestRecoveryTime:
    def test_known_recovery(self):
        # the step lands at the start of period 10; periods 10 to 13 are out of the band
        duties = [0.5] * 10 + [0.2, 0.3, 0.35, 0.38] + [0.5] * 30
        time, value = clock(duties)
        start = 10 * PERIOD + 0.1 * PERIOD
        assert measure.recovery_time(time, value, 0.9, start, PERIOD, 40, 60) == pytest.approx(3.9 * PERIOD, rel=1e-3)

    def test_high_and_low_excursions_count_alike(self):
        low = [0.5] * 10 + [0.2] * 4 + [0.5] * 30
        high = [0.5] * 10 + [0.8] * 4 + [0.5] * 30
        start = 10 * PERIOD
        found = [measure.recovery_time(*clock(duties), 0.9, start, PERIOD, 40, 60) for duties in (low, high)]
        assert found == pytest.approx([4 * PERIOD, 4 * PERIOD], rel=1e-3)

    def test_the_last_failing_period_counts_in_either_order(self):
        early = [0.5] * 10 + [0.2] * 2 + [0.5] * 10 + [0.45, 0.3] + [0.5] * 20
        late = [0.5] * 10 + [0.45, 0.3] + [0.5] * 10 + [0.2] * 2 + [0.5] * 20
        start = 10 * PERIOD
        for duties in (early, late):
            assert measure.recovery_time(*clock(duties), 0.9, start, PERIOD, 40, 60) == pytest.approx(14 * PERIOD, rel=1e-3)

    def test_inside_the_band_from_the_start(self):
        time, value = clock([0.5] * 10 + [0.45, 0.55] + [0.5] * 10)
        assert measure.recovery_time(time, value, 0.9, 10 * PERIOD, PERIOD, 40, 60) == 0.0

    def test_failing_at_the_end_gives_the_run(self):
        time, value = clock([0.5] * 10 + [0.3] * 20)
        start = 10 * PERIOD
        assert measure.recovery_time(time, value, 0.9, start, PERIOD, 40, 60) == pytest.approx(time[-1] - start)

    def test_stopped_clock_gives_the_run(self):
        time, value = clock([0.5] * 10 + [1.0] * 20)
        start = 10 * PERIOD
        assert measure.recovery_time(time, value, 0.9, start, PERIOD, 40, 60) == pytest.approx(time[-1] - start)

    def test_missed_edges_count_as_failing(self):
        # high from 12 to 14.5 periods: the period from 12 to 15 has a duty of 83% and lasts three
        duties = [0.5] * 12 + [1.0, 1.0] + [0.5] * 20
        time, value = clock(duties)
        assert measure.recovery_time(time, value, 0.9, 10 * PERIOD, PERIOD, 40, 60) == pytest.approx(5 * PERIOD, rel=1e-2)

    def test_long_period_inside_the_band_still_fails(self):
        # high from 12 to 13 periods and low to 14: a duty of 50% over two periods
        duties = [0.5] * 12 + [1.0, 0.0] + [0.5] * 20
        time, value = clock(duties)
        assert measure.recovery_time(time, value, 0.9, 10 * PERIOD, PERIOD, 40, 60) == pytest.approx(4 * PERIOD, rel=1e-2)

    def test_garbled_fails(self):
        time, value = clock([0.5] * 20)
        value[500] = np.nan
        with pytest.raises(measure.MeasureError):
            measure.recovery_time(time, value, 0.9, 5 * PERIOD, PERIOD, 40, 60)

    def test_start_outside_fails(self):
        time, value = clock([0.5] * 20)
        with pytest.raises(measure.MeasureError):
            measure.recovery_time(time, value, 0.9, 30 * PERIOD, PERIOD, 40, 60)


LOG = "step_s = {step}\nperiod_s = {period}\nlevel_v = 1.8\nshift_v = -0.21\nxi_shift_v = {moved}\n"


def write(folder, duties, moved=-0.21, log=None, wave=True):
    step = 10 * PERIOD
    (folder / "run.log").write_text(log if log is not None else LOG.format(step=step, period=PERIOD, moved=moved))
    if wave:
        time, value = clock(duties)
        np.savetxt(folder / "squarer_step_wave.txt", np.column_stack([time, value]))


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("recovery_ms = ")
    return float(lines[0].split("=")[1])


class TestPost:
    def test_known_recovery(self, tmp_path, monkeypatch, capsys):
        write(tmp_path, [0.5] * 10 + [0.25] * 5 + [0.5] * 30)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        recovery.main()
        assert printed(capsys) == pytest.approx(5 * PERIOD * 1e3, rel=1e-3)

    def test_worst_duty_either_side(self, tmp_path, monkeypatch, capsys):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        for duties, worst in (([0.35, 0.75], 75.0), ([0.75, 0.35], 75.0), ([0.25, 0.65], 25.0), ([0.65, 0.25], 25.0)):
            write(tmp_path, [0.5] * 10 + duties + [0.5] * 30)
            recovery.main()
            lines = capsys.readouterr().out.splitlines()
            assert lines[1].startswith("worst_duty_pct = ")
            assert float(lines[1].split("=")[1]) == pytest.approx(worst, abs=0.2)

    def test_never_back_prints_the_run(self, tmp_path, monkeypatch, capsys):
        write(tmp_path, [0.5] * 10 + [0.25] * 30)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        recovery.main()
        assert printed(capsys) == pytest.approx(30 * PERIOD * 1e3, rel=1e-3)

    def test_step_that_missed_xi_fails(self, tmp_path, monkeypatch):
        write(tmp_path, [0.5] * 40, moved=-0.01)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(spice.SimulationError):
            recovery.main()

    def test_missing_waveform_fails(self, tmp_path, monkeypatch):
        write(tmp_path, [0.5] * 40, wave=False)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(spice.SimulationError):
            recovery.main()

    def test_missing_value_fails(self, tmp_path, monkeypatch):
        write(tmp_path, [0.5] * 40, log=f"step_s = {10 * PERIOD}\nperiod_s = {PERIOD}\nlevel_v = 1.8\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(spice.SimulationError):
            recovery.main()

    def test_failed_measure_in_the_log_fails(self, tmp_path, monkeypatch):
        log = "Error: the xi measure before the step failed\n" + LOG.format(step=10 * PERIOD, period=PERIOD, moved=-0.21)
        write(tmp_path, [0.5] * 40, log=log)
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises(spice.SimulationError):
            recovery.main()

    def test_garbled_waveform_fails(self, tmp_path, monkeypatch):
        write(tmp_path, [0.5] * 40)
        (tmp_path / "squarer_step_wave.txt").write_text("0 0\n1e-6 nan\n2e-6 0\n")
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        with pytest.raises((spice.SimulationError, measure.MeasureError)):
            recovery.main()
