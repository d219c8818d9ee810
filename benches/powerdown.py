from dataclasses import dataclass

import numpy as np

from pendant_ramp import bench, measure
from pendant_ramp.bench import Run

STOP_S = 40e-6
AVERAGE_S = 10e-6
OUT_LEVELS = (0.25, 1.25)
WAVES = ("i(vlogic)", "i(vout_hold)", "v(xdut.sleep)")


@dataclass
class PowerDownRun(Run):
    """The whole circuit leaving reset with pd high, out held by the bench, ibias from a PMOS source."""
    out_level: float = 0.25

    def stop_time(self):
        return STOP_S

    def bias_lines(self, corner):
        return bench.bias_source_lines(corner)

    def load(self, vdd):
        return ["* out held by the bench beside the adc's capacitor", f"vout_hold out 0 {self.out_level}",
                "cload out 0 1p", ""]


def powerdown(corner):
    supply, leakage = [], []
    for level in OUT_LEVELS:
        name = f"pd_out_{round(level * 100):03d}"
        job = PowerDownRun(name, bench.SETTLED_GUESS.get(corner.name, 0.74), periods=0, pd=f"{corner.dvdd}",
                           extra=WAVES, out_level=level)
        columns = measure.read_wrdata(bench.run(corner, job), bench.WAVES + list(WAVES))
        time = columns["time"]
        asleep = time[np.nonzero(columns["v(xdut.sleep)"] > 0.5 * corner.vdd)[0]]
        if asleep.size == 0 or asleep[0] > STOP_S - AVERAGE_S:
            raise measure.MeasurementError(f"{name}: sleep never rose before the averaging window")
        strobes = measure.rising_edges(time, columns["v(seq_strobe)"], 0.5 * corner.dvdd)
        if strobes.size:
            raise measure.MeasurementError(f"{name}: {strobes.size} strobes in power-down")
        window = (STOP_S - AVERAGE_S, STOP_S)
        analog = measure.supply_current_ua(time, columns["i(vsupply)"], *window) * 1e3
        logic = measure.supply_current_ua(time, columns["i(vlogic)"], *window) * 1e3
        out = measure.supply_current_ua(time, columns["i(vout_hold)"], *window) * 1e3
        print(f"{name}: sleep high from {asleep[0] * 1e6:.2f} us, vdda {analog:+.4f} nA, dvdd {logic:+.4f} nA,"
              f" out {out:+.5f} nA into the pin")
        supply.append(abs(analog + logic))
        leakage.append(abs(out))
    print(f"pd_current_na = {max(supply):.4f}")
    print(f"out_leak_na = {max(leakage):.5f}")


if __name__ == "__main__":
    bench.main(powerdown, "powerdown")
