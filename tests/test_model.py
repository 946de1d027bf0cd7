import math

import numpy as np
import pytest

from model.amplifier import (DrainNoise, Loop, ModelError, closed_loop_harmonic, damping, gain_error, input_noise,
                             loop_gain, phase_margin, scale_harmonic, settling_time_01, step_response,
                             track_error, unity_gain_frequency)

# A loop near the fast mode at tt: 80 MHz open-loop unity gain, feedback factor 1/3.
GM1 = 2.0e-3
CC = GM1 / (2 * np.pi * 80e6)
BETA = 1 / 3


def one_pole(gm1=GM1, cc=CC):
    """Output pole, gain and slew current far enough away that one pole is left."""
    return Loop(A0=1e9, gm1=gm1, Cc=cc, p2=1e14, beta=BETA, I_slew=1.0)


def tau(loop):
    return 1 / (loop.beta * unity_gain_frequency(loop.gm1, loop.Cc))


# SETTLING
def test_one_pole_loop_settles_in_ln_1000_time_constants():
    loop = one_pole()
    assert settling_time_01(loop, 1.0) == pytest.approx(math.log(1000) * tau(loop), rel=2e-3)


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_settling_does_not_depend_on_the_sign_of_a_linear_step(step):
    loop = one_pole()
    assert settling_time_01(loop, step) == pytest.approx(math.log(1000) * tau(loop), rel=2e-3)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_cc_moves_settling_past_the_agreement_limit(factor):
    nominal = settling_time_01(one_pole(), 1.0)
    changed = settling_time_01(one_pole(cc=CC * factor), 1.0)
    assert changed / nominal == pytest.approx(factor, rel=1e-2)
    assert abs(changed / nominal - 1) > 0.15


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_in_gm1_moves_settling_past_the_agreement_limit(factor):
    nominal = settling_time_01(one_pole(), 1.0)
    changed = settling_time_01(one_pole(gm1=GM1 * factor), 1.0)
    assert changed / nominal == pytest.approx(1 / factor, rel=1e-2)


def test_slew_limit_adds_the_slew_time():
    linear = one_pole()
    rate = 1e8                                   # 100 V/us
    slewing = Loop(A0=1e9, gm1=GM1, Cc=CC, p2=1e14, beta=BETA, I_slew=rate * CC)
    step = 1.0
    # Slews until the remaining error is rate times tau, then settles from there.
    expected = (step - rate * tau(linear)) / rate + tau(linear) * math.log(1000 * rate * tau(linear) / step)
    assert settling_time_01(slewing, step) == pytest.approx(expected, rel=1e-2)


@pytest.mark.parametrize("zeta", [0.5, 0.7])
def test_two_pole_loop_gives_its_known_overshoot(zeta):
    omega_c = BETA * GM1 / CC
    loop = Loop(A0=1e9, gm1=GM1, Cc=CC, p2=4 * zeta ** 2 * omega_c, beta=BETA, I_slew=1.0)
    assert damping(loop)[1] == pytest.approx(zeta)
    t = np.linspace(0, 30 / omega_c, 30001)
    overshoot = step_response(loop, 1.0, t).max() - 1.0
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-3)


def test_track_error_falls_with_track_time_as_the_time_constant_says():
    loop = one_pole()
    short, long = track_error(loop, 2.0, 5 * tau(loop)), track_error(loop, 2.0, 10 * tau(loop))
    assert short == pytest.approx(100 * math.exp(-5), rel=1e-3)
    assert long == pytest.approx(100 * math.exp(-10), rel=1e-3)


# GAIN AND MARGIN
def test_gain_error_is_one_over_one_plus_loop_gain():
    loop = Loop(A0=1e4, gm1=GM1, Cc=CC, p2=1e10, beta=BETA, I_slew=1.0)
    assert gain_error(loop) == pytest.approx(1 / (1 + 1e4 / 3))
    assert abs(loop_gain(loop, 0.0)) == pytest.approx(1e4 / 3)


def test_phase_margin_of_a_two_pole_loop():
    omega_c = BETA * GM1 / CC
    loop = Loop(A0=1e9, gm1=GM1, Cc=CC, p2=omega_c, beta=BETA, I_slew=1.0)
    # Crossover where x * sqrt(1 + x^2) = 1 with x = omega / p2.
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert phase_margin(loop) == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.01)


