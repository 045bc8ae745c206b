import csv
import re
import sys
import tomllib
from pathlib import Path

from busora import ROOT

SAMPLE = re.compile(r"^(?P<corner>\w+) sample (?P<index>\d+)$")


class ReportError(Exception):
    pass


def read_rows(limits_path):
    data = tomllib.loads(Path(limits_path).read_text())
    rows = {}
    for entry in data.get("spec", []):
        if "min" in entry and "max" in entry:
            raise ReportError(f"row {entry['name']} has both a min and a max")
        sense = "min" if "min" in entry else "max"
        rows[entry["name"]] = dict(entry, sense=sense, bound=entry[sense])
    if not rows:
        raise ReportError(f"{limits_path}: no [[spec]] rows")
    return rows


def read_values(values_path):
    path = Path(values_path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: expected the columns row, where and value")
        values = []
        for number, record in enumerate(reader, 2):
            try:
                values.append((record["row"], record["where"], float(record["value"])))
            except (TypeError, ValueError):
                raise ReportError(f"{path}:{number}: not a number in {record}") from None
    return values


def worst(values, sense):
    # a max row's worst value is its greatest, a min row's its least
    return max(values) if sense == "max" else min(values)


FIGURE_LINE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")


def read_corner_figures(spec_folder, rows, corners):
    """Figures that the benches printed at each corner, also for rows that signoff judges on samples only."""
    found = []
    for name, row in rows.items():
        bench, _, figure = row["figure"].partition(".")
        for corner in corners:
            folder = Path(spec_folder) / bench / corner
            if not folder.is_dir():
                continue
            values = []
            # a deck bench prints to run.log or post.log, a command bench to command.log
            for log in ("run.log", "post.log", "command.log"):
                path = folder / log
                if not path.is_file():
                    continue
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE_LINE.match(line)
                    if match and match.group("name") == figure:
                        try:
                            values.append(float(match.group("value")))
                        except ValueError:
                            raise ReportError(f"{path}: not a number in {line!r}") from None
            if not values:
                raise ReportError(f"{folder}: no line '{figure} = number'")
            found += [(name, corner, value) for value in values]
    return found


def column_of(where, corners):
    corner = where.split(",")[0]
    if SAMPLE.match(where) or "sigma of" in where:
        return "samples"
    if corner in corners:
        return corner
    # a figure of the layout, such as the area, belongs to no corner
    return "layout"


def summarise(rows, values, corners):
    """Worst value of each row at each corner, over the mismatch samples, and of the layout."""
    table = {}
    for name, where, value in values:
        if name not in rows:
            raise ReportError(f"the values name a row {name!r} that the limits do not have")
        table.setdefault(name, {}).setdefault(column_of(where, corners), []).append(value)
    return {name: {column: worst(found, rows[name]["sense"]) for column, found in columns.items()}
            for name, columns in table.items()}


def markdown(rows, summary, corners):
    columns = corners + ["samples", "layout"]
    lines = ["| Row | Limit | " + " | ".join(columns) + " |", "|---" * (len(columns) + 2) + "|"]
    for name, row in rows.items():
        if name not in summary:
            continue
        limit = f"{'at least' if row['sense'] == 'min' else 'at most'} {row['bound']:g} {row.get('unit', '')}".strip()
        cells = [f"{summary[name][column]:.4g}" if column in summary[name] else "" for column in columns]
        label = f"{name} (stretch)" if row.get("stretch") else name
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    values_path = Path(argv[0]) if argv else ROOT / "build" / "signoff" / "ctle" / "spec" / "values.csv"
    limits_path = Path(argv[1]) if len(argv) > 1 else ROOT / "signoff" / "ctle.limits.toml"
    try:
        rows = read_rows(limits_path)
        corners = [entry["name"] for entry in tomllib.loads(limits_path.read_text()).get("corner", [])]
        values = read_values(values_path)
        # the corner runs of rows judged on samples are not in values.csv
        sampled = {name for name, where, _ in values if SAMPLE.match(where)}
        extra = [entry for entry in read_corner_figures(values_path.parent, rows, corners) if entry[0] in sampled]
        summary = summarise(rows, values + extra, corners)
    except (ReportError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"busora.report: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(markdown(rows, summary, corners))
    return 0


if __name__ == "__main__":
    sys.exit(main())
