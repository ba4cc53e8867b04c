"""Bench figures as the model takes them: plain dicts of name -> number."""
import math
import re
from pathlib import Path

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ModelInputError(Exception):
    pass


class Garbled:
    """A figure whose value could not be read, kept so that using it fails."""

    def __init__(self, text):
        self.text = text

    def __repr__(self):
        return f"Garbled({self.text!r})"


def parse(text, source="input"):
    """Figures from the `name = value` lines of a bench log; other lines are skipped.

    A value that is not a finite number is kept as Garbled, so the figure fails only
    where it is needed. A later line overrides an earlier one of the same name.
    """
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            figures[name] = Garbled(f"{source}: {line.strip()}")
            continue
        figures[name] = number if math.isfinite(number) else Garbled(f"{source}: {line.strip()}")
    return figures


def read(paths):
    figures = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise ModelInputError(f"{path}: no such file")
        figures.update(parse(path.read_text(), str(path)))
    return figures


def need(figures, name, what=None):
    """One figure as a float, or ModelInputError naming what needed it."""
    purpose = f" (needed for {what})" if what else ""
    if name not in figures:
        raise ModelInputError(f"missing figure {name}{purpose}")
    value = figures[name]
    if isinstance(value, Garbled):
        raise ModelInputError(f"garbled figure {name}{purpose}: {value.text}")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelInputError(f"garbled figure {name}{purpose}: {value!r}") from None
    if not math.isfinite(number):
        raise ModelInputError(f"figure {name} is not finite{purpose}")
    return number
