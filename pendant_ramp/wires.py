"""The top level's wire estimates against the wires of the macro's extraction.

A net's drawn wire is the capacitance on it in the macro's extraction less the capacitance that the
blocks' own extractions hold on the ports that it joins. Every capacitance that touches the net counts,
to vssa and to other nets alike, as the estimate puts all of it to vssa.
"""
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from pendant_ramp.measure import MeasurementError

TOP = "pendant_ramp"
WIRE_PREFIX = "xwire_"
PARASITIC = re.compile(r"^Cw\d+$", re.IGNORECASE)
ESTIMATE = re.compile(r"^c=(\S+)$", re.IGNORECASE)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
# an estimate within this factor of the drawn wire, either way, stands
FACTOR = 2.0
# a drawn wire below this is read as none
FLOOR_F = 0.1e-15


def spice_number(text):
    """A SPICE value such as 15f or 2.347e-16, in SI units."""
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SUFFIXES.get(suffix, 1.0)


def statements(text):
    """Lines with their continuations joined, comments and blank lines left out."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasurementError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """Ports and body statements of one .subckt."""
    body, ports, inside = [], None, False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise MeasurementError(f"two subcircuits named {name}")
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(words)
    if ports is None:
        raise MeasurementError(f"no subcircuit {name}")
    if inside:
        raise MeasurementError(f"subcircuit {name} is not closed")
    return ports, body


def net_capacitance(text, name):
    """Ports and, for every net, the sum of the parasitic capacitors that touch it (F)."""
    ports, body = subcircuit(text, name)
    total = {}
    for words in body:
        if not PARASITIC.match(words[0]):
            continue
        if len(words) != 4:
            raise MeasurementError(f"cannot read the capacitor '{' '.join(words)}'")
        first, second, value = words[1], words[2], spice_number(words[3])
        if value < 0:
            raise MeasurementError(f"negative capacitor '{' '.join(words)}'")
        if first == second:
            continue
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
    return ports, total


@dataclass
class Top:
    estimates: dict    # net: estimated wire capacitance to vssa (F)
    instances: list    # (instance, block, nets)


def read_top(text):
    """The top level's wire estimates and block instances."""
    _, body = subcircuit(text, TOP)
    estimates, instances = {}, []
    for words in body:
        if not words[0].lower().startswith("x"):
            raise MeasurementError(f"the top holds '{' '.join(words)}', which is no instance")
        if words[0].lower().startswith(WIRE_PREFIX):
            value = ESTIMATE.match(words[-1]) if len(words) == 5 else None
            if value is None or words[3].lower() != "cparasitic" or words[2].lower() != "vssa":
                raise MeasurementError(f"cannot read the wire estimate '{' '.join(words)}'")
            net = words[1]
            if net in estimates:
                raise MeasurementError(f"two estimates on {net}")
            estimates[net] = spice_number(value.group(1))
        else:
            nets = [word for word in words[1:] if "=" not in word]
            instances.append((words[0], nets[-1], nets[:-1]))
    if not estimates:
        raise MeasurementError("the top holds no wire estimate")
    return Top(estimates, instances)


def block_share(top, blocks):
    """For every top net, the capacitance that the blocks' own extractions hold on the ports it joins (F)."""
    share = {}
    for instance, block, nets in top.instances:
        if block not in blocks:
            raise MeasurementError(f"no extraction of {block} for {instance}")
        ports, caps = blocks[block]
        if len(ports) != len(nets):
            raise MeasurementError(f"{instance} joins {len(nets)} nets to the {len(ports)} ports of {block}")
        for port, net in zip(ports, nets):
            share[net] = share.get(net, 0.0) + caps.get(port, 0.0)
    return share


@dataclass
class Wire:
    net: str
    estimate: float
    drawn: float

    @property
    def ratio(self):
        return self.estimate / self.drawn if self.drawn > FLOOR_F else math.inf

    @property
    def off(self):
        return not 1.0 / FACTOR <= self.ratio <= FACTOR


def compare(top_text, macro_text, block_texts):
    """Every estimated wire against the macro's, in the top's order."""
    top = read_top(top_text)
    blocks = {name: net_capacitance(text, name) for name, text in block_texts.items()}
    share = block_share(top, blocks)
    _, macro = net_capacitance(macro_text, TOP)
    wires = []
    for net, estimate in top.estimates.items():
        if net not in macro:
            raise MeasurementError(f"the macro's extraction holds no capacitance on {net}")
        drawn = macro[net] - share.get(net, 0.0)
        if drawn < -FLOOR_F:
            raise MeasurementError(f"the macro holds {drawn * 1e15:.3f} fF less on {net} than its blocks")
        wires.append(Wire(net, estimate, drawn))
    return wires


def worst(wires):
    """The wire whose estimate is farthest from the drawn wire, by factor, either way."""
    if not wires:
        raise MeasurementError("no wire to compare")
    return max(wires, key=lambda wire: abs(math.log(wire.ratio)) if wire.drawn > FLOOR_F else math.inf)


def table(wires):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - net", "     - estimate (fF)", "     - drawn (fF)", "     - estimate / drawn"]
    for wire in wires:
        ratio = f"{wire.ratio:.2f}" if math.isfinite(wire.ratio) else "no drawn wire"
        mark = " (off by more than 2x)" if wire.off else ""
        lines += [f"   * - {wire.net}", f"     - {wire.estimate * 1e15:.2f}", f"     - {wire.drawn * 1e15:.2f}",
                  f"     - {ratio}{mark}"]
    return lines


def main(arguments):
    if len(arguments) < 3:
        raise SystemExit("usage: wires.py TOP.sp MACRO.spice BLOCK.spice [BLOCK.spice ...]")
    top_path, macro_path, *block_paths = arguments
    try:
        block_texts = {}
        for path in block_paths:
            name = Path(path).stem
            block_texts[name] = Path(path).read_text()
        wires = compare(Path(top_path).read_text(), Path(macro_path).read_text(), block_texts)
        farthest = worst(wires)
    except (OSError, MeasurementError) as error:
        raise SystemExit(f"wires.py: {error}")
    print("\n".join(table(wires)))
    print()
    print(f"farthest: {farthest.net}, estimate {farthest.estimate * 1e15:.2f} fF against {farthest.drawn * 1e15:.2f} fF"
          f" drawn")
    return 1 if any(wire.off for wire in wires) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
