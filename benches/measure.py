"""Figures of the channel benches, computed from simulated waveforms."""
import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _check(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or len(t) < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(y)):
        raise MeasureError("waveform holds nan or inf")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not ascending")
    return t, y


def time_weights(t):
    """Time each sample stands for: half of each neighbouring step."""
    steps = np.diff(t)
    return np.concatenate(([steps[0] / 2], (steps[:-1] + steps[1:]) / 2, [steps[-1] / 2]))


def weighted_quantile(t, y, share):
    """The value below which y spends the given share of the time."""
    t, y = _check(t, y)
    order = np.argsort(y)
    cumulative = np.cumsum(time_weights(t)[order])
    return float(y[order][np.searchsorted(cumulative, share * cumulative[-1])])


def crossings(t, y, level, direction):
    """Times where y crosses level, rising (+1) or falling (-1), interpolated."""
    t, y = _check(t, y)
    above = y > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, y0, y1 = t[index], t[index + 1], y[index], y[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


def integral(t, y, start, end):
    """Trapezoidal integral of y from start to end, with the ends interpolated."""
    t, y = _check(t, y)
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"window {start:g} to {end:g} lies outside the waveform")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2))


def runs(t, y, level, below, merge):
    """Time spans where y stays beyond level, joining spans split by less than merge."""
    starts = crossings(t, y, level, -1 if below else +1)
    ends = crossings(t, y, level, +1 if below else -1)
    spans = []
    for start in starts:
        later = ends[ends > start]
        if len(later) == 0:
            raise MeasureError("a phase has no end")
        if spans and start - spans[-1][1] < merge:
            spans[-1] = (spans[-1][0], later[0])
        else:
            spans.append((start, later[0]))
    return spans


def pulse_phases(t, current, merge=100e-9):
    """Cathodic and anodic phases of one biphasic pulse in the electrode current.

    Current into the electrode is positive (anodic). Each phase is the longest span
    beyond half its plateau, with spans that ringing splits by less than merge
    seconds joined again, so switching spikes neither set the level nor split or
    replace a phase. The plateaus are the values that the current stays beyond for
    1% of the time, which a spike of a few hundred nanoseconds cannot move.
    """
    t, current = _check(t, current)
    low, high = weighted_quantile(t, current, 0.01), weighted_quantile(t, current, 0.99)
    if low >= 0 or high <= 0:
        raise MeasureError("the current has no cathodic or no anodic phase")
    cath_level, anod_level = low / 2, high / 2
    cathodic_spans = runs(t, current, cath_level, True, merge)
    anodic_spans = runs(t, current, anod_level, False, merge)
    if not cathodic_spans or not anodic_spans:
        raise MeasureError("a phase never crosses half its plateau")
    cath_start, cath_end = max(cathodic_spans, key=lambda span: span[1] - span[0])
    anod_start, anod_end = max(anodic_spans, key=lambda span: span[1] - span[0])
    if anod_start <= cath_end:
        raise MeasureError("the anodic phase does not follow the cathodic phase")
    for name, spans in (("cathodic", cathodic_spans), ("anodic", anodic_spans)):
        if sorted(end - start for start, end in spans)[-2:-1] > [1e-6]:
            raise MeasureError(f"the {name} current is split or repeated: more than one span of 1 us")
    for name, (start, end, inside) in (("cathodic", (cath_start, cath_end, current < cath_level)),
                                       ("anodic", (anod_start, anod_end, current > anod_level))):
        span = (t >= start) & (t <= end)
        steps = np.diff(t)[span[:-1]]
        held = np.sum(steps[inside[:-1][span[:-1]]])
        if held < 0.99 * (end - start):
            raise MeasureError(f"the {name} phase is broken: {held / (end - start):.1%} of it beyond half plateau")
    return {"cathodic": (cath_start, cath_end), "anodic": (anod_start, anod_end)}


