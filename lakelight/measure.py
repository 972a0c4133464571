"""Residue-corrected readings of a charge-balancing run.

A reading is the input charge of a window in packets: the count of D over the
window plus the residue, the change of OUT across the window divided by the OUT
step of one packet. The step is taken from the same waveform, as the mean OUT
change of dump cycles less that of fire cycles, because the real packet differs
from Cref x VREF by a percent or two.
"""

import dataclasses
import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


@dataclasses.dataclass
class Waveform:
    time: np.ndarray
    signals: dict


@dataclasses.dataclass
class Reading:
    count: int
    residue: float
    step: float
    cycles: int
    period: float

    @property
    def packets(self):
        return self.count + self.residue / self.step


def read_wrdata(path, names):
    """Columns written by ngspice's wrdata, one (time, value) pair a signal, in the order of names."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no simulation output")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where {2 * len(names)} were expected")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:80]!r}") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: a value that is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: no waveform in the simulation output")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(table[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: the signals do not share one time axis")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError(f"{path}: time runs backwards")
    # steps shorter than the printed precision repeat a time stamp, and the last point of each repeat is kept
    table = table[np.append(step > 0, True)]
    if len(table) < 2:
        raise MeasureError(f"{path}: no waveform in the simulation output")
    return Waveform(table[:, 0], {name: table[:, 2 * index + 1] for index, name in enumerate(names)})


def rising_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold upwards, interpolated."""
    above = clock > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, clock, threshold):
    """Times at which the clock crosses the threshold downwards, interpolated."""
    return rising_edges(time, -clock, -threshold)


def clock_fall_to_d(wave, vdd, window=50e-9):
    """Delays from each falling clock edge to a change of D within `window` after it."""
    falls = falling_edges(wave.time, wave.signals["clk"], vdd / 2)
    d = wave.signals["d"]
    changes = np.concatenate([rising_edges(wave.time, d, vdd / 2), falling_edges(wave.time, d, vdd / 2)])
    delays = []
    for fall in falls:
        after = changes[(changes > fall) & (changes < fall + window)]
        if len(after):
            delays.append(after.min() - fall)
    if not delays:
        raise MeasureError("D never changes after a falling clock edge")
    return np.array(delays)


def p2_margins(wave, vdd, window=50e-9):
    """For each falling clock edge after which D changes within `window`: the time from that change
    to the first move of P2 within `window`, FIREB falling or DUMP rising, whichever comes first."""
    for name in ("clk", "d", "fireb", "dump"):
        if name not in wave.signals:
            raise MeasureError(f"the waveform has no {name}")
    half = vdd / 2
    falls = falling_edges(wave.time, wave.signals["clk"], half)
    d = wave.signals["d"]
    changes = np.sort(np.concatenate([rising_edges(wave.time, d, half), falling_edges(wave.time, d, half)]))
    releases = falling_edges(wave.time, wave.signals["fireb"], half)
    dumps = rising_edges(wave.time, wave.signals["dump"], half)
    margins = []
    for fall in falls:
        after = changes[(changes > fall) & (changes < fall + window)]
        if not len(after):
            continue
        moves = np.concatenate([times[(times > fall) & (times < fall + window)] for times in (releases, dumps)])
        if not len(moves):
            raise MeasureError(f"neither FIREB nor DUMP moves within {window * 1e9:g} ns of the clock fall at {fall * 1e9:.1f} ns")
        margins.append(moves.min() - after.min())
    if not margins:
        raise MeasureError("D never changes after a falling clock edge")
    return np.array(margins)


