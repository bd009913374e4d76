import numpy as np

HALF = 25e-6
ACTIVE = 24.78e-6

# a sample that lands on the edge of a half period belongs to the half period it starts,
# which the small offset in each floor keeps true despite rounding


def chopped_triangle(size, stop, step=0.02e-6, rising_first=True, shift=0.0):
    # OUT around 0.9 V on the clocks of chopped.inc, ramping over each active phase and flat in the dead times.
    # size is the peak to peak (V) or a function of time, and shift delays the whole wave
    time = step * np.arange(round(stop / step) + 1)
    local = time - shift
    count = np.floor(local / HALF + 1e-9)
    into = local - count * HALF
    direction = np.where(np.mod(count, 2) == 0, 1.0, -1.0) * (1 if rising_first else -1)
    shape = direction * (np.minimum(into, ACTIVE) / ACTIVE - 0.5)
    return time, 0.9 + (size(local) if callable(size) else size) * shape


def pulses(time, offset, width, heights, shift=0.0):
    # a pulse from offset to offset + width into every half period, heights taken in turn
    local = time - shift
    count = np.floor((local - offset) / HALF + 1e-9).astype(int)
    inside = (count >= 0) & (local - offset - count * HALF < width)
    return np.where(inside, np.take(heights, count % len(heights)), 0.0)


def decays(time, heights, taus):
    # an exponential spike from the end of every dead time, heights and time constants taken in turn
    count = np.floor(time / HALF + 1e-9).astype(int)
    since = time - count * HALF
    index = (count - 1) % len(heights)
    spike = np.take(heights, index) * np.exp(-since / np.take(taus, index))
    return np.where(count >= 1, spike, 0.0)


def write_wave(path, time, out):
    # the layout of ngspice's wrdata, nine digits and two spaces between columns
    np.savetxt(path, np.column_stack([time, out]), fmt=" %.8e  %.8e ")
