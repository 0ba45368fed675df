"""Columns of the waveform files that ngspice's wrdata writes, by name."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NAME = re.compile(r"[vi]\([A-Za-z0-9_.#:]+\)|[A-Za-z_][A-Za-z0-9_.#:-]*")


class WaveError(Exception):
    pass


def parse_number(text, where):
    try:
        return measure.parse_number(text, where)
    except measure.MeasureError as error:
        raise WaveError(str(error)) from None


def read_waves(path, names=None, rising=False):
    """Columns of a wrdata file, the scale first. A file written with wr_vecnames names its columns
    in its first line; one written without it needs names, such as ("time", "v(out)")."""
    try:
        text = Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise WaveError(f"{path}: no such file") from None
    except OSError as error:
        raise WaveError(f"{path}: cannot read ({error.strerror})") from None
    lines = [(number, line.split()) for number, line in enumerate(text.split("\n"), start=1)
             if line.strip()]
    if not lines:
        raise WaveError(f"{path}: empty file")

    # header
    if names is None:
        number, names = lines.pop(0)
        if len(names) < 2 or not all(NAME.fullmatch(name) for name in names):
            raise WaveError(f"{path}:{number}: header must name a scale and at least one vector")
    names = list(names)
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: header repeats a name")
    if not lines:
        raise WaveError(f"{path}: no data rows")

    # rows
    columns = {name: [] for name in names}
    for number, fields in lines:
        where = f"{path}:{number}"
        if len(fields) != len(names):
            raise WaveError(f"{where}: ragged row ({len(fields)} values for {len(names)} columns)")
        for name, field in zip(names, fields):
            columns[name].append(parse_number(field, where))
    if len(lines) < 2:
        raise WaveError(f"{path}: fewer than two rows")

    # a dc sweep may run down, but never both ways
    scale = columns[names[0]]
    steps = [later - earlier for earlier, later in zip(scale, scale[1:])]
    if rising and any(step < 0 for step in steps):
        raise WaveError(f"{path}: scale {names[0]} runs backwards")
    if not (all(step >= 0 for step in steps) or all(step <= 0 for step in steps)) or scale[0] == scale[-1]:
        raise WaveError(f"{path}: scale {names[0]} is not monotonic")
    return columns


def column(waves, name, path="waves"):
    if name not in waves:
        raise WaveError(f"{path}: no column {name}")
    return waves[name]


def time_and_value(path):
    # a wrdata file of one vector, written without names
    columns = read_waves(path, ("time", "value"), rising=True)
    return columns["time"], columns["value"]
