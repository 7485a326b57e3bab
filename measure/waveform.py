# Reader for ngspice wrdata files
import io
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .errors import MeasurementError


class WaveformError(MeasurementError):
    """A wrdata file that is missing or cannot be read as asked."""


@dataclass(frozen=True)
class Waveform:
    path: Path
    time: np.ndarray
    vectors: dict

    def __getitem__(self, name):
        if name not in self.vectors:
            raise KeyError(f"{name!r} was not read from {self.path}, which holds {list(self.vectors)}")
        return self.vectors[name]


def read_wrdata(path, names):
    """Read `wrdata FILE v(a) v(b) ...` output, naming the vectors in the order written.

    The file holds a time and a value column for each vector, optionally under
    the header line that `set wr_vecnames` adds.
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise WaveformError(f"{path}: no vector names given")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: vector names repeat in {names}")
    columns = 2 * len(names)

    # read the text
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file (did ngspice run and reach wrdata?)") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: cannot be read as text ({error})") from error
    lines = text.splitlines()
    numbers = [number for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbers:
        raise WaveformError(f"{path}: file is empty")

    # check the header, if there is one
    first = lines[numbers[0] - 1].split()
    if first[0].lower() == "time":
        _check_header(path, numbers[0], first, names)
        numbers = numbers[1:]
        if not numbers:
            raise WaveformError(f"{path}: header but no data")

    # parse in one pass, and look for the bad line only on failure
    body = "\n".join(lines[number - 1] for number in numbers)
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2, comments=None)
    except ValueError:
        _find_bad_line(path, lines, numbers, names)
        raise
    if data.shape[1] != columns:
        _find_bad_line(path, lines, numbers, names)
        raise WaveformError(f"{path}: {data.shape[1]} columns, expected {columns}")
    finite = np.isfinite(data).all(axis=1)
    if not finite.all():
        number = numbers[int(np.argmin(finite))]
        raise WaveformError(f"{path}, line {number}: value is not finite (nan or inf)")

    # check that the time columns agree
    time = data[:, 0]
    tolerance = 1e-9 * np.max(np.abs(time))
    for index, name in enumerate(names[1:], start=1):
        apart = np.abs(data[:, 2 * index] - time) > tolerance
        if apart.any():
            number = numbers[int(np.argmax(apart))]
            raise WaveformError(f"{path}, line {number}: time of {name} differs from time of {names[0]}")

    # check that time increases
    if len(time) < 2:
        raise WaveformError(f"{path}: only one time point")
    steps = np.diff(time)
    if not (steps > 0).all():
        index = int(np.argmax(steps <= 0))
        # Repeated times usually mean the printed digits ran out on a long run.
        raise WaveformError(
            f"{path}, line {numbers[index + 1]}: time {time[index + 1]:.9e} s does not increase "
            f"on {time[index]:.9e} s (`set numdgt=12` before wrdata prints more digits)"
        )

    vectors = {name: data[:, 2 * index + 1] for index, name in enumerate(names)}
    return Waveform(path=path, time=time, vectors=vectors)


def _check_header(path, number, fields, names):
    expected = [word for name in names for word in ("time", name)]
    if [_bare(field) for field in fields] != [_bare(word) for word in expected]:
        raise WaveformError(f"{path}, line {number}: header {fields} does not match the vectors asked for, {names}")


def _find_bad_line(path, lines, numbers, names):
    columns = 2 * len(names)
    for number in numbers:
        fields = lines[number - 1].split()
        if len(fields) != columns:
            raise WaveformError(
                f"{path}, line {number}: {len(fields)} columns, expected {columns} "
                f"(a time and a value for each of {names})"
            )
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise WaveformError(f"{path}, line {number}: non-numeric text {field!r}") from None


def _bare(name):
    # read v(vctrl) and vctrl as the same vector
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name
