from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, vectors=(0,)):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from error
    lines = text.rstrip().splitlines()
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # Header from wr_vecnames
    names = None
    first_line = 1
    if lines[0].split()[:1] == ["time"]:
        names = lines[0].split()
        lines = lines[1:]
        first_line = 2
        if not lines:
            raise WaveformError(f"{path}: header but no data")

    # Rows
    width = len(names) if names else len(lines[0].split())
    rows = []
    for number, line in enumerate(lines, start=first_line):
        fields = line.split()
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
    data = np.array(rows)

    # Layout and sanity
    if width < 2 or width % 2:
        raise WaveformError(f"{path}: {width} columns, expected time and value pairs")
    if names and any(name != "time" for name in names[0::2]):
        raise WaveformError(f"{path}: header {names} is not time and value pairs")
    bad = ~np.isfinite(data).all(axis=1)
    if bad.any():
        raise WaveformError(f"{path}:{first_line + np.argmax(bad)}: NaN or infinite value")
    if len(data) < 2:
        raise WaveformError(f"{path}: only one sample")
    times = data[:, 0::2]
    if (times != times[:, :1]).any():
        raise WaveformError(f"{path}: time columns disagree")
    time = times[:, 0]
    backward = np.diff(time) <= 0
    if backward.any():
        raise WaveformError(f"{path}:{first_line + 1 + np.argmax(backward)}: time does not increase")

    # Selection
    values = data[:, 1::2]
    columns = []
    for vector in vectors:
        if isinstance(vector, str):
            if names is None:
                raise WaveformError(f"{path}: no header, so vector {vector!r} can't be found by name")
            if vector not in names[1::2]:
                raise WaveformError(f"{path}: no vector {vector!r} in {names[1::2]}")
            vector = names[1::2].index(vector)
        if not 0 <= vector < values.shape[1]:
            raise WaveformError(f"{path}: vector {vector} asked, file holds {values.shape[1]}")
        columns.append(values[:, vector])
    return time, np.array(columns)
