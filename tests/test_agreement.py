import pytest

from hooxal import agreement


class TestError:
    def test_larger_error_in_both_orders(self):
        _, worst = agreement.error_pct([110.0, 95.0], [100.0, 100.0])
        assert worst == pytest.approx(10.0)
        _, worst = agreement.error_pct([95.0, 110.0], [100.0, 100.0])
        assert worst == pytest.approx(10.0)

    def test_sign_is_kept(self):
        _, worst = agreement.error_pct([80.0, 105.0], [100.0, 100.0])
        assert worst == pytest.approx(-20.0)

    def test_garbled_fails(self):
        with pytest.raises(ValueError):
            agreement.error_pct([float("nan"), 1.0], [1.0, 1.0])
        with pytest.raises(ValueError):
            agreement.error_pct([], [])
