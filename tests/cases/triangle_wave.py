import numpy as np


def triangle_wave(pp, stop=1e-3, step=0.1e-6, rising_first=True, glitch=-0.2, drift=1.0):
    # OUT on the clocks of chopped.inc: a ramp of pp over each active phase, flat in the dead times,
    # a 0.1 us glitch after every phase change, and a drift in V/s
    time = np.arange(0, stop + step / 2, step)
    half = 25e-6
    active = 24.78e-6
    into = np.mod(time, half)
    count = np.floor(time / half)
    direction = np.where(np.mod(count, 2) == 0, 1.0, -1.0) * (1 if rising_first else -1)
    ramp = np.minimum(into, active) / active
    start = np.where(direction > 0, -pp / 2, pp / 2)
    out = 0.9 + start + direction * pp * ramp + drift * time
    out[(into >= 0) & (into < 0.1e-6) & (time > 0)] += glitch
    return time, out


def settling(tau, start, final=-0.3e-3, ripple=0.5e-3, stop=1.6e-3, step=0.1e-6):
    # the loop's state: an exponential from final + start, with a triangle at the clock on top
    time = np.arange(0, stop + step / 2, step)
    half = 25e-6
    into = np.mod(time, half)
    direction = np.where(np.mod(np.floor(time / half), 2) == 0, 1.0, -1.0)
    ramp = np.minimum(into, 24.78e-6) / 24.78e-6
    return time, final + start * np.exp(-time / tau) + direction * ripple * (ramp - 0.5)