def reading(wave, first_cycle, cycles, vdd, guard=1e-9):
    """The reading over `cycles` clock cycles from rising edge number `first_cycle` on.

    OUT and D are both sampled `guard` before each rising clock edge, at the end of
    P2, where SUM is back at VSS. D sampled before edge j+1 is the decision that
    steered the packet of cycle j.
    """
    for name in ("out", "d", "clk"):
        if name not in wave.signals:
            raise MeasureError(f"the waveform has no {name}")
    edges = rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    if first_cycle < 1 or len(edges) < first_cycle + cycles + 1:
        raise MeasureError(f"the run has {len(edges)} clock cycles, and the window needs {first_cycle + cycles + 1}")
    edges = edges[first_cycle:first_cycle + cycles + 1]
    period = float(np.mean(np.diff(edges)))
    if np.max(np.abs(np.diff(edges) - period)) > 0.01 * period:
        raise MeasureError("the clock period is not steady over the window")

    samples = edges - guard
    out = np.interp(samples, wave.time, wave.signals["out"])
    fired = np.interp(samples, wave.time, wave.signals["d"]) > vdd / 2
    change, packet = np.diff(out), fired[1:]
    if packet.all() or not packet.any():
        raise MeasureError("the window needs both fire and dump cycles to measure the packet's OUT step")
    step = float(np.mean(change[~packet]) - np.mean(change[packet]))
    if step <= 0:
        raise MeasureError(f"a packet moves OUT up by {-step * 1e3:.3g} mV: the packet's sign is swapped")
    return Reading(int(packet.sum()), float(out[-1] - out[0]), step, cycles, period)


def wrong_decisions(wave, first_cycle, cycles, vdd, band=2e-3, guard=1e-9):
    """Cycles whose packet decision disagrees with the sign of OUT - VREF by more than `band` at the comparator's edge."""
    edges = rising_edges(wave.time, wave.signals["clk"], vdd / 2)[first_cycle:first_cycle + cycles + 1] - guard
    error = np.interp(edges, wave.time, wave.signals["out"]) - np.interp(edges, wave.time, wave.signals["vref"])
    fired = np.interp(edges, wave.time, wave.signals["d"]) > vdd / 2
    error, fired = error[:-1], fired[1:]
    return int(np.sum((error > band) & ~fired) + np.sum((error < -band) & fired))


def ratio_error_pct(high, low, nominal):
    """Magnitude of the error of the high to low reading ratio from its nominal value, in percent."""
    return abs(high.packets / low.packets / nominal - 1) * 100


def intercept_na(low, high, low_na, high_na):
    """Input current at which the straight line through two readings would read zero, negated, in nA."""
    rate_low, rate_high = low.packets / low.cycles, high.packets / high.cycles
    gain = (rate_high - rate_low) / (high_na - low_na)
    if gain <= 0:
        raise MeasureError("the reading does not rise with the input current")
    return (rate_low - gain * low_na) / gain


def endpoint_inl(inputs, outputs):
    """Deviation of each output from the line through the first and last, in input units."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) < 3 or len(inputs) != len(outputs):
        raise MeasureError("an endpoint fit needs at least three points with one output each")
    gain = (outputs[-1] - outputs[0]) / (inputs[-1] - inputs[0])
    if gain <= 0:
        raise MeasureError("the outputs do not rise with the input")
    return (outputs - outputs[0]) / gain - (inputs - inputs[0])


def fire_pattern(wave, first_cycle, cycles, vdd, guard=1e-9):
    """D for each of `cycles` cycles from rising edge number `first_cycle` on, sampled at the end of its P2."""
    edges = rising_edges(wave.time, wave.signals["clk"], vdd / 2)
    if first_cycle < 1 or len(edges) < first_cycle + cycles + 1:
        raise MeasureError(f"the run has {len(edges)} clock cycles, and the window needs {first_cycle + cycles + 1}")
    samples = edges[first_cycle + 1:first_cycle + cycles + 1] - guard
    return np.interp(samples, wave.time, wave.signals["d"]) > vdd / 2


def longest_run(fired):
    """The most cycles in a row with D = 1."""
    longest = current = 0
    for value in fired:
        current = current + 1 if value else 0
        longest = max(longest, current)
    return longest
