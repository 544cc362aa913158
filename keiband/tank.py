"""Tank sizing: the Q-enhancement conductance and the tank capacitance."""

import math

import numpy as np

F0 = 432e6
FS = 576e6
L_COIL = 20e-9
Q_COIL = 8.0
Q_TARGET = 50.0  # the specification's design Q, for the sizing formulas
Q_WORKING = 74.0  # working Q of the trimmed tank: the ideal loop's lowest tone (make loop) and the small-signal Q at ss


def w0(f0=F0):
    return 2 * math.pi * f0


def ringing_decay(q=Q_TARGET, f0=F0, fs=FS):
    """Squared decay of the tank's ringing over one sampling period, r^2 = exp(-w0 T / Q)."""
    return math.exp(-w0(f0) / fs / q)


def full_scale_current(f0_weight, i1, q=Q_TARGET, f0=F0, fs=FS):
    """Amplitude at f0 of the input current that a full-scale bitstream balances.

    A bitstream of amplitude 1 puts f0_weight x I1 of DAC current at f0. A tank of finite Q passes the input
    to the quantizer with |STF| = 1 / (2 - r^2) at fs/4, so the input that reads as full scale is larger by
    (2 - r^2). At Q = 50 and a raised-cosine pulse this is 0.75 I1.
    """
    if f0_weight <= 0 or i1 <= 0:
        raise ValueError("the pulse weight and the DAC current must be positive")
    return f0_weight * i1 * (2 - ringing_decay(q, f0, fs))


def series_loss(l_coil=L_COIL, q_coil=Q_COIL, f0=F0):
    """Series resistance of the coil that gives its Q at f0."""
    return w0(f0) * l_coil / q_coil


def parallel_loss(l_coil=L_COIL, q_coil=Q_COIL, f0=F0):
    """The coil's loss as a parallel resistance near f0, Rp = Qi w0 L."""
    return q_coil * w0(f0) * l_coil


def gm_required(rout=math.inf, q_design=Q_TARGET, q_coil=Q_COIL, l_coil=L_COIL, f0=F0):
    """Differential conductance the Q-enhancement pair must add: Gm = (1/w0L)(1/Qd - 1/Qi) - 1/Rout.

    Negative means the pair must supply negative conductance. An infinite Rout is the ideal DAC.
    """
    if rout <= 0:
        raise ValueError(f"output resistance must be positive, got {rout}")
    return (1 / q_design - 1 / q_coil) / (w0(f0) * l_coil) - 1 / rout


def cp_required(cout=0.0, cve=0.0, l_coil=L_COIL, f0=F0):
    """Tank capacitor by the lossless formula Cp = 1/(w0^2 L) - Cout - C-ve."""
    return 1 / (w0(f0) ** 2 * l_coil) - cout - cve


def cp_parallel_equivalent(cout=0.0, cve=0.0, l_coil=L_COIL, q_coil=Q_COIL, f0=F0):
    """Tank capacitor with the coil's parallel equivalent L(1 + 1/Qi^2), which puts zero phase at f0."""
    return cp_required(cout, cve, l_coil * (1 + 1 / q_coil ** 2), f0)


def poles(c_total, g_parallel, l_coil=L_COIL, r_series=None):
    """Poles of the tank: C and G in parallel with the series L-Rs coil.

    The admittance sC + G + 1/(sL + Rs) vanishes where s^2 LC + s (LG + Rs C) + 1 + G Rs = 0.
    """
    r_series = series_loss(l_coil) if r_series is None else r_series
    return np.roots([l_coil * c_total, l_coil * g_parallel + r_series * c_total, 1 + g_parallel * r_series])


def pole_f0_q(c_total, g_parallel, l_coil=L_COIL, r_series=None):
    """Ringing frequency (imaginary part of the pole) and Q of the tank. A growing tank has a negative Q."""
    pole = max(poles(c_total, g_parallel, l_coil, r_series), key=lambda p: p.imag)
    if pole.imag <= 0:
        raise ValueError("the tank has no complex pole pair")
    return pole.imag / (2 * math.pi), -abs(pole) / (2 * pole.real)


def size_for_pole(q_design=Q_TARGET, f0=F0, l_coil=L_COIL, q_coil=Q_COIL):
    """Total C and net parallel G (everything but the coil) that put the tank's pole at f0 with the given Q.

    The pole frequency, not the zero-phase frequency, is where the impedance peaks and the tank rings.
    """
    r_series = series_loss(l_coil, q_coil, f0)
    c_total, g_net = cp_parallel_equivalent(l_coil=l_coil, q_coil=q_coil, f0=f0), 0.0
    for _ in range(50):
        f_pole, q_pole = pole_f0_q(c_total, g_net, l_coil, r_series)
        c_total *= (f_pole / f0) ** 2
        # The pole's decay rate is G/(2C) + Rs/(2L); set it for the wanted Q.
        g_net = 2 * c_total * (w0(f0) / (2 * q_design) - r_series / (2 * l_coil))
    return c_total, g_net
