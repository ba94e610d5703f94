from pathlib import Path

import numpy as np


class RecordError(ValueError):
    pass


def column_name(name):
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")") and "," not in name:
        return name[2:-1]
    return name


def parse_record(text, source="record"):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{source}: empty")

    names = [column_name(name) for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise RecordError(f"{source}: repeated column names {lines[0].split()} "
                          "(write with wr_singlescale set)")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise RecordError(f"{source}:{number}: {len(fields)} fields, "
                              f"header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{source}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise RecordError(f"{source}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if not rows:
        raise RecordError(f"{source}: header but no data")

    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def read_record(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    return parse_record(text, str(path))


def require(record, names, source="record"):
    missing = [name for name in names if column_name(name) not in record]
    if missing:
        raise RecordError(f"{source}: missing column {', '.join(missing)} "
                          f"(has {', '.join(record)})")
    return [record[column_name(name)] for name in names]


def format_record(columns):
    # Same layout as ngspice wrdata with wr_vecnames and wr_singlescale
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = ["".join(f" {name:<15s}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in table]
    return "\n".join(lines) + "\n"


def write_record(path, columns):
    Path(path).write_text(format_record(columns))
