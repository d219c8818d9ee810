import math
import re
import sys
from pathlib import Path

# the figures are currents from dvdd at its typical 1.2 V, the voltage of the liberty used
DVDD_V = 1.2

ANNOTATED = re.compile(r"^Annotated (\d+) pin activities\.\s*$", re.M)
FROM_VCD = re.compile(r"^vcd\s+(\d+)\s*$", re.M)
UNANNOTATED = re.compile(r"^unannotated\s+(\d+)\s*$", re.M)
TOTAL = re.compile(r"^Total\s+(.*)$", re.M)
# no VCD time, a bus it cannot split, a clock off the constraint's period or one that never toggles
VCD_WARNING = re.compile(r"STA-145[0-3]")


def one(pattern, text, what):
    values = pattern.findall(text)
    if len(values) != 1:
        raise ValueError(f"expected one {what}, found {len(values)}")
    return values[0]


def check_annotation(text):
    """Every pin's activity must come from the VCD, or the report falls back on default rates."""
    warning = VCD_WARNING.search(text)
    if warning:
        raise ValueError(f"the VCD was read with warning {warning.group(0)}")
    annotated = int(one(ANNOTATED, text, "count of annotated pins"))
    from_vcd = int(one(FROM_VCD, text, "count of pins annotated from the VCD"))
    unannotated = int(one(UNANNOTATED, text, "count of unannotated pins"))
    if annotated == 0 or from_vcd != annotated:
        raise ValueError(f"{annotated} pins annotated, {from_vcd} of them from the VCD")
    if unannotated != 0:
        raise ValueError(f"{unannotated} pins have no activity from the VCD")
    return annotated


def total_power(text):
    """Total power in watts from the one corner of a report_power table."""
    row = one(TOTAL, text, "Total row in the power report").split()
    if len(row) != 5 or row[4] != "100.0%":
        raise ValueError(f"unparsed Total row: {' '.join(row)}")
    internal, switching, leakage, total = (float(value) for value in row[:4])
    if not all(map(math.isfinite, (internal, switching, leakage, total))):
        raise ValueError(f"a power that is not a number in the Total row: {' '.join(row)}")
    if min(internal, switching, leakage) < 0 or total <= 0:
        raise ValueError(f"negative or zero power in the Total row: {' '.join(row)}")
    if abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ValueError(f"the Total row does not add up: {' '.join(row)}")
    return total


def current_ua(text):
    check_annotation(text)
    return total_power(text) / DVDD_V * 1e6


def main(running_log, sleep_log):
    running = current_ua(Path(running_log).read_text())
    sleep = current_ua(Path(sleep_log).read_text())
    print(f"running_current_ua = {running:.3f}")
    print(f"sleep_current_ua = {sleep:.3f}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: power.py RUNNING_LOG SLEEP_LOG")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError) as error:
        sys.exit(f"power figures: {error}")
