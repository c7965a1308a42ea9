# Figures printed by a simulation
"""Reads a figure that a testbench prints as one line `name = number`."""

import re

from measure.spectrum import MeasurementError


def read_figure(text, name, integer=False):
    """Value of the one line `name = number` in text.

    Raises when the line is missing, appears more than once, or holds no number.
    """
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if not found:
        raise MeasurementError(f"no line '{name} = ...' in the log")
    if len(found) > 1:
        raise MeasurementError(f"{len(found)} lines '{name} = ...' in the log, expected one")
    try:
        value = int(found[0]) if integer else float(found[0])
    except ValueError as err:
        raise MeasurementError(f"'{name} = {found[0]}' holds no number") from err
    if not integer and value != value:
        raise MeasurementError(f"'{name}' is not a number")
    return value
