import numpy as np
import pytest

from hooxal import settle, spice


def write(folder, log, wave=True):
    (folder / "run.log").write_text(log)
    if wave:
        time = np.linspace(0, 1.01e-3, 10101)
        current = np.where(time < 10e-6, 0.0, 25e-9 * (1 - np.exp(-(time - 10e-6) / 50e-6)))
        np.savetxt(folder / "refstart_wave.txt", np.column_stack([time, current]))


def test_settle_from_the_ramp_end(tmp_path, monkeypatch, capsys):
    write(tmp_path, "iref_na = 25\nramp_end_s = 1e-05\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    printed = capsys.readouterr().out
    assert printed.startswith("settle_ms = ")
    assert float(printed.split("=")[1]) == pytest.approx(50e-6 * np.log(50) * 1e3, rel=0.01)


def test_missing_ramp_end_fails(tmp_path, monkeypatch):
    write(tmp_path, "iref_na = 25\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        settle.main()


def test_missing_waveform_fails(tmp_path, monkeypatch):
    write(tmp_path, "iref_na = 25\nramp_end_s = 1e-05\n", wave=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        settle.main()


def test_failed_measure_in_the_log_fails(tmp_path, monkeypatch):
    write(tmp_path, "meas tran ifinal failed!\niref_na = 25\nramp_end_s = 1e-05\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.SimulationError):
        settle.main()


def test_reference_that_never_settles_reads_the_whole_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("iref_na = 25\nramp_end_s = 1e-05\n")
    time = np.linspace(0, 1.01e-3, 10101)
    np.savetxt(tmp_path / "refstart_wave.txt", np.column_stack([time, np.full_like(time, 1e-12)]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    settle.main()
    printed = capsys.readouterr().out.splitlines()
    assert printed[0].startswith("* the reference has not settled")
    assert float(printed[-1].split("=")[1]) == pytest.approx(1.0, rel=1e-6)
