from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from model.settling import SettlingError, settling_time

BOLTZMANN = 1.380649e-23
F_FLICKER = 1e6                  # frequency at which a device's flicker density is given


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Loop:
    A0: float                    # open-loop differential DC gain, V/V
    gm1: float                   # input device transconductance, S
    Cc: float                    # Miller capacitance per side, F
    p2: float                    # output pole, rad/s
    beta: float                  # feedback factor
    I_slew: float                # largest differential stage 1 current into Cc, A

    def __post_init__(self):
        for name in ("A0", "gm1", "Cc", "p2", "beta", "I_slew"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise ModelError(f"{name} must be finite and positive, got {value}")
        if self.beta >= 1:
            raise ModelError(f"beta must be below 1, got {self.beta}")


# SMALL SIGNAL
def unity_gain_frequency(gm1, Cc):
    return gm1 / Cc


def dominant_pole(loop):
    return unity_gain_frequency(loop.gm1, loop.Cc) / loop.A0


def open_loop_gain(loop, f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return loop.A0 / ((1 + s / dominant_pole(loop)) * (1 + s / loop.p2))


def loop_gain(loop, f):
    return loop.beta * open_loop_gain(loop, f)


def gain_error(loop):
    return 1 / (1 + loop.A0 * loop.beta)


def closed_loop_gain(loop):
    """Ideal gain of the resistive loop, Rf/Rin."""
    return (1 - loop.beta) / loop.beta


def damping(loop):
    """Natural frequency and damping of the closed loop, with the dominant pole taken as an integrator."""
    omega_c = loop.beta * unity_gain_frequency(loop.gm1, loop.Cc)
    omega_n = np.sqrt(omega_c * loop.p2)
    return omega_n, 0.5 * np.sqrt(loop.p2 / omega_c)


def phase_margin(loop):
    """Phase margin in degrees at the crossover of the loop gain."""
    omega_c = loop.beta * unity_gain_frequency(loop.gm1, loop.Cc)
    low, high = omega_c / 100, omega_c * 100
    for _ in range(200):
        middle = np.sqrt(low * high)
        if abs(loop_gain(loop, middle / (2 * np.pi))) > 1:
            low = middle
        else:
            high = middle
    return 180 + np.degrees(np.angle(loop_gain(loop, high / (2 * np.pi))))


# LARGE STEP
def step_response(loop, step, t, start=0.0):
    """Differential output after the ideal output moves from start to start + step at t = 0.

    Stage 1 is a transconductor gm1 that saturates at I_slew, into Cc with the finite gain
    A0, followed by the output pole p2. The error at the input is beta times the distance
    of the output from its ideal final value. The loop starts settled at start.
    """
    t = np.asarray(t, dtype=float)
    g_out = loop.gm1 / loop.A0
    final = start + step
    settled = start * (1 - gain_error(loop))

    def derivative(_, state):
        stage1, output = state
        current = np.clip(loop.gm1 * loop.beta * (final - output), -loop.I_slew, loop.I_slew)
        return [(current - g_out * stage1) / loop.Cc, loop.p2 * (stage1 - output)]

    # LSODA, because a far output pole makes the pair of equations stiff.
    solution = solve_ivp(derivative, (t[0], t[-1]), [settled, settled], t_eval=t, method="LSODA",
                         rtol=1e-9, atol=1e-12 * max(abs(step), 1.0), max_step=(t[-1] - t[0]) / 2000)
    if not solution.success:
        raise ModelError(f"step response did not integrate: {solution.message}")
    return solution.y[1]


def slew_time(loop, step):
    """Time spent slewing before the linear loop can follow, from the first-order picture."""
    rate = loop.I_slew / loop.Cc
    omega_c = loop.beta * unity_gain_frequency(loop.gm1, loop.Cc)
    return max(0.0, (abs(step) - rate / omega_c) / rate)


def _record_length(loop, step):
    omega_c = loop.beta * unity_gain_frequency(loop.gm1, loop.Cc)
    return 4 * slew_time(loop, step) + 40 / omega_c + 40 / loop.p2


def settling_time_01(loop, step, band=1e-3):
    """Time for the output to settle within band times the step of its ideal final value."""
    t = np.linspace(0, _record_length(loop, step), 40001)
    output = step_response(loop, step, t)
    try:
        return settling_time(np.concatenate([[-1.0], t]), np.concatenate([[0.0], output]), 0.0,
                             step, band * abs(step), direction=1 if step > 0 else -1)
    except SettlingError as error:
        raise ModelError(f"model step of {step} V did not settle: {error}") from None


def track_error(loop, step, t_track, full_scale=2.0):
    """Error in %FS at the end of a track phase of length t_track, after a differential step
    of size step centred on zero, as from the bottom code to the top code."""
    t = np.linspace(0, t_track, 20001)
    return 100 * abs(step_response(loop, step, t, start=-step / 2)[-1] - step / 2) / full_scale


# DISTORTION
def scale_harmonic(hd_ref, k, amplitude, amplitude_ref):
    return hd_ref * (amplitude / amplitude_ref) ** (k - 1)


def closed_loop_harmonic(hd_open, k, f, loop):
    """Open-loop harmonic ratio divided by the loop's return difference at its own frequency."""
    return hd_open / abs(1 + loop_gain(loop, k * f))


def decibels(ratio):
    return 20 * np.log10(ratio)


# NOISE
@dataclass(frozen=True)
class DrainNoise:
    gm: float                    # S
    gamma: float                 # thermal noise factor, the drain current's 4 kT gamma gm
    flicker: float               # flicker density of the drain current at F_FLICKER, A^2/Hz

    def __post_init__(self):
        for name in ("gm", "gamma", "flicker"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value >= 0):
                raise ModelError(f"{name} must be finite and not negative, got {value}")

    def density(self, temperature_c, frequency):
        """Drain current noise density, A^2/Hz; the flicker falls as 1/f."""
        kt = BOLTZMANN * (temperature_c + 273.15)
        return 4 * kt * self.gamma * self.gm + self.flicker * F_FLICKER / frequency


def input_noise(gm1, side, temperature_c, frequency=F_FLICKER, source_resistance=0.0):
    """Input-referred noise density of the folded cascode, both sides, in V/rtHz.

    The pair, the folding sources and the sink of one side all put their drain noise
    currents on that side's folding node, so each is referred to the input through gm1.
    source_resistance is the sum of the two sources' resistances.
    """
    if not (np.isfinite(gm1) and gm1 > 0):
        raise ModelError(f"gm1 must be finite and positive, got {gm1}")
    if not (np.isfinite(source_resistance) and source_resistance >= 0):
        raise ModelError(f"source_resistance must be finite and not negative, got {source_resistance}")
    kt = BOLTZMANN * (temperature_c + 273.15)
    currents = sum(device.density(temperature_c, frequency) for device in side)
    return np.sqrt(2 * currents / gm1 ** 2 + 4 * kt * source_resistance)
