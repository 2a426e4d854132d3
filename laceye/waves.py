# ---------------------------------------------------------------------------
# waves.py  ngspice wrdata tables
# ---------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file that cannot be read as one time column and named vectors."""


def read_wrdata(path, names=None):
    """Time and named vectors of a wrdata file written under wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such waveform file")

    numbered = [(number, line) for number, line in
                enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if not numbered:
        raise WaveformError(f"{path}: empty waveform file")

    # header
    header = numbered[0][1].split()
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header line of vector names (set wr_vecnames)")
    if header[0].lower() != "time":
        raise WaveformError(f"{path}: first column is '{header[0]}', not time")
    keys = [name.lower() for name in header]
    if keys.count("time") > 1:
        raise WaveformError(f"{path}: the time column repeats (set wr_singlescale)")
    if len(set(keys)) != len(keys):
        raise WaveformError(f"{path}: a vector name appears twice in the header")
    rows = numbered[1:]
    if not rows:
        raise WaveformError(f"{path}: header but no data rows")

    # body
    try:
        table = np.loadtxt([line for _, line in rows], ndmin=2)
    except ValueError:
        raise WaveformError(f"{path}: {_first_bad_row(rows, len(header))}") from None
    if table.shape[1] != len(header):
        raise WaveformError(
            f"{path}: the header names {len(header)} columns but the rows hold {table.shape[1]}; "
            "a vector name with a space (an unnamed expression) shifts the header")
    if not np.all(np.isfinite(table)):
        row = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise WaveformError(f"{path}: line {rows[row][0]} holds a value that is not finite")

    time = table[:, 0]
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise WaveformError(f"{path}: time does not increase at line {rows[row][0]}")

    vectors = {key: table[:, column] for column, key in enumerate(keys) if column > 0}
    if names is None:
        return time, vectors

    missing = [name for name in names if name.lower() not in vectors]
    if missing:
        raise WaveformError(f"{path}: no vector {', '.join(missing)} "
                            f"(the file holds {', '.join(header[1:])})")
    return time, {name: vectors[name.lower()] for name in names}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _first_bad_row(rows, width):
    for number, line in rows:
        fields = line.split()
        if len(fields) != width:
            return f"line {number} holds {len(fields)} columns, the header {width}"
        for field in fields:
            if not _is_number(field):
                return f"line {number} holds '{field}', not a number"
    return "rows that cannot be read as numbers"
