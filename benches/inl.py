from pendant_ramp import bench, measure
from pendant_ramp.bench import Run



def inl(corner):
    # trim probes with the static load, which is cheaper; the span moves by a few mV at most
    settled, probes = bench.trim(corner, bench.VREF)

    path = bench.run(corner, Run("period", settled, periods=1, sampling=True, extra=("v(track)", "v(seq_step)")))
    columns = measure.read_wrdata(path, bench.WAVES + ["v(track)", "v(seq_step)"])
    time = columns["time"]

    # samples at the end of every track phase that lies wholly inside the ramp
    step_on = measure.rising_edges(time, columns["v(seq_step)"], 0.5 * corner.dvdd)
    step_off = measure.rising_edges(time, -columns["v(seq_step)"], -0.5 * corner.dvdd)
    if len(step_on) < 1 or len(step_off) < 1:
        raise measure.MeasurementError("no ramp phase in the record")
    holds = measure.rising_edges(time, -columns["v(track)"], -0.5 * corner.vdd) - bench.BEFORE_HOLD_S
    holds = holds[(holds > step_on[0] + 1e-6) & (holds < step_off[0])]
    values = measure.value_at(time, columns["v(out)"], holds)

    print(f"samples = {len(values)}")
    print(f"settled_vctrl_v = {settled:.6f}")
    print(f"probes = {probes}")
    print(f"span_v = {values[-1] - values[0]:.5f}")
    print(f"inl_uv = {measure.inl_uv(holds, values):.3f}")


if __name__ == "__main__":
    bench.main(inl, "inl")
