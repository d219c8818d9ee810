"""The pins of a macro's LEF, with their layer and place on its outline, for the datasheet's pin table.

Positions are from the lower left corner of the outline: LEF's ORIGIN is where the cell's own origin lies
from that corner, so it is added to every RECT.
"""
import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

from pendant_ramp.measure import MeasurementError

NUMBER = r"[-+]?\d+(?:\.\d*)?"
# a pin edge lies on the outline when it is this close to it (um), well under the 0.005 um grid
ON_EDGE_UM = 1e-3
# the statements that a pin may hold besides its ports; an unknown one fails rather than being dropped
PIN_KEYWORDS = {"DIRECTION", "USE", "SHAPE"}


@dataclass
class Pin:
    name: str
    direction: str
    use: str
    layer: str
    rect: tuple   # x1, y1, x2, y2 from the outline's lower left corner (um)
    edge: str     # bottom, left, right or top


@dataclass
class Macro:
    name: str
    width: float
    height: float
    pins: list


def edge_of(rect, width, height):
    """The side of the outline that a pin's rectangle lies along; where it touches two, the one it runs
    along farther. A pin inside the outline has none."""
    x1, y1, x2, y2 = rect
    sides = [("bottom", abs(y1) <= ON_EDGE_UM, x2 - x1), ("left", abs(x1) <= ON_EDGE_UM, y2 - y1),
             ("right", abs(x2 - width) <= ON_EDGE_UM, y2 - y1), ("top", abs(y2 - height) <= ON_EDGE_UM, x2 - x1)]
    touched = [(length, side) for side, touches, length in sides if touches]
    if not touched:
        return None
    return max(touched)[1]


def read_macro(text, name):
    """One MACRO of a LEF: its size and every pin's direction, use, first port rectangle and edge."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        start = lines.index(f"MACRO {name}")
    except ValueError:
        raise MeasurementError(f"the LEF holds no MACRO {name}") from None
    origin = size = None
    pins = []
    index = start + 1
    while index < len(lines):
        line = lines[index]
        if line == f"END {name}":
            break
        words = line.rstrip(" ;").split()
        if not words:
            index += 1
            continue
        if words[0] == "ORIGIN":
            match = re.fullmatch(rf"ORIGIN ({NUMBER}) ({NUMBER}) ;", line)
            if not match:
                raise MeasurementError(f"cannot read '{line}'")
            origin = (float(match.group(1)), float(match.group(2)))
        elif words[0] == "SIZE":
            match = re.fullmatch(rf"SIZE ({NUMBER}) BY ({NUMBER}) ;", line)
            if not match:
                raise MeasurementError(f"cannot read '{line}'")
            size = (float(match.group(1)), float(match.group(2)))
        elif words[0] == "PIN":
            if origin is None or size is None:
                raise MeasurementError(f"PIN {words[1] if len(words) > 1 else ''} comes before ORIGIN and SIZE")
            pin, index = read_pin(lines, index, origin, size)
            pins.append(pin)
        index += 1
    else:
        raise MeasurementError(f"MACRO {name} is not closed")
    if size is None:
        raise MeasurementError(f"MACRO {name} has no SIZE")
    if not pins:
        raise MeasurementError(f"MACRO {name} has no PIN")
    return Macro(name, size[0], size[1], pins)


def read_pin(lines, index, origin, size):
    """A PIN block from its first line; returns the pin and the index of its END line."""
    words = lines[index].split()
    if len(words) != 2:
        raise MeasurementError(f"cannot read '{lines[index]}'")
    name = words[1]
    fields = {}
    layer = rect = None
    index += 1
    while index < len(lines):
        line = lines[index]
        words = line.rstrip(" ;").split()
        if line == f"END {name}":
            break
        if not words or words[0] in ("PORT", "END") or words[0].startswith("ANTENNA"):
            pass
        elif words[0] in PIN_KEYWORDS and len(words) == 2 and line.endswith(";"):
            fields[words[0]] = words[1]
        elif words[0] == "LAYER" and len(words) == 2:
            layer = layer or words[1]
        elif words[0] == "RECT":
            match = re.fullmatch(rf"RECT ({NUMBER}) ({NUMBER}) ({NUMBER}) ({NUMBER}) ;", line)
            if not match or layer is None:
                raise MeasurementError(f"cannot read '{line}' in PIN {name}")
            if rect is None:
                x1, y1, x2, y2 = (float(value) for value in match.groups())
                rect = (x1 + origin[0], y1 + origin[1], x2 + origin[0], y2 + origin[1])
        else:
            raise MeasurementError(f"cannot read '{line}' in PIN {name}")
        index += 1
    else:
        raise MeasurementError(f"PIN {name} is not closed")
    if rect is None:
        raise MeasurementError(f"PIN {name} has no RECT")
    for keyword in ("DIRECTION", "USE"):
        if keyword not in fields:
            raise MeasurementError(f"PIN {name} has no {keyword}")
    edge = edge_of(rect, *size)
    if edge is None:
        raise MeasurementError(f"PIN {name} does not reach the outline")
    return Pin(name, fields["DIRECTION"].lower(), fields["USE"].lower(), layer, rect, edge), index


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
