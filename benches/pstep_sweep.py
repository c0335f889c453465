#!/usr/bin/env python3
"""pstep_sweep: the low gear's figures over a range of P steps, from a model bench's parameters.

A hand run for design (no row reads it): each params.json that the model bench wrote (one a
corner) with its P steps replaced by each case of pp and pn below, through the loop model:
sigma_in, crossover, phase margin, peaking, bandwidth, the bandwidth with sigma_in 25% higher
(the detector's own noise still to come), lock time and the hand-over error (the lock sweep).
The linearised loop takes the mean of the two steps; their difference shows in the sweep.

    python3 benches/pstep_sweep.py build/sim_model_typ/spec/model/typ/params.json [...]
"""

import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ftpll import model  # noqa: E402

STEPS_PS = (0.07, 0.08, 0.09)        # the P unit's step for each sign, around the differential unit's
UNEQUAL = 1.2                        # pp and pn apart by up to 20%, in both orders
SIGMA_MARGIN = 1.25


def cases():
    """(pp, pn) magnitudes in ps: equal, and each 20% above or below the other, both orders."""
    for s in STEPS_PS:
        yield s, s
        for other in (s * UNEQUAL, s / UNEQUAL):
            yield s, other
            yield other, s


def figures(params, pp_ps, pn_ps, regs):
    p = dict(params, p_step_pos_s=-pp_ps * 1e-12, p_step_neg_s=pn_ps * 1e-12)
    loop, sigma = model.consistent_loop(p, regs)
    margins = model.loop_margins(loop)
    noisier = model.linear_loop(p, regs, math.sqrt(2 / math.pi) / (SIGMA_MARGIN * sigma))
    starts = model.lock_starts(p, regs)
    return {
        "sigma_in_ps": sigma * 1e12, "f_c_mhz": margins["f_c_hz"] / 1e6,
        "pm_deg": margins["pm_deg"], "peaking_db": margins["peaking_db"],
        "bw_mhz": model.bandwidth_hz(loop) / 1e6, "bw_sigma125_mhz": model.bandwidth_hz(noisier) / 1e6,
        "lock_us": 1e6 * max(min(t, model.LOCK_HORIZON / p["f_ref"]) for t, _ in starts.values()),
        "handover_lsb": model.worst_handover(e for _, e in starts.values()),
    }


def main(paths):
    if not paths:
        print(__doc__, file=sys.stderr)
        return 2
    regs = model.REGISTERS
    names = None
    for path in paths:
        params = json.loads(Path(path).read_text())
        for pp, pn in cases():
            row = figures(params, pp, pn, regs)
            if names is None:
                names = list(row)
                print("params pp_ps pn_ps " + " ".join(names))
            print(f"{path} {pp:.4g} {pn:.4g} " + " ".join(f"{row[n]:.4g}" for n in names), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
