# ---------------------------------------------------------------------------
# errors.py   Check error and the plain readers that raise it
# ---------------------------------------------------------------------------

import math
from pathlib import Path


class CheckError(Exception):
    pass


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {what} {path}: {error.strerror}") from None


def parse_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise CheckError(f"{what}: '{text}' is not a finite number")
    return value
