"""Table of the crossed-corner runs, from the spec/values.csv and spec/table.md of each signoff sim folder."""
import argparse
import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
EVERY_CORNER = "every corner"


class ResultsError(Exception):
    """A run folder whose results cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    about: str
    corners: tuple
    stretch: bool

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def figure_name(self):
        return self.figure.split(".", 1)[1]

    @property
    def holds_at(self):
        return ", ".join(self.corners) if self.corners else EVERY_CORNER


@dataclass
class Line:
    corner: str
    bench: str
    figure: str = ""
    value: str = ""
    unit: str = ""
    row: str = ""
    limit: str = ""
    holds_at: str = ""
    netlist: str = ""
    status: str = ""
    binding: bool = False

    @property
    def failed(self):
        return self.status.startswith("failed")

    @property
    def missed(self):
        return self.status.startswith("missed")


# Configuration
def load_configuration(path, root=ROOT):
    """Corners and rows of a configuration, its includes first, as signoff adds them up."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: configuration not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ResultsError(f"{path}: {error}") from None

    includes = data.get("include", [])
    corners, rows = [], []
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_configuration(Path(root) / include, root)
        corners += more_corners
        rows += more_rows

    corners += data.get("corner", [])
    for spec in data.get("spec", []):
        try:
            name, figure = spec["name"], spec["figure"]
        except KeyError as missing:
            raise ResultsError(f"{path}: a [[spec]] row has no {missing}") from None
        if "." not in figure:
            raise ResultsError(f"{path}: row {name} has figure '{figure}', not BENCH.NAME")
        rows.append(Row(name, figure, spec.get("about", name), tuple(spec.get("corners", ())),
                        bool(spec.get("stretch", False))))
    return corners, rows


# Files of one run
def read_values(path):
    """Lines of spec/values.csv as dicts, each value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: file not found")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise ResultsError(f"{path}: first line is not '{','.join(VALUES_HEADER)}'")

    values = []
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(VALUES_HEADER):
            raise ResultsError(f"{path}, line {number}: {len(cells)} cells, {len(VALUES_HEADER)} expected")
        entry = dict(zip(VALUES_HEADER, cells))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise ResultsError(f"{path}, line {number}: value '{entry['value']}' is not a number") from None
        if not math.isfinite(entry["value"]):
            raise ResultsError(f"{path}, line {number}: value '{cells[2]}' is not finite")
        entry["line"] = number
        values.append(entry)
    return values


def read_summary(path):
    """Lines of spec/table.md by their Row cell."""
    path = Path(path)
    if not path.is_file():
        raise ResultsError(f"{path}: file not found")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER or set(lines[1]) - set("|-: "):
        raise ResultsError(f"{path}: no table headed '| {' | '.join(TABLE_HEADER)} |'")

    summary = {}
    for number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise ResultsError(f"{path}, line {number}: {len(cells)} cells, {len(TABLE_HEADER)} expected")
        entry = dict(zip(TABLE_HEADER, cells))
        if entry["Row"] in summary:
            raise ResultsError(f"{path}, line {number}: row '{entry['Row']}' twice")
        summary[entry["Row"]] = entry
    return summary


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip() for cell in line[1:-1].split("|")]


def output_line(log_path, start):
    """The first line of a sim's own output that begins with start, if it printed one."""
    if not Path(log_path).is_file():
        return None
    for line in Path(log_path).read_text(errors="replace").splitlines():
        if line.startswith(start):
            return line.strip()
    return None


# One run
def run_lines(run_dir, log_path, corner, bench, rows):
    """Table lines of one signoff sim folder; raises ResultsError when its files are missing or garbled."""
    run_dir = Path(run_dir)
    values_path = run_dir / "spec" / "values.csv"
    if not values_path.is_file():
        error = output_line(log_path, "SIGNOFF ERROR")
        if error:
            raise ResultsError(f"no results; signoff sim said '{error}' (see {log_path})")
        raise ResultsError(f"{values_path}: file not found (see {log_path})")
    values = read_values(values_path)
    summary = read_summary(run_dir / "spec" / "table.md")

    own = [row for row in rows if row.bench == bench]
    if not own:
        raise ResultsError(f"no row of the configuration judges a figure of bench {bench}")
    names = {row.name for row in own}
    for entry in values:
        if entry["row"] not in names:
            raise ResultsError(f"{values_path}, line {entry['line']}: row {entry['row']} is not judged on bench {bench}")
        where = entry["where"]
        crossed = where.split()[1:]
        if where != corner and not where.startswith(f"{corner} sample ") and not (
                where.split()[0] == corner and crossed and all("=" in token for token in crossed)):
            raise ResultsError(f"{values_path}, line {entry['line']}: {entry['row']} is at '{where}', not at {corner}")

    lines = []
    for row in own:
        line = Line(corner, bench, figure=row.figure_name, row=row.name, holds_at=row.holds_at,
                    binding=not row.stretch and (not row.corners or corner in row.corners))
        entry = summary.get(row.about) or summary.get(row.name)
        if entry is None:
            raise ResultsError(f"{run_dir / 'spec' / 'table.md'}: no line for row {row.name} ('{row.about}')")
        line.limit, line.unit = entry["Limit"], entry["Unit"]
        measured = [value for value in values if value["row"] == row.name]

        status = entry["Status"]
        if status.startswith("not measured"):
            reason = output_line(log_path, f"row {row.name}, not measured: ")
            line.status = "failed: not measured" + (f" ({reason.split(': ', 1)[1]})" if reason else "")
            if measured:
                line.value = f"{len(measured)} values only"
        elif not status.startswith(("met", "missed")):
            raise ResultsError(f"{run_dir / 'spec' / 'table.md'}: row {row.name} has status '{status}'")
        elif not measured:
            raise ResultsError(f"{values_path}: no value for row {row.name}, which table.md marks '{status}'")
        else:
            line.status = status
            line.value = f"{measured[0]['value']:.6g}" if len(measured) == 1 else \
                f"{entry['Worst']} (worst of {len(measured)})"
        line.netlist = ", ".join(sorted({value["netlist"] for value in measured}))
        lines.append(line)
    return lines


