# Bench post-script helpers
import math
import os
from pathlib import Path

# Least resampling points per LO period
RESAMPLE_PER_LO = 64


class BenchError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise BenchError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise BenchError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise BenchError(f"{name} must be a positive number, got {value!r}")
    return number


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("SIGNOFF_DIR is not set")
    return Path(folder)


def tone_run():
    """Return the run folder, f_rf, f_lo and the corner name of a tone bench's post script."""
    return (run_folder(), setting("SIGNOFF_F_RF"), setting("SIGNOFF_F_LO"),
            os.environ.get("SIGNOFF_CORNER", "standalone"))


def read_window(path, fields=("start", "length")):
    """Read the numbers that a deck writes to its window file, the first of them a start time."""
    if not path.is_file():
        raise BenchError(f"window file {path} does not exist")
    text = path.read_text().split()
    try:
        numbers = [float(field) for field in text]
    except ValueError:
        numbers = []
    if len(numbers) != len(fields):
        raise BenchError(f"window file {path} must hold {', '.join(fields)}, got {' '.join(text)!r}")
    if not (all(math.isfinite(number) for number in numbers) and numbers[0] >= 0
            and all(number > 0 for number in numbers[1:])):
        raise BenchError(f"window file {path} holds an unusable window {' '.join(text)!r}")
    return tuple(numbers)


def resample_points(length, f_lo):
    return 2 ** math.ceil(math.log2(RESAMPLE_PER_LO * f_lo * length))
