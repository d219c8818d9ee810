import os
import sys

import numpy as np

from pendant_ramp import measure

# step phase of the kept period in benches/core_ramp.sp, inside its edges
RAMP_START = 100.75e-6
RAMP_STOP = 197.90e-6
SAMPLES = 2000


def ramp_inl_uv(path, start=RAMP_START, stop=RAMP_STOP, count=SAMPLES):
    columns = measure.read_wrdata(path, ["v(ramp)"])
    instants = np.linspace(start, stop, count)
    values = measure.value_at(columns["time"], columns["v(ramp)"], instants)
    if not values[-1] > values[0]:
        raise measure.MeasurementError(f"{path}: the ramp does not rise over the step phase")
    return measure.inl_uv(instants, values)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        inl = ramp_inl_uv(os.path.join(folder, "ramp.txt"))
    except measure.MeasurementError as error:
        print(f"core_ramp_inl: {error}", file=sys.stderr)
        return 1
    print(f"inl_uv = {inl:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