def collect(results, corners, benches, rows):
    """Every line of every run; a run that cannot be read gives one failed line with the reason."""
    lines, problems = [], []
    for corner in corners:
        for bench in benches:
            run_dir = Path(results) / corner / bench
            try:
                lines += run_lines(run_dir, Path(results) / corner / f"{bench}.out", corner, bench, rows)
            except ResultsError as error:
                lines.append(Line(corner, bench, status=f"failed: {error}"))
                problems.append(f"{corner} {bench}: {error}")
    return lines, problems


# Report
def markdown(lines, corners, config):
    """The crossings table as a Markdown document."""
    def row_of(cells):
        return "| " + " | ".join(str(cell).replace("|", "\\|") for cell in cells) + " |"

    met = sum(line.status.startswith("met") for line in lines)
    missed = [line for line in lines if line.missed]
    binding_missed = sum(line.binding for line in missed)
    failed = sum(line.failed for line in lines)

    text = [
        "# Crossed corners",
        "",
        f"Each run is `signoff sim {config} BENCH --corner CORNER` in its own folder. "
        "A row that holds at named corners alone is still judged at each crossing, and the table says where it holds.",
        "",
        row_of(["Corner", "Process", "Supply (V)", "Temperature (C)", "Res and cap"]),
        row_of(["---"] * 5),
    ]
    for corner in corners:
        text.append(row_of([corner.get("name", ""), corner.get("process", ""), corner.get("vdd", ""),
                            corner.get("temp", ""), corner.get("res", "typical")]))
    text += [
        "",
        row_of(["Corner", "Bench", "Figure", "Value", "Unit", "Row", "Limit", "Row holds at", "Netlist", "Status"]),
        row_of(["---"] * 10),
    ]
    for line in lines:
        text.append(row_of([line.corner, line.bench, line.figure, line.value, line.unit, line.row, line.limit,
                            line.holds_at, line.netlist, line.status]))
    text += [
        "",
        f"{met} met, {len(missed)} missed ({binding_missed} on rows that hold at every corner and are not stretch), "
        f"{failed} failed.",
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pielo.crossings", description="Table of the crossed-corner runs.")
    parser.add_argument("--config", required=True, help="configuration the runs used")
    parser.add_argument("--results", required=True, help="folder holding CORNER/BENCH run folders and CORNER/BENCH.out")
    parser.add_argument("--corners", required=True, help="corner names, with spaces or commas between them")
    parser.add_argument("--benches", required=True, help="bench names, with spaces or commas between them")
    parser.add_argument("--out", required=True, help="Markdown file to write")
    parser.add_argument("--root", default=str(ROOT), help="project root that includes are relative to")
    args = parser.parse_args(argv)

    corner_names = args.corners.replace(",", " ").split()
    benches = args.benches.replace(",", " ").split()
    try:
        all_corners, rows = load_configuration(Path(args.root) / args.config, args.root)
    except ResultsError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    known = {corner.get("name"): corner for corner in all_corners}
    unknown = [name for name in corner_names if name not in known]
    if unknown:
        print(f"crossings: {args.config} has no corner {', '.join(unknown)}", file=sys.stderr)
        return 1

    lines, problems = collect(args.results, corner_names, benches, rows)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(markdown(lines, [known[name] for name in corner_names], args.config))

    for problem in problems:
        print(f"crossings: {problem}", file=sys.stderr)
    for line in lines:
        if line.failed and not any(problem.startswith(f"{line.corner} {line.bench}:") for problem in problems):
            print(f"crossings: {line.corner} {line.bench}: {line.row} {line.status}", file=sys.stderr)
    binding_missed = [line for line in lines if line.missed and line.binding]
    for line in binding_missed:
        print(f"crossings: {line.corner} {line.bench}: {line.row} {line.status}, {line.value} {line.unit} "
              f"({line.limit})", file=sys.stderr)
    print(f"crossings: wrote {out}")
    return 1 if binding_missed or any(line.failed for line in lines) else 0


if __name__ == "__main__":
    sys.exit(main())
