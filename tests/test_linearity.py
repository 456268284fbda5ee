import pytest

from angcsa.linearity import inl_pct, read_points

CHARGES = [0.5, 1, 2, 5, 10, 15, 20]


def test_straight_line_has_no_inl():
    peaks = [15.0 * q + 0.3 for q in CHARGES]
    assert inl_pct(CHARGES, peaks) == pytest.approx(0.0, abs=1e-9)


def test_single_point_error_gives_known_inl():
    # 3 mV at 10 fC: residual 3*(1 - h) with leverage h = 1/7 + (10 - 7.643)^2/346.36,
    # over a full scale of 300 + 3*(1/7 + 12.357*2.357/346.36) mV
    peaks = [15.0 * q for q in CHARGES]
    peaks[4] += 3.0
    mean = sum(CHARGES) / 7
    spread = sum((q - mean) ** 2 for q in CHARGES)
    residual = 3.0 * (1 - 1 / 7 - (10 - mean) ** 2 / spread)
    full_scale = 300.0 + 3.0 * (1 / 7 + (20 - mean) * (10 - mean) / spread)
    assert inl_pct(CHARGES, peaks) == pytest.approx(residual / full_scale * 100, rel=1e-6)
    assert inl_pct(CHARGES, peaks) == pytest.approx(0.839, abs=0.002)


def test_compression_is_caught():
    # 2 % compression at 20 fC bows the curve by about a quarter percent of full scale
    peaks = [15.0 * q * (1 - 0.001 * q) for q in CHARGES]
    assert inl_pct(CHARGES, peaks) == pytest.approx(0.2735, abs=0.002)


def test_inl_does_not_depend_on_sign_or_order():
    peaks = [15.0 * q * (1 - 0.001 * q) for q in CHARGES]
    reference = inl_pct(CHARGES, peaks)
    assert inl_pct(CHARGES, [-p for p in peaks]) == pytest.approx(reference)
    assert inl_pct(CHARGES[::-1], peaks[::-1]) == pytest.approx(reference)


@pytest.mark.parametrize("peaks", [
    [15.0 * q for q in CHARGES[:-1]],
    [15.0 * q for q in CHARGES[:-1]] + [float("nan")],
])
def test_bad_points_fail(peaks):
    with pytest.raises(ValueError):
        inl_pct(CHARGES, peaks)


def test_reader_fails_on_missing_charge():
    lines = [f"linearity_point {q} {15 * q}" for q in CHARGES[:-1]]
    with pytest.raises(ValueError):
        read_points(lines, CHARGES)


def test_reader_fails_on_garbled_line():
    lines = [f"linearity_point {q} {15 * q}" for q in CHARGES] + ["linearity_point 3"]
    with pytest.raises(ValueError):
        read_points(lines, CHARGES)


def test_reader_fails_on_duplicate():
    lines = [f"linearity_point {q} {15 * q}" for q in CHARGES] + ["linearity_point 20 301"]
    with pytest.raises(ValueError):
        read_points(lines, CHARGES)


def test_reader_returns_sorted_points():
    lines = ["noise"] + [f"linearity_point {q} {15 * q}" for q in reversed(CHARGES)]
    charges, peaks = read_points(lines, CHARGES)
    assert charges == sorted(CHARGES)
    assert peaks == [15 * q for q in sorted(CHARGES)]
