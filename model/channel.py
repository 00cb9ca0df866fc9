"""Charge mismatch of the channel after calibration, from block decks run at the run's corner."""
import os
from pathlib import Path

import numpy as np

from model import decks, equations, spice
from model.decks import tick
from model.equations import ModelError

SIGNALS = ["sink", "source", "x", "d", "vbn", "gc", "gf1", "gf2"]

# windows in ticks from the start of sampling
BEFORE_COARSE = (2.8, 2.98)
COARSE_HELD = (3.8, 4.4)
BEFORE_FINE = (4.3, 4.49)
FINE_HELD = (4.6, 4.98)
UNTRIMMED = (5.3, 5.7)
DROOP_TICKS = [5.5, 8, 11, 14, 17, 20, 23, 24.75]
DROOP_HALF = 0.2
CATHODIC = (5.0, 25.0)


def project_root():
    return Path(__file__).resolve().parent.parent


def read_memory(path):
    t, signals = spice.columns(path, len(SIGNALS))
    return t, dict(zip(SIGNALS, signals))


def mean(t, y, ticks):
    return equations.window_mean(t, y, tick(ticks[0]), tick(ticks[1]))


def window_reads(t, signals):
    """Each staircase and trim window read over its last READ_TIME."""
    reads = {}
    for name, _, end, level, _ in decks.schedule():
        start = end - decks.READ_TIME
        reads[name] = {key: equations.window_mean(t, signals[key], start, end) for key in ("sink", "source", "x")}
        reads[name]["level"] = level
    return reads


def held_state(t, s):
    """Voltages of the core once the fine hold has settled: D, GC, GF1, GF2 and VBN."""
    return tuple(mean(t, s[key], FINE_HELD) for key in ("d", "gc", "gf1", "gf2", "vbn"))


def code_terms(t, s, gm_coarse, g_fine, threshold, offset=0.0):
    """Every term of the model at one code, from its memory run and the core gains.

    offset is a test current in A that a bench draws from D while the trim is on; it adds
    to the sink's error in the search and in the cathodic phase, never in the sampling.
    """
    current = mean(t, s["source"], UNTRIMMED)
    sink_held = mean(t, s["sink"], UNTRIMMED)
    untrimmed = equations.percent(sink_held - current, current)
    test_error = equations.percent(offset, current)

    # coarse and fine holds
    gc_step = mean(t, s["gc"], COARSE_HELD) - mean(t, s["gc"], BEFORE_COARSE)
    coarse = equations.injection(gm_coarse, gc_step, current)
    fine_before = mean(t, s["gf1"] - s["gf2"], BEFORE_FINE)
    fine_step = mean(t, s["gf1"] - s["gf2"], FINE_HELD) - fine_before
    fine = equations.injection(g_fine, fine_step, current)
    sampled_source = mean(t, s["source"], BEFORE_FINE)
    residual = equations.percent(mean(t, s["sink"], BEFORE_FINE) - sampled_source, sampled_source)

    # the fine loop's correction, which must cancel the coarse hold step
    correction = equations.injection(g_fine, fine_before - mean(t, s["gf1"] - s["gf2"], BEFORE_COARSE), current)
    coarse_sampled = equations.percent(mean(t, s["sink"] - s["source"], BEFORE_COARSE), current)
    x_sampled = mean(t, s["x"], BEFORE_FINE)

    # X from its sampling level to VRET
    reads = window_reads(t, s)
    sink_windows = [reads[f"sink{k}"] for k in range(len(decks.SINK_LEVELS))]
    x_levels = np.array([w["x"] for w in sink_windows])
    sink_currents = np.array([w["sink"] for w in sink_windows])
    order = np.argsort(x_levels)
    if not x_levels.min() <= x_sampled <= x_levels.max():
        raise ModelError(f"X sampled at {x_sampled:.3f} V, outside the sink staircase")
    sink_step = equations.percent(np.interp(x_levels[0], x_levels[order], sink_currents[order])
                                  - np.interp(x_sampled, x_levels[order], sink_currents[order]), current)
    source_step = equations.percent(current - sampled_source, current)
    untrimmed_sum = equations.untrimmed_error(residual, fine, sink_step, source_step)

    # droop, relative to the untrimmed reading
    droop_points = [equations.window_mean(t, s["sink"], tick(k - DROOP_HALF), tick(min(k + DROOP_HALF, 24.98)))
                    for k in DROOP_TICKS]
    droop = [equations.percent(value - droop_points[0], current) for value in droop_points]
    droop_mean = equations.droop_average(DROOP_TICKS, droop, *CATHODIC)

    # output characteristics at ELEC
    sink_levels = [w["level"] for w in sink_windows]
    source_windows = [reads[f"source{k}"] for k in range(len(decks.SOURCE_LEVELS))]
    sink_load = equations.load_term(sink_levels, [w["sink"] for w in sink_windows], current, "cathodic")
    source_load = equations.load_term([w["level"] for w in source_windows],
                                      [w["source"] for w in source_windows], current, "anodic")

    # trim, in situ, and the search
    off = reads["trim_off"]["sink"]
    trim = equations.Trim(bottom=reads["trim_n0"]["sink"] - off, zero=reads["trim_n16"]["sink"] - off,
                          top=reads["trim_n31"]["sink"] - off,
                          half=reads["trim_n16"]["sink"] - reads["trim_half"]["sink"])
    strobes = equations.droop_at(DROOP_TICKS, droop, [k - 0.5 for k in equations.STROBE_TICKS])

    def error_at_strobe(trial):
        return current * (untrimmed + test_error + strobes[trial]) / 100

    count = equations.search(error_at_strobe, trim, threshold)
    step = (trim.top - trim.bottom) / 31
    trim_residual = equations.percent(current * (untrimmed + test_error) / 100 + trim.current(count), current)

    cathodic = current * (1 + (untrimmed + test_error + droop_mean + sink_load) / 100) + trim.current(count)
    anodic = current * (1 + source_load / 100)
    return {
        "mismatch_pct": equations.mismatch(cathodic, anodic),
        "i_source_ua": current * 1e6,
        "untrimmed_pct": untrimmed,
        "test_error_pct": test_error,
        "untrimmed_terms_pct": untrimmed_sum,
        "closure_pp": untrimmed_sum - untrimmed,
        "fine_correction_pct": correction,
        "coarse_closure_pp": coarse_sampled + coarse + correction - residual,
        "coarse_injection_pct": coarse,
        "fine_residual_pct": residual,
        "fine_injection_pct": fine,
        "x_step_pct": sink_step - source_step,
        "x_sampled_v": x_sampled,
        "trim_found": count - equations.MIDDLE,
        "trim_step_ratio": current / step,
        "trim_residual_pct": trim_residual,
        "trim_half_step": trim.half / step,
        "droop_pct": droop_mean,
        "droop_end_pct": float(droop[-1]),
        "sink_load_pct": sink_load,
        "source_load_pct": source_load,
        "load_pct": sink_load - source_load,
        "cal_fault": int(count in (0, 31)),
    }


