import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_reports as reports  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "titrel_rotation"
DELAYS = ["p2_to_s_ns", "p2_to_sb_ns", "p2_to_code_ns", "output_slew_ns"]


def fail(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").exists():
        fail("FLOW_HOME does not hold OpenROAD-flow-scripts")
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_flow")).resolve()
    work = folder / "orfs"
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, TITREL_ROOT=str(ROOT))

    # the stock flow to its final report; its lvs target fails as installed and is not run
    started = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
                                 f"WORK_HOME={work}", "finish"],
                                env=environment, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - started) / 60
    if result.returncode != 0:
        fail(f"the flow exited with {result.returncode}; see {folder / 'flow.log'}")

    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        setup = reports.metric(logs / "6_report.json", "finish__timing__setup__ws")
        hold = reports.metric(logs / "6_report.json", "finish__timing__hold__ws")
        violations = reports.metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")

        delays = subprocess.run(["openroad", "-exit", "-no_splash", "-threads", "1", str(ROOT / "flow/delays.tcl")],
                                env=dict(environment, RESULTS=str(results), TITREL_SDC=str(ROOT / "flow/constraint.sdc"),
                                         SLOW_LIB=f"{flow_home}/platforms/{PLATFORM}/lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
                                capture_output=True, text=True)
        (folder / "delays.log").write_text(delays.stdout + delays.stderr)
        if delays.returncode != 0:
            fail(f"the delay report exited with {delays.returncode}; see {folder / 'delays.log'}")
        figures = reports.read_figures(delays.stdout, DELAYS, "delays.log")
    except reports.ReportError as error:
        fail(str(error))

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations:.0f}")
    for name in DELAYS:
        print(f"{name} = {figures[name]:.3f}")
    print(f"flow_minutes = {minutes:.1f}")


if __name__ == "__main__":
    main()
