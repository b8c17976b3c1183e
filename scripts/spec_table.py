import argparse
import csv
import fnmatch
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
RUN_LABEL = "run.txt"
MODEL_BENCHES = ("model",)
WHERE = re.compile(r"(?P<corner>[\w+-]+)(?P<changes>(?: [^\s,=]+=[^\s,]+)*)(?: sample (?P<sample>\d+))?"
                   r"(?:, (?P<statistic>[\w/]+) of (?P<count>\d+) samples)?")
DASH = "\u2013"


class TableError(ValueError):
    pass


@dataclass
class Row:
    config: str
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    statistic: str = "worst"
    locked: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]


@dataclass
class Config:
    name: str
    kind: str
    corners: list
    rows: list
    benches: dict
    drawn: list
    root: Path


@dataclass
class Run:
    number: int
    config: str
    folder: Path
    label: str
    values: dict
    statuses: dict
    corners: set


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from error


def read_config(path, root):
    path = Path(path)
    top = read_toml(path)
    parts = []
    for included in [top.get("include")] if isinstance(top.get("include"), str) else top.get("include", []):
        parts.append((read_toml(root / included), True))
    parts.append((top, False))

    name = top.get("name", path.stem)
    kind = next((part["kind"] for part, _ in parts if "kind" in part), "")
    corners = [corner["name"] for part, _ in parts for corner in part.get("corner", [])]
    if not corners:
        raise TableError(f"{path} and its includes give no [[corner]]")
    rows = []
    for part, locked in parts:
        for entry in part.get("spec", []):
            if "name" not in entry or "figure" not in entry:
                raise TableError(f"a [[spec]] row of {path} lacks its name or figure")
            rows.append(Row(config=name, name=entry["name"], figure=entry["figure"], minimum=entry.get("min"),
                            maximum=entry.get("max"), unit=entry.get("unit", ""), about=entry.get("about", ""),
                            stretch=entry.get("stretch", False), corners=list(entry.get("corners", [])),
                            samples=entry.get("samples", 0), statistic=entry.get("statistic", "worst"),
                            locked=locked))
    names = [row.name for row in rows]
    if len(set(names)) != len(names):
        raise TableError(f"{path} names a row twice")
    benches = {bench["name"]: bench for part, _ in parts for bench in part.get("bench", [])}
    library = next((part["library"] for part, _ in parts if "library" in part), {})
    drawn = [cell["name"] for part, _ in parts for cell in part.get("cell", []) if cell.get("layout")]
    if library.get("layout"):
        drawn += library.get("cells", [])
    return Config(name, kind, corners, rows, benches, drawn, root)


def read_pending(path):
    keys = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    for line in lines:
        if line.strip() and not line.lstrip().startswith("#"):
            keys.append(line.split()[0])
    return keys


