# ------------------------------------------------------------------------------
# traces.py  reader of wrdata tables for the measures
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np


class TraceError(Exception):
    pass


def read_table(path, columns=None, comments=False):
    """Rows of numbers from a wrdata file as one array.

    Every line must hold the same number of values (exactly `columns` when it
    is given), there must be two rows at least, and every value must be finite.
    Lines starting with # are skipped only when `comments` is set.
    """
    path = Path(path)
    if not path.is_file():
        raise TraceError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or (comments and text.startswith("#")):
            continue
        try:
            values = [float(word) for word in text.split()]
        except ValueError:
            raise TraceError(f"{path}:{number}: not a line of numbers: {text[:60]!r}") from None
        if columns is not None and len(values) != columns:
            raise TraceError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        if rows and len(values) != len(rows[0]):
            raise TraceError(f"{path}:{number}: {len(values)} columns after {len(rows[0])}")
        rows.append(values)

    if len(rows) < 2:
        raise TraceError(f"{path}: fewer than two rows of data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TraceError(f"{path}: a value is not finite")
    return data
