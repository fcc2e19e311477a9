#!/usr/bin/env python3
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = "crossings/bamchanmux.toml"


def included(config):
    """Paths that a configuration includes, one or a list."""
    paths = config.get("include", [])
    return [paths] if isinstance(paths, str) else paths


def read_rows(config_path, root):
    """Rows of a configuration and its includes, keyed by name, in file order."""
    config = tomllib.loads((root / config_path).read_text())
    rows = {}
    for path in included(config):
        rows.update(read_rows(path, root))
    for spec in config.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(values_path):
    """Figures of signoff's values.csv as {row: {corner: [(qualifier, value)]}} and the corners in order."""
    figures = {}
    corners = []
    with open(values_path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{values_path}: no row, where and value columns")
        for line in reader:
            if None in line or None in line.values():
                raise ValueError(f"{values_path}: line {reader.line_num} has the wrong number of fields")
            where = line["where"].split()
            if not line["row"] or not where:
                raise ValueError(f"{values_path}: line {reader.line_num} has no row or corner")
            value = float(line["value"])
            corner = where[0]
            if corner not in corners:
                corners.append(corner)
            figures.setdefault(line["row"], {}).setdefault(corner, []).append((" ".join(where[1:]), value))
    if not figures:
        raise ValueError(f"{values_path}: no figures")
    return figures, corners


def read_status(table_path):
    """Signoff's status of each row in its table.md, keyed by the row's about text."""
    status = {}
    for line in Path(table_path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]
    return status


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) if parts else "none"
    return text + " (stretch)" if spec.get("stretch") else text


def figure_text(entries):
    return " / ".join(f"{value:.4g}" for _, value in entries)


def table(figures, corners, rows, status):
    header = ["Row", "Unit", "Limit"] + corners + ["Signoff's status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, spec in rows.items():
        if name not in figures:
            continue
        cells = [name, spec.get("unit", ""), limit_text(spec)]
        cells += [figure_text(figures[name].get(corner, [])) for corner in corners]
        cells.append(status.get(spec.get("about", ""), "not in table.md"))
        lines.append("| " + " | ".join(cells) + " |")
    unknown = sorted(set(figures) - set(rows))
    if unknown:
        raise ValueError(f"figures of rows that no configuration holds: {', '.join(unknown)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) not in (1, 2):
        sys.exit("usage: crossings_table.py SPEC_FOLDER [CONFIG] (signoff's spec/ with values.csv and table.md)")
    folder = Path(arguments[0])
    config = arguments[1] if len(arguments) == 2 else CONFIG
    root = Path(__file__).resolve().parent.parent
    figures, corners = read_values(folder / "values.csv")
    status = read_status(folder / "table.md")
    sys.stdout.write(table(figures, corners, read_rows(config, root), status))


if __name__ == "__main__":
    main(sys.argv[1:])