def charge_balance(t, current, switches, guard=100e-9):
    """Charges, mean currents, widths and mismatch of one biphasic pulse.

    switches gives the times at which the logic closes and opens the switch of each
    phase, SK for "cathodic" and SA for "anodic". Each charge window runs from its
    switch's closing to guard seconds after its opening, which covers the level shifter
    and the turn-off, so both windows are bounded alike and neither takes in current
    that flows through another switch (shorting starts on the edge that opens SA).
    """
    phases = pulse_phases(t, current)
    windows = {}
    for name in ("cathodic", "anodic"):
        close, open_ = switches[name]
        if not close < open_:
            raise MeasureError(f"the {name} switch opens before it closes")
        windows[name] = (close, open_ + guard)
        start, end = phases[name]
        if start < close or end > open_ + guard:
            raise MeasureError(f"the {name} phase runs outside its switch window")
    q_cath = -integral(t, current, *windows["cathodic"])
    q_anod = integral(t, current, *windows["anodic"])
    if q_cath <= 0 or q_anod <= 0:
        raise MeasureError("a phase carries no charge of its own sign")
    width_cath = phases["cathodic"][1] - phases["cathodic"][0]
    width_anod = phases["anodic"][1] - phases["anodic"][0]
    return {
        "q_cath": q_cath,
        "q_anod": q_anod,
        "mismatch_pct": (q_cath - q_anod) / q_anod * 100,
        "width_cath": width_cath,
        "width_anod": width_anod,
        "i_cath": q_cath / width_cath,
        "i_anod": q_anod / width_anod,
        "phases": phases,
        "windows": windows,
    }


def switch_window(t, logic, vdd, after):
    """Closing and opening times of a switch from its logic drive, the first pulse after a time."""
    rises = crossings(t, logic, vdd / 2, +1)
    falls = crossings(t, logic, vdd / 2, -1)
    rises = rises[rises >= after]
    if len(rises) == 0:
        raise MeasureError("the switch never closes")
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError("the switch never opens")
    return rises[0], falls[0]


def mean_power(t, voltage, current, start, end):
    """Mean of voltage times current drawn (positive out of the supply) over a window."""
    t, voltage = _check(t, voltage)
    _, current = _check(t, current)
    return integral(t, voltage * current, start, end) / (end - start)


def settle_time(t, y, start, tolerance, final=None):
    """Time after start at which y enters the band final*(1 +- tolerance) for good."""
    t, y = _check(t, y)
    if final is None:
        final = y[-1]
    if final == 0:
        raise MeasureError("settling to zero has no relative band")
    if start < t[0] or start >= t[-1]:
        raise MeasureError("start lies outside the waveform")
    outside = np.abs(y - final) > abs(final) * tolerance
    after = t >= start
    if outside[-1]:
        raise MeasureError("the signal is still outside the band at the end")
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    band_edge = final + np.sign(y[last] - final) * abs(final) * tolerance
    y0, y1 = y[last], y[last + 1]
    entry = t[last] + (band_edge - y0) * (t[last + 1] - t[last]) / (y1 - y0)
    return float(entry - start)


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees, and the crossover frequency, of a loop gain T(f).

    T is the gain around the loop with the sign of negative feedback taken out,
    so a loop that is stable with margin has T near +1 times a positive real DC gain
    and the margin is 180 degrees plus the phase of T at |T| = 1.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasureError("frequency and loop gain must be equal 1-D arrays")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("loop gain holds nan or inf")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls to one")
    k = below[0]
    # log-log interpolation of the crossover
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    m0, m1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    share = m0 / (m0 - m1)
    crossover = float(np.exp(x0 + share * (x1 - x0)))
    phase = np.unwrap(np.angle(loop_gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    # a negative-feedback loop starts near 0 degrees, or near -90 with an integrator
    if not -135 <= np.degrees(phase[0]) <= 45:
        raise MeasureError(f"loop gain starts at {np.degrees(phase[0]):.0f} degrees: wrong sign or not a loop")
    at_crossover = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return float(180 + np.degrees(at_crossover)), crossover


def worst(values, sense):
    """The worst of named figures: sense 'min' takes the lowest, 'max' the largest magnitude."""
    if not values:
        raise MeasureError("no values to choose from")
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
    if sense == "min":
        name = min(values, key=lambda key: values[key])
    elif sense == "max":
        name = max(values, key=lambda key: abs(values[key]))
    else:
        raise MeasureError(f"unknown sense {sense}")
    return name, values[name]


def trim_value(levels, vdd):
    """TRIM in two's complement from the voltages of its five lines, bit 0 first.

    Takes single voltages or arrays of them, and gives the code in the same shape.
    """
    if len(levels) != 5:
        raise MeasureError(f"TRIM has five lines, given {len(levels)}")
    bits = [(np.asarray(level) > vdd / 2).astype(int) for level in levels]
    return sum(bit << k for k, bit in enumerate(bits)) - 32 * bits[4]
