"""The figures that signoff leaves in spec/values.csv."""

import csv
import math
from collections import namedtuple
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")

Record = namedtuple("Record", ("line", "row", "where", "value", "unit", "netlist"))


class ValuesError(ValueError):
    pass


def read_records(path, error=ValuesError):
    """Every record of a values.csv in file order, each value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path} is missing; signoff run and signoff sim write it")
    records = []
    try:
        with path.open(newline="") as handle:
            reader = csv.DictReader(handle)
            lacking = [name for name in COLUMNS if name not in (reader.fieldnames or ())]
            if lacking:
                raise error(f"{path} is garbled: it lacks the columns {', '.join(lacking)}")
            for entry in reader:
                text = entry["value"]
                try:
                    value = float(text)
                except (TypeError, ValueError):
                    value = math.nan
                if not math.isfinite(value):
                    raise error(f"{path}:{reader.line_num}: {entry['row']} at {entry['where']} "
                                f"reads {text!r}, not a number")
                records.append(Record(reader.line_num, entry["row"], entry["where"], value,
                                      entry["unit"], entry["netlist"]))
    except (UnicodeDecodeError, csv.Error) as garbled:
        raise error(f"{path} is garbled: {garbled}") from None
    return records


def schematic_values(path, row, corners, error=ValuesError):
    """A row's schematic figure at every named corner; a corner without one fails."""
    found = {}
    for record in read_records(path, error):
        if record.row != row or record.where not in corners:
            continue
        if record.netlist != "schematic":
            raise error(f"{path}: {row} at {record.where} is not of the schematic")
        found[record.where] = record.value
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise error(f"{path} has no {row} at {', '.join(missing)}")
    return found
