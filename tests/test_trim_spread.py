from sizing.trim_spread import least_ripple_point


def test_point_is_the_vertex_of_the_parabola():
    # ripple = (code - 9.3)^2 + 0.1 at codes 8, 9 and 10
    ripple = {code: (code - 9.3) ** 2 + 0.1 for code in range(32)}
    assert abs(least_ripple_point(ripple, 9) - 9.3) < 1e-9


def test_point_stays_at_the_ends_of_the_range():
    ripple = {code: 0.1 + 0.01 * code for code in range(32)}
    assert least_ripple_point(ripple, 0) == 0.0
