"""Waveform records written by ngspice wrdata"""
import math
import os
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty or cannot be read."""


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the vector names of the header,
    with the scale under 'time' (or 'frequency').
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = path.read_text().splitlines()
    if not lines:
        raise RecordError(f"{path}: empty record")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency", "v-sweep", "i-sweep"):
        raise RecordError(f"{path}: header does not start with a scale: {lines[0][:60]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise RecordError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {line[:60]!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two points")
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def column(record, name):
    """One vector of a record, failing plainly when it is absent."""
    if name not in record:
        raise RecordError(f"vector {name} not in record (has {', '.join(sorted(record))})")
    return record[name]


def run_folder(parser, argv=None):
    """Parse arguments whose first is the run folder, which defaults to $SIGNOFF_DIR."""
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.folder:
        parser.error("no run folder given and SIGNOFF_DIR is not set")
    return args
