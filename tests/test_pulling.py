import numpy as np
import pytest

from hooxal import crystal, pulling


def loads_for(offsets_ppm):
    """Loads that put the nominal crystal at the given offsets from 32768 Hz, the pulling formula inverted."""
    pull = crystal.F_NOMINAL * (1 + np.asarray(offsets_ppm) * 1e-6) / crystal.F_SERIES - 1
    return crystal.C1 / (2 * pull) - crystal.C0


def offsets(steep_step, steep_at):
    steps = np.full(63, 1.4)
    steps[steep_at] = steep_step
    return 45 - np.concatenate([[0], np.cumsum(steps)])


def test_load_hand_case():
    # 6 pF in series with 12 pF is 4 pF
    assert pulling.load(6e-12, 12e-12, 0.3e-12) == pytest.approx(4.3e-12, rel=1e-12)


def test_load_on_64_codes():
    codes = pulling.CODES
    loads = pulling.load(6e-12 + codes * 0.1e-12, 12e-12 + codes * 0.2e-12, 0.3e-12)
    assert loads.shape == (64,)
    assert loads[0] == pytest.approx(4.3e-12, rel=1e-12)
    assert loads[63] == pytest.approx(12.3e-12 * 24.6e-12 / 36.9e-12 + 0.3e-12, rel=1e-12)


def test_frequency_hand_case():
    # 3 fF over 2 (1.8 + 4.3) pF is 245.902 ppm above series resonance
    assert pulling.frequency(32000.0, 3e-15, 1.8e-12, 4.3e-12) == pytest.approx(32007.86885, abs=1e-4)


def test_nominal_crystal_at_its_load():
    assert pulling.frequency(crystal.F_SERIES, crystal.C1, crystal.C0, 6.0e-12) == pytest.approx(32768.0, rel=1e-13)


def test_ppm_sign_and_scale():
    assert pulling.ppm(32768.032768, 32768.0) == pytest.approx(1.0, rel=1e-6)
    assert pulling.ppm(32767.967232, 32768.0) == pytest.approx(-1.0, rel=1e-6)


def test_more_load_lowers_the_frequency():
    low, high = pulling.frequency(crystal.F_SERIES, crystal.C1, crystal.C0, [5e-12, 7e-12])
    assert low > high


@pytest.mark.parametrize("steep_at", [0, 31, 62])
def test_span_and_step_wherever_the_steep_step_lies(steep_at):
    span, step = pulling.span_and_step(loads_for(offsets(2.5, steep_at)))
    assert span == pytest.approx(62 * 1.4 + 2.5, abs=1e-6)
    assert step == pytest.approx(2.5, abs=1e-6)


def test_span_and_step_scale_with_c1():
    span, step = pulling.span_and_step(loads_for(offsets(2.5, 0)))
    double_span, double_step = pulling.span_and_step(loads_for(offsets(2.5, 0)), c1=2 * crystal.C1)
    assert double_span == pytest.approx(2 * span, rel=1e-3)
    assert double_step == pytest.approx(2 * step, rel=1e-3)


def garbled():
    loads = loads_for(offsets(2.5, 0))
    flat = loads.copy()
    flat[40] = flat[39]
    swapped = loads.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    missing = loads.copy()
    missing[5] = np.nan
    endless = loads.copy()
    endless[63] = np.inf
    negative = loads - loads[0] - 1e-12
    return {
        "short": loads[:63],
        "long": np.append(loads, loads[-1] + 1e-13),
        "flat": flat,
        "swapped": swapped,
        "reversed": loads[::-1],
        "nan": missing,
        "inf": endless,
        "negative": negative,
        "nested": loads.reshape(8, 8),
    }


@pytest.mark.parametrize("name", sorted(garbled()))
def test_garbled_load_table_fails(name):
    with pytest.raises(pulling.PullingError):
        pulling.span_and_step(garbled()[name])
