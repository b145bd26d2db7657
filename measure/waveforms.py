"""Reader for ngspice wrdata text files."""

import numpy as np


def read_wrdata(path, names=None, single_scale=False, scale="time"):
    """Vectors of one wrdata file as a dict of arrays, the scale under `scale`.

    Both layouts are read: the plain one, with each vector after its own copy of the scale
    (t v1 t v2 ...), and the one of `set wr_singlescale` (t v1 v2 ...). The caller says which.
    A header line from `set wr_vecnames` is checked against `names`, or gives them when
    `names` is None. Real vectors of one plot only, so every row is complete.
    """
    with open(path, encoding="ascii") as file:
        lines = [line.split() for line in file if line.strip()]
    if not lines:
        raise ValueError(f"{path}: file is empty")

    header = None
    if not _numeric(lines[0]):
        header = lines.pop(0)
    if names is None:
        if header is None:
            raise ValueError(f"{path}: no header line, so the vector names must be given")
        names = _header_names(path, header, single_scale)
    else:
        names = list(names)
        if header is not None and [name.lower() for name in _header_names(
                path, header, single_scale)] != [name.lower() for name in names]:
            raise ValueError(f"{path}: header {header} does not match {names}")
    if not names or len(set(names)) != len(names) or scale in names:
        raise ValueError(f"{path}: vector names {names} are empty, repeated or clash with the scale")
    if not lines:
        raise ValueError(f"{path}: no data rows")

    width = 1 + len(names) if single_scale else 2 * len(names)
    for number, row in enumerate(lines, start=2 if header else 1):
        if len(row) != width:
            raise ValueError(f"{path}: line {number} has {len(row)} columns, expected {width}")
    try:
        table = np.array(lines, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: a value is not a number") from error
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: NaN or infinite value")

    if single_scale:
        times = table[:, 0]
        values = table[:, 1:]
    else:
        times = table[:, 0]
        if np.any(table[:, 0::2] != times[:, None]):
            raise ValueError(f"{path}: the scale columns disagree")
        values = table[:, 1::2]
    if np.any(np.diff(times) <= 0):
        raise ValueError(f"{path}: the scale does not increase strictly")

    vectors = {scale: times}
    for column, name in enumerate(names):
        vectors[name] = values[:, column].copy()
    return vectors


def _numeric(tokens):
    try:
        [float(token) for token in tokens]
    except ValueError:
        return False
    return True


def _header_names(path, header, single_scale):
    if single_scale:
        scale_names, names = header[:1], header[1:]
    else:
        scale_names, names = header[0::2], header[1::2]
        if len(header) % 2:
            raise ValueError(f"{path}: header {header} is not scale and vector pairs")
    if len(set(scale_names)) != 1 or not names or scale_names[0] in names:
        raise ValueError(f"{path}: header {header} does not fit this layout")
    return names
