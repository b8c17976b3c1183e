import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_reports as reports  # noqa: E402


def fail(message):
    print(f"logic_reset: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_reset")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "logic_reset.vvp"
    try:
        reports.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches/logic_reset.sv"),
                     str(ROOT / "rtl/titrel_rotation.sv")], folder, "iverilog.log")
        text = reports.run(["vvp", "-n", str(program)], folder, "vvp.log")
        figures = reports.read_figures(text, ["reads", "planned", "unknown_outputs"], "vvp.log")
    except reports.ReportError as error:
        fail(str(error))
    if figures["reads"] < figures["planned"]:
        fail(f"{figures['reads']:.0f} reads of the outputs ran, {figures['planned']:.0f} planned")
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(line, file=sys.stderr)
    print(f"reset_reads = {figures['reads']:.0f}")
    print(f"unknown_outputs = {figures['unknown_outputs']:.0f}")


if __name__ == "__main__":
    main()
