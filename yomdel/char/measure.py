# ----------------------------------------------------------------------------
# measure.py   delays, slews, charges and levels from waveforms
# ----------------------------------------------------------------------------

import math
import os
from dataclasses import dataclass

import numpy

# Settled means the last tenth of a segment moves by less than this share of
# the swing.
SETTLED_SHARE   = 1e-3
SLEW_LOW        = 0.2
SLEW_HIGH       = 0.8
INPUT_SHARE     = 0.5


class MeasureError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

@dataclass
class Waves:
    time:    numpy.ndarray
    columns: dict

    def __getitem__(self, name):
        return self.columns[name]

    def window(self, start, stop):
        keep = (self.time >= start) & (self.time <= stop)
        return Waves(self.time[keep], {name: values[keep] for name, values in self.columns.items()})


def read_waves(path, names):
    """an ngspice wrdata file written with wr_singlescale: time, then one column per name"""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    rows = []
    with open(path) as handle:
        for count, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names) + 1:
                raise MeasureError(f"{path} line {count}: {len(fields)} columns, expected {len(names) + 1}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path} line {count}: cannot read {line.strip()[:60]!r}") from None
    if len(rows) < 10:
        raise MeasureError(f"{path} holds {len(rows)} rows")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return Waves(time, {name: data[:, index + 1] for index, name in enumerate(names)})


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """every time at which values pass level in the given sense, by linear interpolation"""
    above = values >= level
    if rising:
        steps = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = numpy.nonzero(above[:-1] & ~above[1:])[0]
    found = []
    for index in steps:
        v0, v1 = values[index], values[index + 1]
        t0, t1 = time[index], time[index + 1]
        found.append(t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def last_crossing(time, values, level, rising, what):
    found = crossings(time, values, level, rising)
    if not found:
        raise MeasureError(f"{what} never {'rises' if rising else 'falls'} through {level:.4f} V")
    return found[-1]


def settled(time, values, what, swing):
    """the final value of a segment, which must have stopped moving"""
    tail = values[time >= time[0] + 0.9 * (time[-1] - time[0])]
    if tail.size < 2:
        raise MeasureError(f"{what}: too few points at the end of the segment")
    if abs(tail[-1] - tail[0]) > SETTLED_SHARE * swing:
        raise MeasureError(f"{what} still moves by {abs(tail[-1] - tail[0]) * 1e3:.2f} mV at the end of its segment")
    return float(values[-1])


def integral(time, values):
    return float(numpy.sum((values[1:] + values[:-1]) * numpy.diff(time)) / 2)


# ----------------------------------------------------------------------------
# One edge
# ----------------------------------------------------------------------------

@dataclass
class Edge:
    """the figures of one input edge; times in s, charge in C, energy in J"""
    input_time:    float
    crossing:      float
    share:         float
    output_low:    float
    output_high:   float
    slew_p:        float
    slew_n:        float
    input_charge:  dict
    supply_charge: float

    @property
    def crossing_delay(self):
        return self.crossing - self.input_time

    @property
    def swing(self):
        return self.output_high - self.output_low


def edge(waves, input_pair, output_pair, input_low, input_high, supply, input_rising, output_rising):
    """crossing, crossing share, slews, input charges and supply charge of one segment"""
    p_in, n_in = input_pair
    p_out, n_out = output_pair
    time = waves.time
    input_swing = input_high - input_low

    input_time = last_crossing(time, waves[p_in], input_low + INPUT_SHARE * input_swing, input_rising, p_in)

    start_p, start_n = float(waves[p_out][0]), float(waves[n_out][0])
    rough = abs(start_p - start_n)
    if rough <= 0:
        raise MeasureError(f"{p_out} and {n_out} start at the same level")
    end_p = settled(time, waves[p_out], p_out, rough)
    end_n = settled(time, waves[n_out], n_out, rough)
    low, high = (start_p, end_p) if output_rising else (end_p, start_p)
    if high - low <= 0:
        raise MeasureError(f"{p_out} does not {'rise' if output_rising else 'fall'}")
    if abs((end_n - start_n) + (end_p - start_p)) > 0.05 * (high - low):
        raise MeasureError(f"{p_out} and {n_out} do not swing alike ({end_p - start_p:+.3f} V, {end_n - start_n:+.3f} V)")

    difference = waves[p_out] - waves[n_out]
    crossing = last_crossing(time, difference, 0.0, output_rising, f"{p_out} - {n_out}")
    if crossing < input_time - 0.5 * (time[-1] - time[0]):
        raise MeasureError("the output crosses long before the input")
    share = (float(numpy.interp(crossing, time, waves[p_out])) - low) / (high - low)

    slews = []
    for name, rising, first, final in ((p_out, output_rising, start_p, end_p),
                                       (n_out, not output_rising, start_n, end_n)):
        bottom, top = min(first, final), max(first, final)
        levels = [bottom + fraction * (top - bottom) for fraction in (SLEW_LOW, SLEW_HIGH)]
        times = [last_crossing(time, waves[name], level, rising, name) for level in levels]
        slews.append(abs(times[1] - times[0]))

    charges = {}
    for name in (p_in, n_in):
        charges[name] = integral(time, waves[f"i_{name}"])
    current = -waves[supply]
    supply_charge = integral(time, current - current[-1])

    return Edge(input_time, crossing, share, low, high, slews[0], slews[1], charges, supply_charge)


def threshold_delay(waves, name, low, high, share, rising, input_time):
    """time from the input threshold to the output's last pass through share of its swing"""
    level = low + share * (high - low)
    return last_crossing(waves.time, waves[name], level, rising, name) - input_time


# ----------------------------------------------------------------------------
# Picks
# ----------------------------------------------------------------------------

def finite(values, what):
    """the figures as a list, none missing and each finite"""
    values = list(values)
    if not values:
        raise MeasureError(f"no {what}")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError(f"a {what} is {value}")
    return values


def median(values, what):
    ordered = sorted(finite(values, what))
    middle = len(ordered) // 2
    return ordered[middle] if len(ordered) % 2 else (ordered[middle - 1] + ordered[middle]) / 2


def worst(values, what):
    """the largest of a set of figures, each of which must be finite"""
    return max(finite(values, what))
