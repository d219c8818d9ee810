import math
import re
from dataclasses import dataclass

from pendant_ramp.measure import MeasurementError

FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?\d+)?)$")


@dataclass(frozen=True)
class Summary:
    count: int
    mean: float
    sigma: float

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def summarise(values):
    """Mean and sample standard deviation of at least two finite values."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MeasurementError(f"a spread needs at least two values, got {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return Summary(len(values), mean, sigma)


def figures(text):
    """Figures printed as 'name = value', each name once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name = match.group(1)
            if name in found:
                raise MeasurementError(f"{name} is printed twice")
            found[name] = float(match.group(2))
    return found
