# ----------------------------------------------------------------------------
# records.py    ngspice wrdata records as named arrays
# ----------------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RecordError(ValueError):
    """A record that is missing, empty, garbled or too short."""


@dataclass(frozen=True)
class Record:
    """One scale (time or frequency) and the vectors written against it."""

    path: Path
    scale_name: str
    scale: np.ndarray
    vectors: dict[str, np.ndarray]

    def __len__(self) -> int:
        return self.scale.size

    @property
    def names(self) -> list[str]:
        return list(self.vectors)

    def __contains__(self, name: str) -> bool:
        return self._find(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        found = self._find(name)
        if found is None:
            raise RecordError(f"{self.path}: no vector {name!r} (it holds {', '.join(self.names)})")
        return found

    def _find(self, name: str):
        if _same_vector(name, self.scale_name):
            return self.scale
        if name in self.vectors:
            return self.vectors[name]
        for stored, values in self.vectors.items():
            if _same_vector(stored, name):
                return values
        return None


# --- Vector names -----------------------------------------------------------

def _canonical(name: str) -> str:
    name = name.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def _same_vector(first: str, second: str) -> bool:
    return _canonical(first) == _canonical(second)


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


# --- Reader -----------------------------------------------------------------

def read_record(path, names=None, min_rows: int = 2) -> Record:
    """Read a wrdata file, with or without its wr_vecnames header line.

    Both layouts are accepted: a (scale, value) pair per vector, and one
    scale column followed by the vectors (wr_singlescale). Lines starting
    with '#' are comments. Without a header the vectors take the given
    names, or y1, y2 and so on.
    """
    path = Path(path)

    # raw text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot be read ({error})") from None

    if not text.strip():
        raise RecordError(f"{path}: empty file")

    # A missing final newline is taken as truncation because wrdata ends every line with one.
    if not text.endswith("\n"):
        raise RecordError(f"{path}: last line has no newline, the record is truncated")

    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip() and not line.lstrip().startswith("#")
    ]
    if not lines:
        raise RecordError(f"{path}: no data rows")

    # header line
    header = None
    if not any(_is_number(token) for token in lines[0][1]):
        header = lines[0][1]
        lines = lines[1:]
    if not lines:
        raise RecordError(f"{path}: header but no data rows")

    # numeric rows
    width = len(header) if header else len(lines[0][1])
    last_number = lines[-1][0]
    rows = []
    for number, fields in lines:
        if len(fields) != width:
            where = "last line" if number == last_number else "line"
            raise RecordError(
                f"{path}: {where} {number} has {len(fields)} fields, expected {width}"
                + (", the record is truncated" if number == last_number else "")
            )
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise RecordError(f"{path}: line {number} has a non-numeric field {bad!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError(f"{path}: line {number} has a non-finite value")
        rows.append(values)

    table = np.array(rows, dtype=float)
    line_numbers = [number for number, _ in lines]

    if table.shape[0] < min_rows:
        raise RecordError(f"{path}: {table.shape[0]} rows, at least {min_rows} needed")
    if width < 2:
        raise RecordError(f"{path}: one column only, no vector beside the scale")

    # layout
    paired = _is_paired(header, table)
    if paired:
        scale_columns = list(range(0, width, 2))
        value_columns = list(range(1, width, 2))
    else:
        scale_columns = [0]
        value_columns = list(range(1, width))

    scale = table[:, 0].copy()
    for column in scale_columns[1:]:
        if not np.array_equal(table[:, column], scale):
            raise RecordError(f"{path}: scale column {column + 1} differs from column 1")

    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise RecordError(
            f"{path}: scale is not increasing at line {line_numbers[row]} "
            f"({scale[row - 1]:.9g} then {scale[row]:.9g})"
        )

    # vector names
    if header:
        scale_name = header[0]
        vector_names = [header[column] for column in value_columns]
    else:
        scale_name = "scale"
        if names is not None:
            vector_names = list(names)
            if len(vector_names) != len(value_columns):
                raise RecordError(
                    f"{path}: {len(value_columns)} vectors but {len(vector_names)} names given"
                )
        else:
            vector_names = [f"y{index}" for index in range(1, len(value_columns) + 1)]

    if len(set(vector_names)) != len(vector_names):
        raise RecordError(f"{path}: repeated vector names {vector_names}")

    vectors = {name: table[:, column].copy() for name, column in zip(vector_names, value_columns)}
    record = Record(path=path, scale_name=scale_name, scale=scale, vectors=vectors)

    if header and names is not None:
        missing = [name for name in names if name not in record]
        if missing:
            raise RecordError(f"{path}: no vector {', '.join(missing)} (it holds {', '.join(vector_names)})")

    return record


def _is_paired(header, table: np.ndarray) -> bool:
    width = table.shape[1]
    if width < 4 or width % 2:
        return False
    if header:
        return all(_same_vector(header[column], header[0]) for column in range(0, width, 2))
    return all(np.array_equal(table[:, column], table[:, 0]) for column in range(2, width, 2))
