import numpy as np
import pytest

from irlpi.errors import IrlpiError
from irlpi.reduce.moments import Pi, admittance_moments, pi_model


def stamp(matrix, first, second, value):
    matrix[first, first] += value
    matrix[second, second] += value
    matrix[first, second] -= value
    matrix[second, first] -= value


def ladder(resistances, capacitances):
    """Node 0 with capacitances[0], then one series resistance and one grounded capacitance per section."""
    size = len(capacitances)
    conductance = np.zeros((size, size))
    for node, resistance in enumerate(resistances):
        stamp(conductance, node, node + 1, 1 / resistance)
    return conductance, np.diag(capacitances)


def uniform_line(resistance, capacitance, sections):
    """An open line as pi sections, half a section's capacitance at each end of it."""
    size = sections + 1
    conductance = np.zeros((size, size))
    grounded = np.zeros(size)
    for node in range(sections):
        stamp(conductance, node, node + 1, sections / resistance)
        grounded[node] += capacitance / sections / 2
        grounded[node + 1] += capacitance / sections / 2
    return conductance, np.diag(grounded)


# moments

def test_two_section_ladder_against_the_hand_expansion():
    # Y(s) = s C0 + A / (1 + R1 A) with A = s C1 + s C2 / (1 + s R2 C2)
    #      = s (C1 + C2) - s^2 R2 C2^2 + s^3 R2^2 C2^3 - ...
    # so y1 = C0 + C1 + C2, y2 = -R1 (C1 + C2)^2 - R2 C2^2,
    # y3 = R1^2 (C1 + C2)^3 + 2 R1 R2 C2^2 (C1 + C2) + R2^2 C2^3
    first_ohm, second_ohm = 100.0, 300.0
    pin, middle, end = 1e-15, 2e-15, 5e-15
    moments = admittance_moments(*ladder((first_ohm, second_ohm), (pin, middle, end)))

    downstream = middle + end
    # 8 fF, -(100 * 49 + 300 * 25) ohm fF^2 and 100^2 * 343 + 2 * 100 * 300 * 25 * 7 + 300^2 * 125
    y1 = pin + middle + end
    y2 = -(first_ohm * downstream ** 2 + second_ohm * end ** 2)
    y3 = (first_ohm ** 2 * downstream ** 3 + 2 * first_ohm * second_ohm * end ** 2 * downstream
          + second_ohm ** 2 * end ** 3)
    assert y1 == pytest.approx(8e-15, rel=1e-12, abs=0)
    assert y2 == pytest.approx(-12.4e-27, rel=1e-12, abs=0)
    assert y3 == pytest.approx(25.18e-39, rel=1e-12, abs=0)
    assert abs(moments[0]) < 1e-12 / first_ohm
    assert moments[1:] == pytest.approx((y1, y2, y3), rel=1e-12, abs=0)


def test_moments_do_not_depend_on_node_order():
    conductance, capacitance = ladder((100.0, 300.0), (1e-15, 2e-15, 5e-15))
    order = [0, 2, 1]
    shuffled = admittance_moments(conductance[np.ix_(order, order)], capacitance[np.ix_(order, order)])
    assert shuffled[1:] == pytest.approx(admittance_moments(conductance, capacitance)[1:], rel=1e-12, abs=0)


def test_coupling_capacitance_counts_through_its_far_node():
    # node 0 - 200 ohm - node 1, with 3 fF between them and 4 fF from node 1 to ground; the 3 fF carries no
    # charge at DC, so y1 is 4 fF, and y2 = -R (4 fF)^2 as for the plain pi
    conductance = np.zeros((2, 2))
    capacitance = np.zeros((2, 2))
    stamp(conductance, 0, 1, 1 / 200.0)
    stamp(capacitance, 0, 1, 3e-15)
    capacitance[1, 1] += 4e-15
    moments = admittance_moments(conductance, capacitance)
    assert moments[1] == pytest.approx(4e-15, rel=1e-12, abs=0)
    assert moments[2] == pytest.approx(-200.0 * 16e-30, rel=1e-12, abs=0)


# pi models

@pytest.mark.parametrize("near, far", [(3e-15, 11e-15), (11e-15, 3e-15)])
def test_a_network_that_is_a_pi_gives_itself_back(near, far):
    pi = Pi(near, 700.0, far)
    moments = admittance_moments(*pi.matrices())
    assert moments[1:] == pytest.approx((near + far, -700.0 * far ** 2, 700.0 ** 2 * far ** 3), rel=1e-12, abs=0)
    model = pi_model(moments)
    assert model.near_f == pytest.approx(near, rel=1e-12, abs=0)
    assert model.far_f == pytest.approx(far, rel=1e-12, abs=0)
    assert model.resistance_ohm == pytest.approx(700.0, rel=1e-12, abs=0)
    assert model.total_f == pytest.approx(14e-15, rel=1e-12, abs=0)


