#!/usr/bin/env python3
"""Model bench: the model's mismatch after calibration at every code, from its own block decks."""
import os
import sys
from pathlib import Path

sys.path[0] = str(Path(__file__).resolve().parent.parent)
from model import channel, equations  # noqa: E402

CODES = list(range(1, 16))
TOP = 15
TERMS = ["untrimmed_pct", "untrimmed_terms_pct", "coarse_injection_pct", "fine_residual_pct",
         "fine_injection_pct", "x_step_pct", "x_sampled_v", "trim_found", "trim_step_ratio",
         "trim_residual_pct", "trim_half_step", "droop_pct", "droop_end_pct", "sink_load_pct",
         "source_load_pct", "load_pct", "cal_fault", "i_source_ua", "cmp_threshold_na"]


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    codes = CODES
    results = channel.predict_codes(codes, work, Path.cwd(), noise_code=TOP)

    per_code = {code: results[code]["mismatch_pct"] for code in codes}
    where, value = equations.worst({f"c{code}": figure for code, figure in per_code.items()})
    print(f"worst_code_pct = {value:.5f}")
    print(f"worst code: {where}", file=sys.stderr)
    print(f"mismatch_750_pct = {per_code[TOP]:.5f}")
    for code in codes:
        print(f"mismatch_c{code}_pct = {per_code[code]:.5f}")
    for name in TERMS:
        print(f"{name.removesuffix('_pct')}_c15{'_pct' if name.endswith('_pct') else ''} = {results[TOP][name]:.6g}")
    print(f"noise_3sigma_pct = {results[TOP]['noise_3sigma_pct']:.5f}")
    print("noise_3sigma_pct is an estimate: .noise of the memory sampling, three sigma", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (equations.ModelError, channel.spice.SimulationError) as error:
        sys.exit(f"model: {error}")
