"""Equations of the channel model. Currents in amperes, errors in percent of the source."""
import numpy as np

BOLTZMANN = 1.380649e-23

# electrode of the channel benches: 1 kOhm in series with 100 nF to the return
ELECTRODE_R = 1e3
ELECTRODE_C = 100e-9
PHASE = 100e-6
VRET = 2.7

# calibration trials: the comparator strobes at the end of ticks 7, 9, 11, 13 and 15, after
# one tick of integration
STROBE_TICKS = [7, 9, 11, 13, 15]
BITS = 5
MIDDLE = 16


class ModelError(ValueError):
    """Inputs from which the model cannot give a figure."""


def finite(*values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise ModelError(f"not a finite input: {value}")


def window_mean(t, y, start, end):
    """Time-weighted mean of y over [start, end], with the ends interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise ModelError(f"window {start:g} to {end:g} lies outside the waveform")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (end - start))


def percent(change, reference):
    finite(change, reference)
    if reference == 0:
        raise ModelError("a relative error of a zero current")
    return change / reference * 100


# held current

def injection(transconductance, step, current):
    """Held-current error of a storage switch: its charge moved the stored voltage by step."""
    return percent(transconductance * step, current)


def untrimmed_error(residual, fine_injection, sink_step, source_step):
    """Error of the held sink at X = VRET: what the fine loop left, the fine hold, and the move
    of X from its sampling level to VRET, seen through the sink's and the source's output."""
    finite(residual, fine_injection, sink_step, source_step)
    return residual + fine_injection + sink_step - source_step


# droop

def droop_at(ticks, droop, at):
    """Droop at the given ticks, interpolated, or extended along the end segments."""
    ticks = np.asarray(ticks, dtype=float)
    droop = np.asarray(droop, dtype=float)
    finite(ticks, droop, at)
    if len(ticks) < 2 or np.any(np.diff(ticks) <= 0):
        raise ModelError("droop needs two or more ascending ticks")
    at = np.asarray(at, dtype=float)
    inside = np.interp(at, ticks, droop)
    before = droop[0] + (at - ticks[0]) * (droop[1] - droop[0]) / (ticks[1] - ticks[0])
    after = droop[-1] + (at - ticks[-1]) * (droop[-1] - droop[-2]) / (ticks[-1] - ticks[-2])
    return np.where(at < ticks[0], before, np.where(at > ticks[-1], after, inside))


def droop_average(ticks, droop, start, end, points=401):
    """Time average of the droop over a phase from start to end (ticks)."""
    grid = np.linspace(start, end, points)
    values = droop_at(ticks, droop, grid)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (end - start))


# output resistance

def electrode_voltage(current, phase, times):
    """ELEC over a phase of a pulse of the given current, the electrode empty at the start.

    The cathodic phase draws the current out of the electrode, and the anodic phase returns
    the same charge, starting from where the cathodic left the capacitor.
    """
    finite(current, times)
    times = np.asarray(times, dtype=float)
    if phase == "cathodic":
        return VRET - current * ELECTRODE_R - current * times / ELECTRODE_C
    if phase == "anodic":
        return VRET - current * PHASE / ELECTRODE_C + current * ELECTRODE_R + current * times / ELECTRODE_C
    raise ModelError(f"unknown phase {phase}")


def load_term(levels, currents, current, phase, points=401):
    """Mean current over a phase into the electrode, against the current at VRET, in percent.

    levels and currents are the output characteristic measured at ELEC; it is read by linear
    interpolation, and an electrode voltage outside the measured levels is an error.
    """
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    finite(levels, currents, current)
    order = np.argsort(levels)
    levels, currents = levels[order], currents[order]
    if np.any(np.diff(levels) <= 0):
        raise ModelError("output levels repeat")
    voltage = electrode_voltage(current, phase, np.linspace(0, PHASE, points))
    if voltage.min() < levels[0] - 1e-9 or voltage.max() > levels[-1] + 1e-9:
        raise ModelError(f"ELEC spans {voltage.min():.3f} to {voltage.max():.3f} V, "
                         f"outside the measured {levels[0]:.3f} to {levels[-1]:.3f} V")
    reference = np.interp(VRET, levels, currents)
    return percent(float(np.mean(np.interp(voltage, levels, currents))) - reference, reference)


# trim and search

class Trim:
    """Trim current added to the sink at count n = TRIM + 16, from its end points and zero.

    The transfer is taken as straight from count 0 to 16 and from 16 to 31; half is the
    current that HALF sources into D during a trial (it lowers the sink).
    """

    def __init__(self, bottom, zero, top, half):
        finite(bottom, zero, top, half)
        if not bottom < zero < top:
            raise ModelError("trim transfer is not rising")
        self.bottom, self.zero, self.top, self.half = bottom, zero, top, half

    def current(self, count):
        if not 0 <= count <= 31:
            raise ModelError(f"trim count {count} outside 0 to 31")
        if count >= MIDDLE:
            return self.zero + (count - MIDDLE) * (self.top - self.zero) / 15
        return self.zero + (count - MIDDLE) * (self.zero - self.bottom) / 16


def search(error_at_strobe, trim, threshold):
    """Count n that the rounding search keeps, replayed bit by bit.

    error_at_strobe(k) is the held sink minus the source at trial k (amperes). Each trial
    sets one bit of n, sources HALF into D, and the comparator keeps the bit when the net
    current into X (source minus sink) exceeds its threshold.
    """
    count = 0
    for trial, bit in enumerate(range(BITS - 1, -1, -1)):
        candidate = count | (1 << bit)
        net = -error_at_strobe(trial) - trim.current(candidate) + trim.half
        if net > threshold:
            count = candidate
    return count


# the pulse

def mismatch(cathodic, anodic):
    """(Q_cathodic - Q_anodic) / Q_anodic in percent, for two phases of equal width."""
    finite(cathodic, anodic)
    if anodic <= 0 or cathodic <= 0:
        raise ModelError("a phase carries no charge of its own sign")
    return (cathodic - anodic) / anodic * 100


def worst(values):
    """Name and value of the largest magnitude, signed."""
    if not values:
        raise ModelError("no values to choose from")
    for name, value in values.items():
        finite(value)
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]


# noise

def sampled_noise(frequency, density, delay, width):
    """Rms of a sample of a noise minus its mean over a window delay later, width long.

    Noise slow against the delay is the same in the sample and in the window, so it drops
    out; fast noise is sampled whole and averaged away in the window.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    finite(frequency, density, delay, width)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise spectrum needs two or more ascending frequencies")
    later = np.exp(-2j * np.pi * frequency * delay) * np.sinc(frequency * width)
    power = np.abs(1 - later) ** 2 * density ** 2
    return float(np.sqrt(np.sum(np.diff(frequency) * (power[1:] + power[:-1]) / 2)))


def ktc(temperature, capacitance):
    """Rms voltage that a switch leaves on a capacitor (temperature in Celsius)."""
    finite(temperature, capacitance)
    if capacitance <= 0:
        raise ModelError("kT/C of a capacitance that is not positive")
    return float(np.sqrt(BOLTZMANN * (temperature + 273.15) / capacitance))


def held_noise(g_fine, fine_noise, gm_coarse, reaction, gate_noise, current):
    """Three-sigma held-current noise in percent, an estimate.

    fine_noise is the rms of GF1 - GF2 that the fine hold stores and the phases do not
    share (device noise and kT/C of its switches), gate_noise the kT/C left on GC at the
    coarse hold; reaction is how far the fine loop moves GF1 - GF2 per volt on GC, so that
    error is mostly taken out.
    """
    finite(g_fine, fine_noise, gm_coarse, reaction, gate_noise, current)
    sigma = np.hypot(g_fine * fine_noise, (gm_coarse + g_fine * reaction) * gate_noise)
    return percent(3 * sigma, current)
