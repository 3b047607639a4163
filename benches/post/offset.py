#!/usr/bin/env python3
# Offset: P minus N duty at zero input over 100 cycles

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import dc_levels  # noqa: E402

WINDOW = 200e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("offset: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        duty_p, duty_n, ratio = dc_levels.measure_level(folder, "offset", window=WINDOW)
    except dc_levels.measure.MeasureError as error:
        print(f"offset: error: {error}".replace("=", ":"), file=sys.stderr)
        return 1
    print("vinp_v = 0.45")
    print("vinn_v = 0.45")
    print(f"duty_p_pct = {duty_p:.4f}")
    print(f"duty_n_pct = {duty_n:.4f}")
    print(f"tp_ratio = {ratio:.4f}")
    print(f"offset_pct = {duty_p - duty_n:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
