# ------------------------------------------------------------------------------
# wrdata.py: reader for ngspice wrdata text files
# ------------------------------------------------------------------------------

from __future__ import annotations

import os
from dataclasses import dataclass, field

import numpy as np

from .errors import WrdataError

# ngspice writes each name as one space and the name padded to numdgt + 7
# characters, 15 at the default numdgt of 8.
NAME_WIDTH = 15


@dataclass(frozen=True)
class WrData:
    """One wrdata file: its scale and its vectors, complex where ngspice wrote pairs."""

    path: str
    scale_name: str
    scale: np.ndarray
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def names(self) -> list[str]:
        return list(self.vectors)

    def __contains__(self, name: str) -> bool:
        return self._key(name) is not None

    def vector(self, name: str, minus: str | None = None) -> np.ndarray:
        """The named vector, or its difference from the vector named by minus."""
        key = self._key(name)
        if key is None:
            raise WrdataError(
                f"{self.path}: no vector {name!r}, the header holds {', '.join(self.names)}")
        values = self.vectors[key]
        if minus is not None:
            values = values - self.vector(minus)
        return values

    def _key(self, name: str) -> str | None:
        if name in self.vectors:
            return name
        folded = [key for key in self.vectors if key.lower() == name.lower()]
        return folded[0] if len(folded) == 1 else None


def read_wrdata(path, vectors=(), scale: str | None = None) -> WrData:
    """Read a file written with wr_singlescale and wr_vecnames set.

    vectors and scale name what the caller needs, and a header without them is refused.
    """
    blocks = read_wrdata_blocks(path, vectors, scale)
    if len(blocks) > 1:
        raise WrdataError(f"{blocks[0].path}: holds {len(blocks)} appended blocks "
                          "(read them with read_wrdata_blocks)")
    return blocks[0]


def read_wrdata_blocks(path, vectors=(), scale: str | None = None) -> list[WrData]:
    """Read every block of a file that appendwrite has added to, one per run.

    Each block starts with the same header line.
    """
    path = os.fspath(path)
    try:
        with open(path, encoding="ascii") as stream:
            lines = stream.read().splitlines()
    except FileNotFoundError as exc:
        raise WrdataError(f"{path}: no such file") from exc
    except (OSError, UnicodeDecodeError) as exc:
        raise WrdataError(f"{path}: cannot be read as text ({exc})") from exc

    numbered = [(number, line) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise WrdataError(f"{path}: file is empty")
    header = numbered[0][1]
    if _is_numeric_row(header.split()):
        raise WrdataError(f"{path}: first line holds numbers, not vector names "
                          "(the deck must set wr_vecnames)")

    groups = []
    for number, line in numbered:
        if line.strip() == header.strip():
            groups.append([])
        else:
            groups[-1].append((number, line))

    blocks = []
    for rows in groups:
        if not rows:
            raise WrdataError(f"{path}: header but no data rows")
        columns = len(rows[0][1].split())
        names = _header_names(path, header, columns, rows[0][0])
        data = _assemble(path, names, _numeric_table(path, rows, columns))

        if scale is not None and data.scale_name.lower() != scale.lower():
            raise WrdataError(f"{path}: scale is {data.scale_name!r}, expected {scale!r}")
        for name in vectors:
            data.vector(name)
        blocks.append(data)
    return blocks


# ---- Header ------------------------------------------------------------------

def _header_names(path: str, header: str, columns: int, first_row: int) -> list[str]:
    padded = _padded_names(header)
    if len(padded) == columns:
        return padded
    words = header.split()
    if len(words) == columns:
        return words
    raise WrdataError(
        f"{path}: header names {len(words)} columns ({header.strip()!r}) "
        f"but the first data row, line {first_row}, has {columns}")


def _padded_names(header: str) -> list[str]:
    names = []
    position = 0
    while position < len(header):
        if header[position] != " ":
            return []
        start = position + 1
        end = min(start + NAME_WIDTH, len(header))
        while end < len(header) and header[end] != " ":
            end += 1
        name = header[start:end].strip()
        if not name:
            return []
        names.append(name)
        position = end
    return names


def _assemble(path: str, names: list[str], table: np.ndarray) -> WrData:
    scale_name = names[0]
    complex_pairs = scale_name.lower() == "frequency"
    vectors: dict[str, np.ndarray] = {}

    column = 1
    while column < len(names):
        name = names[column]
        if name.lower() == scale_name.lower():
            raise WrdataError(f"{path}: scale {scale_name!r} repeats in the header "
                              "(the deck must set wr_singlescale)")
        if name in vectors:
            raise WrdataError(f"{path}: vector {name!r} appears twice in the header")

        run = 1
        while column + run < len(names) and names[column + run] == name:
            run += 1
        if run == 1:
            vectors[name] = table[:, column]
        elif run == 2 and complex_pairs:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
        else:
            raise WrdataError(f"{path}: vector {name!r} fills {run} columns of a "
                              f"{scale_name} scale, so its layout is ambiguous")
        column += run

    if not vectors:
        raise WrdataError(f"{path}: header holds the scale {scale_name!r} and no vector")
    return WrData(path, scale_name, table[:, 0], vectors)


# ---- Rows --------------------------------------------------------------------

def _is_numeric_row(words: list[str]) -> bool:
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return bool(words)


def _numeric_table(path: str, rows: list[tuple[int, str]], columns: int) -> np.ndarray:
    table = np.empty((len(rows), columns))
    for index, (number, line) in enumerate(rows):
        words = line.split()
        if len(words) != columns:
            raise WrdataError(f"{path}:{number}: {len(words)} numbers where the header "
                              f"has {columns} columns")
        for column, word in enumerate(words):
            try:
                table[index, column] = float(word)
            except ValueError:
                raise WrdataError(f"{path}:{number}: {word!r} is not a number") from None

    bad_rows, bad_columns = np.nonzero(~np.isfinite(table))
    if bad_rows.size:
        number = rows[bad_rows[0]][0]
        raise WrdataError(f"{path}:{number}: column {bad_columns[0] + 1} holds "
                          f"{table[bad_rows[0], bad_columns[0]]}")
    return table
