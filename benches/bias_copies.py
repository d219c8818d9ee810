import math
import os
import sys

from pendant_ramp.measure import MeasurementError

COPIES = ("ib_conv", "ib_mirror", "ib_comp", "ib_buf")


def read_currents(path):
    """Currents in uA by copy, from the 'NAME_ua = value' lines that benches/bias.sp prints after its operating point."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    currents = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 3 or fields[1] != "=" or not fields[0].endswith("_ua"):
            raise MeasurementError(f"{path}:{number}: expected NAME_ua = value")
        name = fields[0][:-len("_ua")]
        try:
            value = float(fields[2])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {name} is not finite")
        if name in currents:
            raise MeasurementError(f"{path}:{number}: {name} appears twice")
        currents[name] = value
    return currents


def copy_errors_pct(currents):
    """Each copy's current against ibias, in percent of ibias."""
    missing = [name for name in ("ibias", *COPIES) if name not in currents]
    if missing:
        raise MeasurementError(f"no current for {', '.join(missing)}")
    reference = currents["ibias"]
    if not reference > 0:
        raise MeasurementError(f"ibias carries {reference:g}, so no copy can be judged against it")
    return {name: (currents[name] / reference - 1) * 100 for name in COPIES}


def worst_copy(errors):
    """The copy farthest from ibias and its error's magnitude."""
    name = max(errors, key=lambda copy: abs(errors[copy]))
    return name, abs(errors[name])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        errors = copy_errors_pct(read_currents(os.path.join(folder, "copies.txt")))
    except MeasurementError as error:
        print(f"bias_copies: {error}", file=sys.stderr)
        return 1
    for name, error in errors.items():
        print(f"{name}_error_pct = {error:.4f}")
    name, error = worst_copy(errors)
    print(f"worst copy: {name}")
    print(f"copy_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
