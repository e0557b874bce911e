"""Phase-noise terms of the noise bench"""

import math
import os
import sys
from pathlib import Path

from qro import blocks, model, spice
from qro.waveform import WaveformError

GROUPS = blocks.Groups(
    ("xbdut",),
    ("xbrep", "xbr"),
    ("xbdac", "xbrep", "xbr", "xbbal", "xbdut", "xbnext", "xblast"),
)
# The deck's loads pull vref down by 10 mV
VREF_STEP_V = 0.01
VALUES = (
    "itail_16", "itail_24", "vbn_op", "vbp_op", "vin_op", "a_v", "f16", "f24",
    "f16_moved", "vbp16", "vbp16_moved", "vref16", "vref16_moved",
)


def terms(folder: Path) -> dict[str, float]:
    """The three terms at 1 MHz and their sum, with the figures that make them."""
    log = folder / "run.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log} not found")
    values, failed, _ = spice.parse_log(log.read_text(errors="replace"))
    if failed:
        raise spice.SimulationError(f"{log}: measure failed: {', '.join(failed)}")
    (itail_16, itail_24, vbn, vbp, vin, amplitude, f16, f24,
     f16_moved, vbp16, vbp16_moved, vref16, vref16_moved) = spice.require(values, *VALUES)

    # Spectra and the ring's sensitivities
    noise = blocks.noise_from_files(folder, itail_16, vbn, vbp, vin, GROUPS)
    if not (itail_24 > itail_16 > 0 and f24 > f16 > 0):
        raise model.ModelError(f"code 24 must carry more current and run faster than code 16: {itail_24}, {itail_16} A, {f24}, {f16} Hz")
    exponent = math.log(f24 / f16) / math.log(itail_24 / itail_16)
    move = model.VrefStep(f16, f16_moved, vref16, vref16_moved, vbp16, vbp16_moved)
    move.check(-VREF_STEP_V, VREF_STEP_V / 2)

    # Terms at 1 MHz, f0 the ring's own frequency at code 16
    sv = noise.sv_white()
    figures = {
        "pn_cell_dbc": model.cell_phase_noise(sv, amplitude, f16),
        "pn_bias_dbc": model.bias_phase_noise(noise.si_rel_at(), exponent, f16),
        "pn_replica_dbc": model.replica_phase_noise(noise.s_vbp_at(), move.df_dvbp),
    }
    figures["pn_total_dbc"] = model.power_sum_db(*figures.values())
    figures.update(
        exponent=exponent,
        sv_4cells=sv,
        si_rel=noise.si_rel_at(),
        s_vbp=noise.s_vbp_at(),
        s_rep=noise.s_rep_at(),
        df_dvref_mhz_per_mv=move.df_dvref * 1e-9,
        dvbp_dvref=move.loop_gain,
        df_dvbp_mhz_per_mv=move.df_dvbp * 1e-9,
    )
    return figures


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise spice.SetupError("SIGNOFF_DIR is not set to a folder; run the bench through signoff")
    figures = terms(Path(folder))
    print(
        f"noise_post: L(1 MHz) {figures['pn_cell_dbc']:.1f} dBc/Hz (cells), {figures['pn_bias_dbc']:.1f} (bias chain), "
        f"{figures['pn_replica_dbc']:.1f} (replica loop), {figures['pn_total_dbc']:.1f} (sum), estimates from .noise",
        flush=True,
    )
    for name, value in figures.items():
        spice.emit(name, value)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, spice.SetupError, model.ModelError, WaveformError, ValueError) as error:
        print(f"noise_post: {error}", file=sys.stderr)
        sys.exit(1)
