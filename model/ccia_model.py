import math

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
CHOP_ORDERS = range(-9, 10, 2)


def db(ratio):
    return 20 * math.log10(ratio)


# closed-loop gain

def feedback_factor(cin, cfb, cp):
    return cfb / (cin + cfb + cp)


def noise_gain(cin, cfb, cp):
    return 1 / feedback_factor(cin, cfb, cp)


def chopped_gain(a0_phase1, a0_phase2):
    # each half period leaks through its own output conductance, so the leaks average
    return 2 / (1 / a0_phase1 + 1 / a0_phase2)


def active_time(fchop, dead_time):
    return 1 / (2 * fchop) - dead_time


def chopped_resistance(capacitance, fchop, dead_time):
    return active_time(fchop, dead_time) / capacitance


def closed_loop_gain(cin, cfb, cp, a0):
    beta = feedback_factor(cin, cfb, cp)
    return cin / cfb / (1 + 1 / (a0 * beta))


def closed_loop_gain_db(*arguments, **keywords):
    return db(closed_loop_gain(*arguments, **keywords))


# offset and ripple

def split_offset(vos_phase1, vos_phase2):
    residual = (vos_phase1 + vos_phase2) / 2
    chopped = (vos_phase1 - vos_phase2) / 2
    return residual, chopped


def input_offset(residual, cin, cfb, cp):
    return residual * (cin + cfb + cp) / cin


def ripple(vos_chopped, gbw, fchop, dead_time):
    # triangle: the integrator ramps at 2 pi GBW Vos for the active part of each half period
    return 2 * math.pi * gbw * abs(vos_chopped) * active_time(fchop, dead_time)


# input noise

def thermal(resistance, temp_c):
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance


def interpolate(freq, density, at):
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(density)))


def folded(freq, density, at, fchop):
    at = np.asarray(at, dtype=float)
    return sum((2 / (math.pi * order)) ** 2 * interpolate(freq, density, np.abs(at - order * fchop))
               for order in CHOP_ORDERS)


def input_noise(freq, ota_density, white_density, cin, cfb, cp, fchop, band=(100.0, 1000.0)):
    at = np.geomspace(band[0], band[1], 101)
    attenuation = ((cin + cfb + cp) / cin) ** 2
    total = white_density + attenuation * folded(freq, ota_density, at, fchop)
    worst = int(np.argmax(total))
    return math.sqrt(total[worst]), at[worst]


# ripple-reduction loop

def miller_capacitance(gm1, gbw):
    return gm1 / (2 * math.pi * gbw)


def loop_time_constant(cc, gc, gain):
    # gain is the integrator's rate over OUT's slope: the error current err moves OUT at err/cc,
    # VI at gain err/cc and the correction at gc gain err/cc
    return cc / (gc * gain)


def loop_floor(drift, gain, fchop, dead_time):
    # the loop settles where the demodulated slope cancels the integrator's own drift
    return abs(drift) / gain * active_time(fchop, dead_time)


def residual_triangle(raw, elapsed, tau, floor):
    return floor + (raw - floor) * math.exp(-elapsed / tau)
