import math

import numpy as np
import pytest

from hooxal import crystal, describing, measure, rise

PERIOD = rise.PERIOD


def logistic(time, start, final, tau):
    return final / (1 + (final / start - 1) * np.exp(-time / tau))


def logistic_time(share, start, final, tau):
    return tau * math.log((final / start - 1) / (1 / share - 1))


class TestLevelTimes:
    def test_logistic(self):
        time = (np.arange(20000) + 0.5) * PERIOD
        found = rise.level_times(time, logistic(time, 0.02, 0.3, 0.03), 0.3)
        expected = [logistic_time(share, 0.02, 0.3, 0.03) for share in rise.SHARES]
        assert found == pytest.approx(expected, rel=1e-4, abs=0)

    def test_slower_rise_takes_longer(self):
        time = (np.arange(20000) + 0.5) * PERIOD
        fast = rise.level_times(time, logistic(time, 0.02, 0.3, 0.03), 0.3)
        slow = rise.level_times(time, logistic(time, 0.02, 0.3, 0.06), 0.3)
        assert slow == pytest.approx([2 * value for value in fast], rel=1e-3, abs=0)

    def test_shares_in_order(self):
        time = (np.arange(20000) + 0.5) * PERIOD
        found = rise.level_times(time, logistic(time, 0.02, 0.3, 0.03), 0.3)
        assert found[0] < found[1] < found[2]

    def test_falling_envelope_fails(self):
        time = (np.arange(2000) + 0.5) * PERIOD
        with pytest.raises(measure.MeasureError, match="starts above"):
            rise.level_times(time, 0.3 - logistic(time, 0.02, 0.28, 0.003), 0.3)

    def test_never_reaching_fails(self):
        time = (np.arange(2000) + 0.5) * PERIOD
        with pytest.raises(measure.MeasureError, match="never reaches 99%"):
            rise.level_times(time, logistic(time, 0.02, 0.29, 0.003), 0.3)

    def test_garbled_fails(self):
        time = (np.arange(100) + 0.5) * PERIOD
        amplitudes = logistic(time, 0.02, 0.3, 0.0003)
        with pytest.raises(measure.MeasureError):
            rise.level_times(time[::-1], amplitudes, 0.3)
        with pytest.raises(measure.MeasureError):
            rise.level_times(time, np.where(time > 50 * PERIOD, np.nan, amplitudes), 0.3)
        with pytest.raises(measure.MeasureError):
            rise.level_times(time, amplitudes[:-1], 0.3)
        with pytest.raises(measure.MeasureError):
            rise.level_times(time, amplitudes, float("nan"))


class TestSettledTail:
    def test_flat_tail(self):
        time = (np.arange(1000) + 0.5) * PERIOD
        final, rnet = rise.settled_tail(time, np.full(time.size, 0.3), 300, 27e3)
        assert final == pytest.approx(0.3, rel=1e-12, abs=0)
        assert abs(rnet) < 1e-6

    def test_slow_growth_is_read(self):
        # 500 ohm net, under the settled share of 27 kohm
        time = (np.arange(1000) + 0.5) * PERIOD
        amplitudes = 0.3 * np.exp(500 / (2 * crystal.L1) * time)
        final, rnet = rise.settled_tail(time, amplitudes, 300, 27e3)
        assert rnet == pytest.approx(500, rel=1e-4, abs=0)
        assert final == pytest.approx(np.mean(amplitudes[-300:]), rel=1e-12, abs=0)

    def test_moving_tail_fails_both_ways(self):
        time = (np.arange(1000) + 0.5) * PERIOD
        for sign in (1, -1):
            amplitudes = 0.3 * np.exp(sign * 2e3 / (2 * crystal.L1) * time)
            with pytest.raises(measure.MeasureError, match="still moves"):
                rise.settled_tail(time, amplitudes, 300, 27e3)

    def test_short_or_garbled_fails(self):
        time = (np.arange(500) + 0.5) * PERIOD
        with pytest.raises(measure.MeasureError, match="fewer than"):
            rise.settled_tail(time, np.full(time.size, 0.3), 300, 27e3)
        time = (np.arange(1000) + 0.5) * PERIOD
        amplitudes = np.full(time.size, 0.3)
        amplitudes[-5] = np.nan
        with pytest.raises(measure.MeasureError):
            rise.settled_tail(time, amplitudes, 300, 27e3)


class TestBlocks:
    def test_means(self):
        centres, values = rise.block_envelope(np.arange(25.0), np.arange(1.0, 26.0), 10)
        assert list(centres) == [4.5, 14.5]
        assert list(values) == [5.5, 15.5]

    def test_garbled_fails(self):
        with pytest.raises(measure.MeasureError):
            rise.block_envelope(np.arange(15.0), np.ones(15), 10)
        with pytest.raises(measure.MeasureError):
            rise.block_envelope(np.arange(30.0), np.ones(29), 10)
        with pytest.raises(measure.MeasureError):
            rise.block_envelope(np.arange(30.0), np.zeros(30), 10)


class TestModelTimes:
    def test_constant_resistance(self):
        # with a flat Rneg the envelope grows as exp(t (R - ESR) / 2 L1)
        found = rise.model_times([0.0, 1.0], [400e3, 400e3], 27e3, 0.02, 0.3)
        rate = 373e3 / (2 * crystal.L1)
        expected = [math.log(share * 0.3 / 0.02) / rate for share in rise.SHARES]
        assert found == pytest.approx(expected, rel=1e-6, abs=0)

    def test_curve_falling_to_the_esr_is_slower(self):
        flat = rise.model_times([0.0, 0.32], [400e3, 400e3], 27e3, 0.02, 0.3)
        falling = rise.model_times([0.0, 0.32], [400e3, 20e3], 27e3, 0.02, 0.3)
        assert all(slow > 1.1 * fast for slow, fast in zip(falling, flat))

    def test_final_above_the_crossing_fails(self):
        with pytest.raises(measure.MeasureError, match="falls to the ESR"):
            rise.model_times([0.0, 0.3], [400e3, 20e3], 27e3, 0.02, 0.3)


class TestCircuit:
    def test_with_the_squarer(self):
        assert rise.circuit(32, True) == describing.whole_circuit(32)

    def test_without_the_squarer(self):
        text = rise.circuit(32, False)
        assert ".subckt hooxal_quiet " in text
        assert not any(line.lower().startswith("xsquarer") for line in text.splitlines())
        assert "Rquiet clk vss 1meg" in text
        assert " hooxal_quiet\n" in text
        for block in ("xbias", "xcore", "xreg", "xbankxi", "xbankxo1", "xbankxo2"):
            assert any(line.lower().startswith(block + " ") for line in text.splitlines())

    def test_top_without_a_squarer_fails(self, monkeypatch):
        header, instances = describing.top_instances()
        kept = [line for line in instances if not line.lower().startswith("xsquarer")]
        monkeypatch.setattr(describing, "top_instances", lambda: (header, kept))
        with pytest.raises(Exception, match="squarer"):
            rise.circuit(32, False)