# DISTORTION
def test_hd3_is_divided_by_the_loop_gain_at_three_times_the_fundamental():
    loop = one_pole()
    f = 1e6
    closed = closed_loop_harmonic(1e-3, 3, f, loop)
    assert closed == pytest.approx(1e-3 / abs(1 + loop_gain(loop, 3 * f)))
    assert closed > 2.5 * 1e-3 / abs(1 + loop_gain(loop, f))


@pytest.mark.parametrize("k, expected", [(2, 2e-3), (3, 4e-3)])
def test_harmonics_grow_with_amplitude_by_their_order(k, expected):
    assert scale_harmonic(1e-3, k, 1.0, 0.5) == pytest.approx(expected)


# NOISE
KT = 1.380649e-23 * 300.15


def test_noise_of_the_input_pair_alone():
    pair = DrainNoise(gm=2e-3, gamma=2 / 3, flicker=0.0)
    assert input_noise(2e-3, [pair], 27.0) == pytest.approx(math.sqrt(2 * 4 * KT * (2 / 3) / 2e-3))


def test_a_load_of_the_pair_transconductance_doubles_the_noise_power():
    pair = DrainNoise(gm=2e-3, gamma=1.0, flicker=0.0)
    sink = DrainNoise(gm=2e-3, gamma=1.0, flicker=0.0)
    assert input_noise(2e-3, [pair, sink], 27.0) == pytest.approx(input_noise(2e-3, [pair], 27.0) * math.sqrt(2))


def test_flicker_falls_as_one_over_f():
    flicker = DrainNoise(gm=0.0, gamma=0.0, flicker=1e-22)
    at_1mhz = input_noise(2e-3, [flicker], 27.0, 1e6)
    assert at_1mhz == pytest.approx(math.sqrt(2 * 1e-22) / 2e-3)
    assert input_noise(2e-3, [flicker], 27.0, 4e6) == pytest.approx(at_1mhz / 2)


def test_source_resistance_adds_its_own_density():
    quiet = DrainNoise(gm=0.0, gamma=0.0, flicker=0.0)
    assert input_noise(2e-3, [quiet], 27.0, source_resistance=100.0) == pytest.approx(math.sqrt(4 * KT * 100.0))


@pytest.mark.parametrize("field, value", [("gm", float("nan")), ("gamma", -0.1), ("flicker", float("inf"))])
def test_a_garbled_noise_parameter_fails(field, value):
    parameters = dict(gm=2e-3, gamma=1.0, flicker=0.0)
    parameters[field] = value
    with pytest.raises(ModelError):
        DrainNoise(**parameters)


def test_noise_without_input_gain_fails():
    with pytest.raises(ModelError):
        input_noise(0.0, [DrainNoise(gm=2e-3, gamma=1.0, flicker=0.0)], 27.0)


# BAD PARAMETERS
@pytest.mark.parametrize("field, value", [("gm1", 0.0), ("Cc", -1e-12), ("p2", float("nan")), ("beta", 1.5),
                                          ("A0", float("inf"))])
def test_a_missing_or_garbled_parameter_fails(field, value):
    parameters = dict(A0=1e5, gm1=GM1, Cc=CC, p2=1e10, beta=BETA, I_slew=1e-3)
    parameters[field] = value
    with pytest.raises(ModelError):
        Loop(**parameters)


def test_track_error_of_a_settled_step_is_the_gain_error_at_the_final_code():
    loop = Loop(A0=1e4, gm1=GM1, Cc=CC, p2=1e14, beta=BETA, I_slew=1.0)
    # From -1 V to +1 V the output ends 1 V times the gain error short, in % of 2 V.
    assert track_error(loop, 2.0, 100 * tau(loop)) == pytest.approx(100 * gain_error(loop) / 2, rel=1e-3)


@pytest.mark.parametrize("start", [-1.0, 0.5])
def test_a_loop_at_rest_stays_at_rest(start):
    loop = Loop(A0=1e4, gm1=GM1, Cc=CC, p2=1e10, beta=BETA, I_slew=1e-3)
    t = np.linspace(0, 20 * tau(loop), 2001)
    output = step_response(loop, 0.0, t, start=start)
    assert np.ptp(output) < 1e-9
