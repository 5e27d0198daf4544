#!/usr/bin/env python3
"""Butterfly square of the snm bench"""
import os
import sys
from pathlib import Path

sys.path.insert(0, "python")
from una_bated.snm import CurveError, read_snm  # noqa: E402


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    print(f"reading the butterfly curves in {run}")
    try:
        snm, (q_low, q_high) = read_snm(run / "butterfly_q.txt", run / "butterfly_qb.txt", vdd)
    except CurveError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1
    print(f"largest squares: {q_low * 1e3:.1f} mV with q low, {q_high * 1e3:.1f} mV with q high")
    print(f"read_snm_mv = {snm * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
