"""Fine tuning range around the calibrated code"""

import sys

from qro import ring, spice

START_CODE = 16
START_STEP = 8


def main() -> int:
    # Trim the band at Vctrl 0.6 V
    print(f"tuning: search from code {START_CODE}, step {START_STEP}", flush=True)
    code, _, _, _ = ring.trim_search(START_CODE, START_STEP)

    # Sweep Vctrl at the calibrated code
    points = {vctrl: ring.point(code, vctrl) for vctrl in (0.3, 0.6, 0.9)}
    centre = points[0.6].f_hz
    low = points[0.3].f_hz
    high = points[0.9].f_hz

    spice.emit("code", code, ".0f")
    spice.emit("f_center_ghz", centre / 1e9)
    spice.emit("down_pct", 100 * (centre - low) / centre)
    spice.emit("up_pct", 100 * (high - centre) / centre)

    # Divider at the calibrated code, Vctrl 0.6 V
    spice.emit("div_ratio_cal", points[0.6].div_ratio)

    # Replica loop over the tuning range
    spice.emit("vbp_low_v", min(item.vbp_v for item in points.values()))
    spice.emit("vbp_high_v", max(item.vbp_v for item in points.values()))
    spice.emit("replica_error_mv", max(abs(item.rep_error_mv) for item in points.values()))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spice.SetupError, ValueError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        sys.exit(1)
