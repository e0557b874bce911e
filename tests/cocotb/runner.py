"""cal_ctrl bench runner"""

from __future__ import annotations

import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
TESTS = ["corner_laws", "sweep_start_pins", "target_near_start", "enable_with_reset", "stalled_ring", "count_on_boundary"]


def run_bench(build_dir: Path, sources: list[Path] | None = None) -> tuple[Path, Path]:
    """Build cal_ctrl in Icarus, run every test and return the results and check files."""
    build_dir = build_dir.resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    checks = build_dir / "checks.csv"
    results = build_dir / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    # Compile the RTL
    print(f"building cal_ctrl in {build_dir}", flush=True)
    runner = get_runner("icarus")
    runner.build(
        sources=sources or [ROOT / "rtl" / "cal_ctrl.sv"],
        hdl_toplevel="cal_ctrl",
        build_args=["-g2012"],
        build_dir=build_dir,
        always=True,
    )

    # Run the bench with a fixed seed
    # The runner passes its own sys.path to the simulator as PYTHONPATH.
    print("running the cocotb bench", flush=True)
    for folder in (str(ROOT), str(HERE)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    runner.test(
        test_module="cal_ctrl_bench",
        hdl_toplevel="cal_ctrl",
        build_dir=build_dir,
        test_dir=build_dir,
        results_xml=str(results),
        seed=1,
        extra_env={"LOGIC_CHECKS": str(checks), "PYTHONDONTWRITEBYTECODE": "1"},
    )
    return results, checks


if __name__ == "__main__":
    paths = run_bench(ROOT / "build" / "logic" / "cocotb")
    print("\n".join(str(path) for path in paths))
    sys.exit(0)
