#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from port_current import spice_number
from rawfile import Refused, report

# both phases of chopped.inc are low from 24.78 us to 25.00 us into every half period
PERIOD = 50e-6
HALF = 25e-6
DEAD = 0.22e-6
FIT = 10e-6

# times written by wrdata carry nine digits, so edges are compared with a picosecond of slack
SLACK = 1e-12


class Unmeasured(Exception):
    pass


def read_wave(path):
    try:
        text = Path(path).read_text()
    except (OSError, ValueError) as error:
        raise Refused(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise Refused(f"{path} line {number}: {len(fields)} columns where time and v(out) were expected")
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise Refused(f"{path} line {number}: not a number")
    if len(rows) < 2:
        raise Refused(f"{path}: {len(rows)} samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise Refused(f"{path}: a value is not finite")
    time, out = table[:, 0], table[:, 1]
    if np.any(np.diff(time) <= 0):
        raise Refused(f"{path}: time does not increase")
    return time, out


def dead_ends(first, last):
    """Ends of the dead times that lie between first and last (s)."""
    low = max(1, math.ceil((first - SLACK) / HALF))
    high = math.floor((last + SLACK) / HALF)
    return HALF * np.arange(low, high + 1)


def active_stretches(start, stop, keepout):
    """Parts of [start, stop] outside every keep-out, as (from, to) pairs."""
    stretches = []
    edge = start
    for end in dead_ends(start - keepout, stop + DEAD):
        if end - DEAD > edge:
            stretches.append((edge, min(end - DEAD, stop)))
        edge = max(edge, end + keepout)
        if edge >= stop:
            break
    if edge < stop:
        stretches.append((edge, stop))
    return [(low, high) for low, high in stretches if high - low > SLACK]


def peak_to_peak(time, out, start, stop, keepout):
    low, high = [], []
    for first, last in active_stretches(start, stop, keepout):
        # a sample exactly on the edge of a keep-out is used, which keeps a phase's last sample at 24.78 us
        begin = np.searchsorted(time, first - SLACK, side="left")
        end = np.searchsorted(time, last + SLACK, side="right")
        if end <= begin:
            raise Refused(f"no sample between {first * 1e6:.4g} us and {last * 1e6:.4g} us")
        low.append(out[begin:end].min())
        high.append(out[begin:end].max())
    if not high:
        raise Refused(f"nothing left of {start * 1e6:.4g} us to {stop * 1e6:.4g} us outside the keep-outs")
    return max(high) - min(low)


def settling(time, out, start, keepout, threshold):
    first = math.ceil((start - SLACK) / PERIOD) * PERIOD
    count = math.floor((time[-1] - first + SLACK) / PERIOD)
    if count < 2:
        raise Refused(f"fewer than two whole periods from {start * 1e6:.4g} us to the end of the data")

    above = None
    for index in range(count):
        begin = first + index * PERIOD
        if peak_to_peak(time, out, begin, begin + PERIOD, keepout) >= threshold:
            above = index
    if above == count - 1:
        raise Unmeasured(f"the triangle is still at or above {threshold * 1e3:g} mV in the last whole period, "
                         f"which ends at {(first + count * PERIOD) * 1e6:.4g} us")
    return start if above is None else first + (above + 1) * PERIOD


def spikes(time, out, start, stop, keepout, band):
    """Each dead time whose span lies within [start, stop], as (end, height, return time or None)."""
    found = []
    for end in dead_ends(start + DEAD, stop - FIT):
        fit = (time >= end + keepout - SLACK) & (time <= end + FIT + SLACK)
        if np.count_nonzero(fit) < 3:
            raise Refused(f"fewer than three samples to fit after the dead time ending at {end * 1e6:.4g} us")

        # a line fitted after the keep-out and extrapolated back across the spike takes out the triangle's ramp
        slope, intercept = np.polyfit(time[fit] - end, out[fit], 1)
        span = (time >= end - DEAD - SLACK) & (time <= end + FIT + SLACK)
        moments = time[span]
        deviation = np.abs(out[span] - (intercept + slope * (moments - end)))

        near = moments <= end + keepout + SLACK
        if not np.any(near):
            raise Refused(f"no sample in the dead time ending at {end * 1e6:.4g} us")

        over = np.flatnonzero(deviation > band)
        if not over.size:
            back = 0.0
        elif over[-1] == moments.size - 1:
            back = None
        else:
            back = moments[over[-1]] - (end - DEAD)
        found.append((end, deviation[near].max(), back))

    if not found:
        raise Refused(f"no dead time with its fit between {start * 1e6:.4g} us and {stop * 1e6:.4g} us")
    return found


def window(pair, time, name):
    start, stop = (spice_number(value) for value in pair)
    if stop - start < 2 * PERIOD - SLACK:
        raise Refused(f"{name}: {start * 1e6:.4g} us to {stop * 1e6:.4g} us is shorter than two whole periods")
    if time[0] > start + SLACK or time[-1] < stop - SLACK:
        raise Refused(f"{name}: the data runs from {time[0] * 1e6:.4g} us to {time[-1] * 1e6:.4g} us, "
                      f"short of {start * 1e6:.4g} us to {stop * 1e6:.4g} us")
    return start, stop


def main(argv):
    # for example: out.txt --triangle 2.5m 3m --spikes 2.5m 3m
    parser = argparse.ArgumentParser(prog="chop_wave.py")
    parser.add_argument("data", help="wrdata file of time and v(out) in the run folder")
    parser.add_argument("--triangle", nargs=2, metavar=("START", "STOP"), help="print triangle_mv over this window")
    parser.add_argument("--under", metavar="START", help="print triangle_under_us from START to the end of the data")
    parser.add_argument("--spikes", nargs=2, metavar=("START", "STOP"),
                        help="print spike_mv and spike_return_us over this window")
    parser.add_argument("--keepout", default="2u", help="keep-out after each dead time (s)")
    parser.add_argument("--threshold", default="2m", help="peak to peak that counts as settled (V)")
    parser.add_argument("--band", default="0.1m", help="band around the baseline that ends a spike (V)")
    parser.add_argument("--unsettled-ok", action="store_true",
                        help="a triangle or spike that never settles leaves its figure out without failing, "
                             "for a bench whose rows judge other figures")
    arguments = parser.parse_args(argv[1:])

    run_dir = os.environ.get("SIGNOFF_DIR")
    figures = {}
    misses = []
    try:
        if not run_dir:
            raise Refused("SIGNOFF_DIR is not set")
        if not (arguments.triangle or arguments.under or arguments.spikes):
            raise Refused("no figure asked for (--triangle, --under or --spikes)")
        try:
            keepout, threshold, band = (spice_number(value) for value in
                                        (arguments.keepout, arguments.threshold, arguments.band))
            if not 0 <= keepout < FIT - SLACK:
                raise Refused(f"the keep-out must be from 0 to under {FIT * 1e6:g} us")
            if not (threshold > 0 and band > 0):
                raise Refused("the threshold and the band must be positive")
            time, out = read_wave(Path(run_dir) / arguments.data)

            # every window is checked before anything is measured
            triangle = arguments.triangle and window(arguments.triangle, time, "--triangle")
            spiked = arguments.spikes and window(arguments.spikes, time, "--spikes")
            if arguments.under:
                start = spice_number(arguments.under)
                if time[0] > start + SLACK:
                    raise Refused(f"--under: the data begins at {time[0] * 1e6:.4g} us, after {start * 1e6:.4g} us")
        except ValueError as error:
            raise Refused(str(error))

        if triangle:
            figures["triangle_mv"] = peak_to_peak(time, out, *triangle, keepout) * 1e3
        if arguments.under:
            try:
                figures["triangle_under_us"] = settling(time, out, start, keepout, threshold) * 1e6
            except Unmeasured as error:
                misses.append(f"no triangle_under_us: {error}")
        if spiked:
            found = spikes(time, out, *spiked, keepout, band)
            figures["spike_mv"] = max(height for _, height, _ in found) * 1e3
            late = [end for end, _, back in found if back is None]
            if late:
                misses.append(f"no spike_return_us: the spike of the dead time ending at {late[0] * 1e6:.4g} us "
                              f"is still outside {band * 1e3:g} mV at {FIT * 1e6:g} us after it")
            else:
                figures["spike_return_us"] = max(back for _, _, back in found) * 1e6
    except Refused as error:
        print(f"chop_wave: {error}", file=sys.stderr)
        return 1

    code = report("chop_wave", figures)
    for miss in misses:
        print(f"chop_wave: {miss}", file=sys.stderr)
    return 1 if misses and not arguments.unsettled_ok else code


if __name__ == "__main__":
    sys.exit(main(sys.argv))