def is_pending(keys, row):
    for key in keys:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(row.config, parts[0]) and (len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2])):
            return True
    return False


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != VALUE_COLUMNS:
        raise TableError(f"{path}: the header must be {','.join(VALUE_COLUMNS)}, not {','.join(lines[0]) if lines else 'empty'}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(VALUE_COLUMNS):
            raise TableError(f"{path}, line {number}: {len(line)} columns, {len(VALUE_COLUMNS)} expected")
        entry = dict(zip(VALUE_COLUMNS, line))
        for column in ("row", "where", "value", "netlist"):
            if not entry[column].strip():
                raise TableError(f"{path}, line {number}: no {column}")
        try:
            value = float(entry["value"])
        except ValueError:
            raise TableError(f"{path}, line {number}: value {entry['value']!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}, line {number}: value {entry['value']} is not finite")
        match = WHERE.fullmatch(entry["where"])
        if not match:
            raise TableError(f"{path}, line {number}: cannot read where {entry['where']!r}")
        values.setdefault(entry["row"], []).append((value, match, entry["netlist"]))
    return values


def read_statuses(path, rows):
    """The status that signoff gave each row of its table, matched to the rows in order by their text."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if len(lines) < 2 or lines[0] != TABLE_HEADER:
        raise TableError(f"{path}: the first line must be {TABLE_HEADER}")
    statuses, position = {}, 0
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise TableError(f"{path}, line {number}: {len(cells)} cells, 8 expected")
        text, status = cells[0], cells[7]
        if not status:
            raise TableError(f"{path}, line {number}: no status")
        for index in range(position, len(rows)):
            if (rows[index].about or rows[index].name) == text:
                statuses[rows[index].name] = status
                position = index + 1
                break
        else:
            raise TableError(f"{path}, line {number}: {text[:60]!r} is no row of configuration {rows[0].config} "
                             "in its order")
    return statuses


def read_run(number, config, folder):
    folder = Path(folder)
    label_path = folder / RUN_LABEL
    try:
        label = " ".join(label_path.read_text().split())
    except OSError:
        raise TableError(f"{label_path} is missing: write in it the command, the commit and the date of the run") from None
    if not label:
        raise TableError(f"{label_path} is empty: write in it the command, the commit and the date of the run")
    values = read_values(folder / "spec" / "values.csv")
    statuses = read_statuses(folder / "spec" / "table.md", config.rows)
    known = {row.name for row in config.rows}
    if unknown := sorted(set(values) - known):
        raise TableError(f"{folder}: rows {', '.join(unknown)} are not in configuration {config.name}")
    if unlisted := sorted(set(values) - set(statuses)):
        raise TableError(f"{folder}: rows {', '.join(unlisted)} have values but no line in table.md")
    for row, entries in values.items():
        for _, match, _ in entries:
            if match["corner"] not in config.corners:
                raise TableError(f"{folder}: row {row} at {match['corner']}, which is no corner of {config.name}")
    # a run covers the corners at which it gave any value, and all of them when it gave none
    corners = {match["corner"] for entries in values.values() for _, match, _ in entries} or set(config.corners)
    return Run(number, config.name, folder, label, values, statuses, corners)


def deck_cells(path, root):
    """Subcircuits that a deck instantiates, through the levels in spice/."""
    definitions = {}
    for source in sorted((root / "spice").glob("*.sp")) + [path]:
        current = None
        for line in joined(source.read_text()):
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                definitions.setdefault(current, set())
            elif head == ".ends":
                current = None
            elif head.startswith("x") and (name := instance_of(words)):
                owner = current if current is not None else "" if source == path else None
                if owner is not None:
                    definitions.setdefault(owner, set()).add(name)
    reached, waiting = set(), list(definitions.get("", ()))
    while waiting:
        name = waiting.pop()
        if name not in reached:
            reached.add(name)
            waiting += definitions.get(name, ())
    return reached


def joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def instance_of(words):
    names = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
    return names[-1].lower() if names else None


def source_of(config, row, run=None):
    """Model, logic, or the netlists that a run simulated: the schematic, with each drawn cell it reached extracted."""
    if row.bench in MODEL_BENCHES:
        return "model"
    if config.kind == "analog":
        return "extracted layout"
    bench = config.benches.get(row.bench)
    if bench is None:
        return "no bench yet"
    if bench.get("no_corners"):
        return "logic, no corner"
    if "deck" in bench:
        cells = deck_cells(config.root / bench["deck"], config.root)
    else:
        cells = {cell.lower() for cell in ([bench["cell"]] if isinstance(bench.get("cell"), str) else bench.get("cell", []))}
    drawn = [cell for cell in config.drawn if cell.lower() in cells]
    if run is not None and drawn:
        drawn = [cell for cell in drawn if simulated_extracted(run, row.bench, cell)]
    return "schematic, extracted " + ", ".join(drawn) if drawn else "schematic"


def simulated_extracted(run, bench, cell):
    """Whether a run simulated a drawn cell from its extracted netlist, from the cells that signoff gave the bench."""
    netlists = sorted((run.folder / "spec" / bench).glob("*/cells.spice"))
    if not netlists:
        raise TableError(f"{run.folder}: no spec/{bench}/*/cells.spice, so the netlist of {cell} is unknown")
    found = set()
    for path in netlists:
        text = path.read_text()
        if re.search(rf"^\* {re.escape(cell)}, extracted", text, re.M | re.I):
            found.add(True)
        elif re.search(rf"^\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I):
            found.add(False)
        else:
            raise TableError(f"{path} holds no {cell}")
    if len(found) > 1:
        raise TableError(f"{run.folder}: bench {bench} simulated {cell} extracted in some runs and not in others")
    return found.pop()


def number(value):
    text = f"{value:.5g}"
    return text.replace("-", "\u2212")


def limit_of(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.minimum is not None and row.maximum is not None:
        return f"{number(row.minimum)} to {number(row.maximum)}{unit}"
    if row.minimum is not None:
        return f"at least {number(row.minimum)}{unit}"
    if row.maximum is not None:
        return f"at most {number(row.maximum)}{unit}"
    return "reported"


def cell_text(entries):
    """A row's figure at one corner and condition from all its values there."""
    numbers = [value for value, _, _ in entries]
    statistic, count = entries[0][1]["statistic"], entries[0][1]["count"]
    if statistic == "3sigma":
        return f"{' / '.join(number(value) for value in numbers)} (mean \u2213 3 sigma of {count})"
    if statistic:
        return f"{number(numbers[0])} ({statistic} of {count})"
    samples = {match["sample"] for _, match, _ in entries if match["sample"]}
    if len(numbers) == 1:
        return number(numbers[0])
    spread = f"{number(min(numbers))} to {number(max(numbers))}"
    return f"{spread} ({len(samples)} samples)" if samples else spread


def status_of(row, runs, pending, partial):
    words = []
    said = [run.statuses[row.name] for run in runs if row.name in run.statuses]
    if not said:
        words.append("not run")
    else:
        plain = {status.replace(" (stretch)", "") for status in said}
        for word in ("missed", "not measured", "measured", "met"):
            if any(status.startswith(word) for status in plain):
                words.append("no value" if word == "not measured" else word)
                break
        else:
            raise TableError(f"row {row.name}: unknown status {sorted(plain)[0]!r}")
        if partial:
            words[-1] += " at the corners run"
    if pending:
        words.append("pending")
    if row.stretch:
        words.insert(0, "stretch")
    return ", ".join(words)


def row_lines(config, row, runs, pending):
    corners = row.corners or ([config.corners[0]] if row.samples else config.corners)
    if unknown := [corner for corner in corners if corner not in config.corners]:
        raise TableError(f"row {row.name} holds corner {unknown[0]}, which is no corner of {config.name}")
    found = {}
    for run in runs:
        for value, match, netlist in run.values.get(row.name, []):
            key = (match["changes"].strip(), match["corner"])
            found.setdefault(key, {}).setdefault(run.number, []).append((value, match, netlist))
    conditions = sorted({changes for changes, _ in found}, key=condition_order) or [""]
    lines = []
    for changes in conditions:
        cells, sources = [], {}
        for corner in config.corners:
            by_run = found.get((changes, corner), {})
            if len(by_run) > 1:
                raise TableError(f"row {row.name} at {corner} {changes} has values from runs "
                                 f"{' and '.join(str(number) for number in by_run)}")
            if corner not in corners:
                cells.append(DASH)
            elif not by_run and any(run.statuses.get(row.name, "").startswith("not measured") and corner in run.corners
                                    for run in runs):
                cells.append("no value")
            elif not by_run:
                cells.append("not run")
            else:
                (number_of_run, entries), = by_run.items()
                cells.append(cell_text(entries))
                run = next(run for run in runs if run.number == number_of_run)
                sources.setdefault(source_of(config, row, run), set()).add(number_of_run)
        source = "; ".join(f"{name} [{', '.join(str(n) for n in sorted(numbers))}]"
                           for name, numbers in sources.items()) or source_of(config, row)
        title = f"``{row.name}``" + (f" ({changes.replace(' ', ', ')})" if changes else "")
        partial = "not run" in cells and any(cell not in ("not run", DASH) for cell in cells)
        lines.append((title, row.about or DASH, limit_of(row), cells, source, status_of(row, runs, pending, partial)))
    return lines


def condition_order(changes):
    numbers = re.findall(r"=([-\d.eE+]+)", changes)
    try:
        return [float(value) for value in numbers], changes
    except ValueError:
        return [], changes


def render(configs, runs, keys, inputs):
    out = [f".. generated by scripts/spec_table.py from {', '.join(inputs)}; edit those, not this file", ""]
    for config in configs:
        mine = [run for run in runs if run.config == config.name]
        out += [f".. list-table:: Configuration {config.name}", "   :header-rows: 1", ""]
        header = ["Row", "Figure", "Limit", *config.corners, "Source [run]", "Status"]
        out += table_line(header)
        for row in config.rows:
            for title, about, limit, cells, source, status in row_lines(config, row, mine, is_pending(keys, row)):
                if not row.locked:
                    title += ", the project's own"
                out += table_line([title, about, limit, *cells, source, status])
        out.append("")
    out += ["Runs:", ""]
    for run in runs:
        out.append(f"{run.number}. {run.label} (``{run.folder}``)")
    if not runs:
        out.append("none given, so every row reads not run")
    return "\n".join(out) + "\n"


def table_line(cells):
    lines = []
    for index, text in enumerate(cells):
        lines.append(("   * - " if index == 0 else "     - ") + text.replace("*", r"\*"))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's table of specification rows")
    parser.add_argument("--config", action="append", required=True, help="a signoff configuration, in table order")
    parser.add_argument("--pending", required=True, help="the pending list")
    parser.add_argument("--run", nargs=2, action="append", default=[], metavar=("CONFIG", "FOLDER"),
                        help="a signoff output folder (spec/values.csv, spec/table.md and run.txt) of a configuration")
    parser.add_argument("--root", default=".", help="the project's root")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        root = Path(args.root)
        configs = [read_config(path, root) for path in args.config]
        by_name = {config.name: config for config in configs}
        if len(by_name) != len(configs):
            raise TableError("two configurations have the same name")
        runs = []
        for config_name, folder in args.run:
            if config_name not in by_name:
                raise TableError(f"--run names configuration {config_name}, which no --config gives")
            runs.append(read_run(len(runs) + 1, by_name[config_name], folder))
        keys = read_pending(args.pending)
        inputs = [*args.config, args.pending, *(str(Path(folder) / "spec" / "values.csv") for _, folder in args.run)]
        text = render(configs, runs, keys, inputs)
    except TableError as error:
        print(f"spec_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