def run_memory(codes, work, root):
    spice.run(decks.memory_deck(codes, root), "memory", work)
    runs = {code: read_memory(Path(work) / f"memory_{code}.txt") for code in codes}
    states = {f"c{code}": held_state(*runs[code]) for code in codes}
    output = spice.run(decks.core_deck(states), "core", work)
    names = [f"gm_{node}_c{code}" for code in codes for node in ("gc", "gf1", "gf2")]
    currents = spice.figures(output, names, "core deck")
    gains = {code: decks.core_gains(currents, f"c{code}") for code in codes}
    return runs, states, gains


def run_comparator(work, root):
    output = spice.run(decks.comparator_deck(root), "comparator", work)
    return spice.figures(output, ["cmp_threshold_na"], "comparator deck")["cmp_threshold_na"] * 1e-9


# from the fine hold to the middle of the anodic phase, and its width
NOISE_DELAY = (39 - 4.5) * decks.TICK
NOISE_WIDTH = 20 * decks.TICK


def run_noise(code, gc, gm_coarse, g_fine, current, work, root):
    """Held-current noise at one code, three sigma in percent: an estimate, see held_noise."""
    output = spice.run(decks.noise_deck(root, code, gc), f"noise_{code}", work)
    values = spice.figures(output, ["noise_fine_v", "gc_capacitance", "fine_reaction"], "noise deck")
    values["noise_gc_v"] = equations.ktc(float(os.environ["SIGNOFF_TEMP"]), values["gc_capacitance"])
    frequency, (density,) = spice.columns(Path(work) / f"noise_spectrum_{code}.txt", 1)
    values["noise_fine_held_v"] = equations.sampled_noise(frequency, density, NOISE_DELAY, NOISE_WIDTH)
    return equations.held_noise(g_fine, values["noise_fine_held_v"], gm_coarse, values["fine_reaction"],
                                values["noise_gc_v"], current), values


def predict_codes(codes, work, root=None, noise_codes=(), offset=0.0):
    """Model terms at each code, with a test current offset in A drawn from D; noise (an
    estimate) at each of noise_codes."""
    root = Path(root) if root else project_root()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    runs, states, gains = run_memory(codes, work, root)
    threshold = run_comparator(work, root)
    results = {}
    for code in codes:
        t, signals = runs[code]
        results[code] = code_terms(t, signals, *gains[code], threshold, offset)
        results[code]["cmp_threshold_na"] = threshold * 1e9
    for code in noise_codes:
        terms = results[code]
        noise, parts = run_noise(code, states[f"c{code}"][1], *gains[code], terms["i_source_ua"] * 1e-6, work, root)
        terms["noise_3sigma_pct"] = noise
        terms.update(parts)
    return results


def predict(code, work, root=None, offset=0.0):
    """Model mismatch after calibration at one code, at the corner and sample of the run.

    Returns the figure in percent and a dict of its terms. work is a folder of the model's
    own inside the run's (it is made if missing), so that no .spiceinit of the caller
    applies; SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set, as in any
    command bench.
    """
    terms = predict_codes([code], work, root, offset=offset)[code]
    if terms["cal_fault"]:
        raise ModelError(f"the search ends on trim {terms['trim_found']}, an end code: CAL_FAULT blocks code {code}")
    return terms["mismatch_pct"], terms
