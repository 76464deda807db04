# Guard on small-value comparisons

import pytest


def test_small_value_without_abs_is_refused():
    print("approx: a femtofarad compared without abs is refused")
    with pytest.raises(ValueError, match="needs abs"):
        pytest.approx(30e-15, rel=1e-3)
    with pytest.raises(ValueError, match="needs abs"):
        pytest.approx([1.0, 2e-12])


def test_small_value_with_abs_catches_a_factor_of_two():
    assert 30e-15 == pytest.approx(30.01e-15, rel=1e-3, abs=0)
    assert 60e-15 != pytest.approx(30e-15, rel=1e-3, abs=0)


def test_ordinary_values_keep_the_default():
    assert 2000.0 == pytest.approx(2000.0000001)
    assert 0.0 == pytest.approx(0.0)
