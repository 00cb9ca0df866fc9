#!/usr/bin/env python3
"""Model bench: the model's mismatch after calibration at every code, from its own block decks."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import channel, equations  # noqa: E402

CODES = list(range(1, 16))
TOP = 15
NOISE_CODES = [15, 2]
TERMS = ["untrimmed_pct", "untrimmed_terms_pct", "coarse_injection_pct", "fine_correction_pct", "fine_residual_pct",
         "fine_injection_pct", "x_step_pct", "x_sampled_v", "trim_found", "trim_step_ratio",
         "trim_residual_pct", "trim_half_step", "droop_pct", "droop_end_pct", "sink_load_pct",
         "source_load_pct", "load_pct", "cal_fault", "i_source_ua", "cmp_threshold_na"]


def report(results):
    """Mismatch of every code that the search leaves unblocked, the closure of the terms, and
    the terms at code 15. A code whose search ends on an end code gets no mismatch figure,
    because CAL_FAULT blocks its pulses."""
    codes = sorted(results)
    blocked = [code for code in codes if results[code]["cal_fault"]]
    for code in blocked:
        print(f"code {code}: the search ends on trim {results[code]['trim_found']}, CAL_FAULT blocks its pulses",
              file=sys.stderr)
    print(f"blocked_codes = {len(blocked)}")
    per_code = {code: results[code]["mismatch_pct"] for code in codes if code not in blocked}
    for code, figure in per_code.items():
        print(f"mismatch_c{code}_pct = {figure:.5f}")
    for kind in ("closure", "coarse_closure"):
        where, value = equations.worst({f"c{code}": results[code][f"{kind}_pp"] for code in codes})
        print(f"{kind}_pp = {value:.5f}")
        print(f"worst {kind}: {where}", file=sys.stderr)
    if TOP in results:
        for name in TERMS:
            print(f"{name.removesuffix('_pct')}_c15{'_pct' if name.endswith('_pct') else ''} = {results[TOP][name]:.6g}")
        print(f"coarse_closure_c15_pp = {results[TOP]['coarse_closure_pp']:.5f}")
    return per_code


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--noise", action="store_true",
                        help="codes 15 and 2 only, with the held-current noise estimate")
    args = parser.parse_args()
    work = Path(os.environ["SIGNOFF_DIR"])
    if args.noise:
        results = channel.predict_codes(NOISE_CODES, work, Path.cwd(), noise_codes=NOISE_CODES)
        report(results)
        for code in NOISE_CODES:
            print(f"noise_3sigma_c{code}_pct = {results[code]['noise_3sigma_pct']:.5f}")
        print("noise_3sigma figures are estimates: .noise of the memory sampling, three sigma", file=sys.stderr)
        return

    # A mismatch sample only feeds the spread at 750 uA, so it runs code 15 alone.
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    per_code = report(channel.predict_codes([TOP] if sample else CODES, work, Path.cwd()))
    if TOP in per_code:
        print(f"mismatch_750_pct = {per_code[TOP]:.5f}")
    if not sample:
        where, value = equations.worst({f"c{code}": figure for code, figure in per_code.items()})
        print(f"worst_code_pct = {value:.5f}")
        print(f"worst code: {where}", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (equations.ModelError, channel.spice.SimulationError) as error:
        sys.exit(f"model: {error}")