def test_a_uniform_line_approaches_the_textbook_pi():
    # C/6, 5C/6 and 12R/25 of the distributed line; the section ladder approaches them as 1/N^2, with
    # C near off by 2.5e-6 of itself at 1000 sections
    model = pi_model(admittance_moments(*uniform_line(1000.0, 100e-15, 1000)))
    assert model.near_f == pytest.approx(100e-15 / 6, rel=1e-5, abs=0)
    assert model.far_f == pytest.approx(500e-15 / 6, rel=1e-5, abs=0)
    assert model.resistance_ohm == pytest.approx(480.0, rel=1e-5, abs=0)


# refusals

PLAIN = (0.0, 14e-15, -700.0 * 11e-15 ** 2, 700.0 ** 2 * 11e-15 ** 3)


@pytest.mark.parametrize("index, value, sign", [(1, -14e-15, "y1"), (1, 0.0, "y1"), (2, 8.47e-26, "y2"),
                                                (2, 0.0, "y2"), (3, -6.52e-38, "y3"), (3, 0.0, "y3")])
def test_moments_of_the_wrong_sign_are_refused(index, value, sign):
    moments = list(PLAIN)
    moments[index] = value
    with pytest.raises(IrlpiError, match=rf"{sign} .* do not have the signs of an RC load"):
        pi_model(moments)


def test_a_network_with_a_resistor_to_ground_is_refused():
    conductance, capacitance = ladder((100.0, 300.0), (1e-15, 2e-15, 5e-15))
    conductance[2, 2] += 1 / 1e6
    moments = admittance_moments(conductance, capacitance)
    assert moments[0] > 0
    with pytest.raises(IrlpiError, match="resistive path to ground"):
        pi_model(moments)


def test_y0_just_past_its_limit_is_refused_and_just_inside_accepted():
    # the limit is 1e-9 y1^2 / -y2
    limit = 1e-9 * PLAIN[1] ** 2 / -PLAIN[2]
    for sign in (1, -1):
        with pytest.raises(IrlpiError, match="resistive path to ground"):
            pi_model((sign * 1.01 * limit, *PLAIN[1:]))
        assert pi_model((sign * 0.99 * limit, *PLAIN[1:])).far_f == pytest.approx(11e-15, rel=1e-12, abs=0)


def test_moments_with_no_positive_near_capacitance_are_refused():
    # C far = y2^2 / y3 = 2 fF against y1 of 1 fF, and exactly y1 for the second
    with pytest.raises(IrlpiError, match="no positive pi"):
        pi_model((0.0, 1e-15, -2e-27, 2e-39))
    with pytest.raises(IrlpiError, match="no positive pi"):
        pi_model((0.0, 2e-15, -2e-27, 2e-39))


@pytest.mark.parametrize("moments, message", [((0.0, 1e-15, -1e-27), "not 3 of them"),
                                              ((0.0, float("nan"), -1e-27, 1e-39), "not finite"),
                                              ((0.0, 1e-15, -1e-27, float("inf")), "not finite")])
def test_short_or_unfinished_moments_are_refused(moments, message):
    with pytest.raises(IrlpiError, match=message):
        pi_model(moments)


@pytest.mark.parametrize("conductance, capacitance, message", [
    (np.eye(3), np.eye(2), "must be square matrices of one size"),
    (np.ones((2, 3)), np.ones((2, 3)), "must be square matrices of one size"),
    (np.ones(3), np.ones(3), "must be square matrices of one size"),
    ([[1.0]], [[1e-15]], "needs a node besides the driven one"),
    # node 2 hangs on a capacitor alone
    ([[1.0, -1.0, 0.0], [-1.0, 1.0, 0.0], [0.0, 0.0, 0.0]], np.diag([1e-15, 1e-15, 1e-15]),
     "without a resistive path"),
])
def test_garbled_matrices_are_refused(conductance, capacitance, message):
    with pytest.raises(IrlpiError, match=message):
        admittance_moments(conductance, capacitance)


def test_a_matrix_that_is_not_finite_gives_no_pi():
    conductance, capacitance = Pi(3e-15, 700.0, 11e-15).matrices()
    capacitance = capacitance.copy()
    capacitance[1, 1] = float("nan")
    with pytest.raises(IrlpiError, match="not finite"):
        pi_model(admittance_moments(conductance, capacitance))


def test_an_unsymmetric_conductance_matrix_is_refused():
    # factoring the lower triangle alone would give the intact ladder's moments for a matrix whose upper
    # triangle is garbled
    conductance, capacitance = ladder((100.0, 300.0), (1e-15, 2e-15, 5e-15))
    garbled = conductance.copy()
    garbled[1, 2] /= 2
    with pytest.raises(IrlpiError, match="conductance matrix is not symmetric"):
        admittance_moments(garbled, capacitance)
