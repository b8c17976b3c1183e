import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import logic_reports as reports  # noqa: E402

ELEMENTS = reports.ELEMENTS
RTL = [ROOT / "rtl/titrel_rotation.sv"]
LIBRARY = ROOT / "build/logic/titrel_rotation_cosim.so"
COSIM_SOURCES = RTL + [ROOT / "rtl/titrel_rotation_cosim.v"]

# clocks of the architecture, in ns from the rise of P1
PERIOD = 125.0
DECISION = 61.3
P2_RISE, P2D_RISE, P2_FALL, P2D_FALL = 68.0, 70.0, 121.0, 123.0
LATE = 80.0
SELECTED_READ, HELD_READ, CODE_READ = 75.0, 100.0, PERIOD + 25.0
READ_STEP = 25.0
RESET_CYCLES = 2

SUPPLY = 1.2
EDGE = 0.2

# bridges from the routed logic at the slow corner with the 5% derate (logic_flow): P2 to SB 1.71 ns in all,
# and output edges of 0.11 ns
INPUT_DELAY = 0.05
LOGIC_DELAY = 1.66
OUTPUT_EDGE = 0.11


def fail(message):
    print(f"logic_tb: {message}", file=sys.stderr)
    sys.exit(1)


def icarus(folder):
    program = folder / "logic_tb.vvp"
    reports.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "benches/logic_tb.sv"), *map(str, RTL)],
                folder, "iverilog.log")
    text = reports.run(["vvp", "-n", str(program)], folder, "vvp.log")
    figures = reports.read_figures(text, ["checks", "planned", "failures"], "vvp.log")
    for line in text.splitlines():
        if line.startswith("fail:"):
            print(f"rtl {line}", file=sys.stderr)
    return int(figures["checks"]), int(figures["planned"]), int(figures["failures"])


def pwl(events, initial):
    points = [(0.0, initial)]
    level = initial
    for time, value in events:
        if value != level:
            points += [(time, level), (time + EDGE, value)]
            level = value
    text = " ".join(f"{time:.4f}n {value:g}" for time, value in points)
    return f"pwl({text})"


def deck(words, late_words, table):
    cycles = RESET_CYCLES + len(words) + 1
    warmup = [[1] * ELEMENTS, [0] * ELEMENTS]
    applied = warmup + words + [[0] * ELEMENTS]
    late = warmup + late_words + [[0] * ELEMENTS]
    clocks = {"p2": [], "p2d": []}
    comparators = [[] for _ in range(ELEMENTS)]
    for cycle in range(cycles):
        start = cycle * PERIOD
        clocks["p2"] += [(start + P2_RISE, SUPPLY), (start + P2_FALL, 0.0)]
        clocks["p2d"] += [(start + P2D_RISE, SUPPLY), (start + P2D_FALL, 0.0)]
        for index in range(ELEMENTS):
            comparators[index] += [(start, 0.0), (start + DECISION, SUPPLY * applied[cycle][index]),
                                   (start + LATE, SUPPLY * late[cycle][index])]
    release = [((RESET_CYCLES - 1) * PERIOD + P2D_FALL + 1.0, SUPPLY)]

    inputs = ["p2", "p2d", "rstn"] + [f"t{index}" for index in range(ELEMENTS, 0, -1)]
    outputs = ([f"code{bit}" for bit in range(4, -1, -1)] + [f"s{index}" for index in range(ELEMENTS, 0, -1)]
               + [f"sb{index}" for index in range(ELEMENTS, 0, -1)])
    lines = [
        "rotation logic through d_cosim, every code at every pointer",
        "",
        f"vp2 p2 0 {pwl(clocks['p2'], 0.0)}",
        f"vp2d p2d 0 {pwl(clocks['p2d'], 0.0)}",
        f"vrstn rstn 0 {pwl(release, 0.0)}",
    ]
    lines += [f"vt{index + 1} t{index + 1} 0 {pwl(comparators[index], 0.0)}" for index in range(ELEMENTS)]
    lines += [
        "",
        f"aadc [{' '.join(inputs)}] [{' '.join('d' + name for name in inputs)}] adc",
        f"alogic [{' '.join('d' + name for name in inputs)}] [{' '.join('d' + name for name in outputs)}] logic",
        f"adac [{' '.join('d' + name for name in outputs)}] [{' '.join(outputs)}] dac",
        f".model adc adc_bridge in_low={SUPPLY / 2:g} in_high={SUPPLY / 2:g} "
        f"rise_delay={INPUT_DELAY:g}n fall_delay={INPUT_DELAY:g}n",
        f'.model logic d_cosim simulation="{LIBRARY}" delay={LOGIC_DELAY:g}n',
        f".model dac dac_bridge out_low=0 out_high={SUPPLY:g} out_undef={SUPPLY / 2:g} "
        f"t_rise={OUTPUT_EDGE:g}n t_fall={OUTPUT_EDGE:g}n",
        "",
        "* samples on a 25 ns grid, which the reads fall on",
        ".options interp",
        ".control",
        "set num_threads=1",
        f"tran {READ_STEP:g}n {cycles * PERIOD:g}n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {table} {' '.join(outputs)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def cosim(folder):
    built = LIBRARY.stat().st_mtime if LIBRARY.exists() else None
    if built is None:
        fail(f"{LIBRARY.relative_to(ROOT)} is missing: run make logic")
    if any(source.stat().st_mtime > built for source in COSIM_SOURCES):
        fail(f"{LIBRARY.relative_to(ROOT)} is older than the RTL: run make logic")

    words = [reports.thermometer(code) for code in reports.every_code_every_pointer()]
    late_words = [[1 - bit for bit in word] for word in words]
    table_path = folder / "logic_cosim.txt"
    table_path.unlink(missing_ok=True)
    (folder / "logic_cosim.sp").write_text(deck(words, late_words, table_path.name))
    log = reports.run(["ngspice", "-b", "logic_cosim.sp"], folder, "ngspice.log")
    for line in log.splitlines():
        if "error" in line.lower():
            fail(f"ngspice: {line.strip()}")

    table = reports.read_table(table_path)
    schedule = []
    for cycle in range(RESET_CYCLES, RESET_CYCLES + len(words)):
        start = cycle * PERIOD
        schedule.append(tuple((start + offset) * 1e-9 for offset in (SELECTED_READ, HELD_READ, CODE_READ)))
    checks, failures, messages = reports.check_cosim(table, words, schedule, SUPPLY)
    for message in messages:
        print(f"cosim {message}", file=sys.stderr)
    return checks, 6 * len(words), failures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic_tb")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        rtl_checks, rtl_planned, rtl_failures = icarus(folder)
        cosim_checks, cosim_planned, cosim_failures = cosim(folder)
    except reports.ReportError as error:
        fail(str(error))

    # the Icarus bench counts its own shortfall
    cosim_failures += cosim_checks < cosim_planned
    print(f"rtl_checks = {rtl_checks}")
    print(f"rtl_failures = {rtl_failures}")
    print(f"cosim_checks = {cosim_checks}")
    print(f"cosim_failures = {cosim_failures}")
    print(f"failures = {rtl_failures + cosim_failures}")


if __name__ == "__main__":
    main()
