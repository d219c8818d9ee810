import math
import re
from dataclasses import dataclass

import numpy as np

from pendant_ramp import bench, measure, model
from pendant_ramp.measure import MeasurementError
from pendant_ramp.model import Parameters

TOP = bench.ROOT / "ip" / "pendant_ramp.sp"
COMPARATOR = bench.ROOT / "ip" / "comparator.sp"
CLOCK_S = bench.CLOCK_NS * 1e-9
INIT_CLOCKS = 4
RAMP_CLOCKS = 512
STROBE_AFTER_STEP_CLOCKS = 5
# share of the ramp's height left when init ends; far more means init never reached vinit
INIT_RESIDUE_MAX = 0.05

# probes around the corner's expected settled vctrl, wide enough for a current 35% off either way
PROBE_FACTORS = (0.7, 1.0, 1.4)

# bridge shares from two levels, so that each direction and gear gives r and q
BRIDGE_LEVELS = (0.4, 1.2)
SHARE_STARTS = {"coarse_up": 2e-6, "coarse_down": 3e-6, "fine_up": 5e-6, "fine_down": 6e-6}
GEAR_FALL_S = 3.8e-6
READ_BEFORE_S = 10e-9
READ_AFTER_SHARE_S = 130e-9

# conductance of the mirror output over the ramp's range
CONDUCTANCE_LEVELS = (0.25, 0.45, 0.65, 0.85, 1.05, 1.25)

# the block decks' step limit; against 20 ns it moved the probes' end points by 0.2 uV, the shares by
# 0.1 uV and the hold drift by 0.4 uV
BLOCK_STEP_NS = 100

# comparator trip sweep of the buffer input against vref, strobes as in the trip runs of the loop
COARSE_SWEEP_V = 0.02
COARSE_STROBES = 20
FINE_SWEEP_V = 1.5e-3
FINE_STROBES = 30
SWEEP_RESISTANCE = 1e3

# the StrongARM pair integrates from vdda until its drains are a threshold lower; the replica's drains
# are held half way, with an assumed threshold of 0.7 V
INTEGRATION_SWING_V = 0.7

# from the length of a 1024-period run to far beyond the preamplifier's bandwidth
NOISE_FROM_HZ = 10
NOISE_TO_HZ = 10e9

# charging current noise over the ramp, the ramp node held at mid-ramp
RAMP_NOISE_LEVEL = 0.75
RAMP_NOISE_FROM_HZ = model.FLICKER_FROM_HZ
RAMP_NOISE_TO_HZ = 1e9
RAMP_NOISE_POINTS = 30
# the window's ripples are integrated exactly up to this many times 1/T and by their average above
RAMP_RIPPLES = 64
# interpolation steps in ln f, fine enough for ten points a ripple at the highest exact one
RAMP_STEPS_PER_NEPER = 1024
# the spectrum must reach this far below and above 1/T
RAMP_SPECTRUM_BELOW = 0.01
RAMP_SPECTRUM_ABOVE = 1e4
# the flicker exponent is fitted where the density stands this far above the white floor, below 1/T
FLICKER_FIT_SHARE = 0.25
FLICKER_FIT_POINTS = 3
# rms of the fit's residual in ln of the excess density
FLICKER_FIT_RESIDUAL = 0.35
CHARGING_CURRENT_A = (10e-9, 1e-6)
# against the shot noise of the charging current, sqrt(q I T)/Cr
SHOT_NOISE_RANGE = (0.1, 30)
ELEMENTARY_CHARGE = 1.602176634e-19


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{path}: continuation without a line")
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def top_instances(path=TOP):
    """Instance lines of the top level by instance name."""
    instances = None
    for line in logical_lines(path):
        lower = line.lower()
        if lower.startswith(".subckt pendant_ramp "):
            instances = {}
        elif instances is not None and lower.startswith(".ends"):
            return instances
        elif instances is not None:
            if not lower.startswith("x"):
                raise MeasurementError(f"{path}: unexpected line in pendant_ramp: {line}")
            instances[lower.split()[0]] = line
    raise MeasurementError(f"{path} holds no complete pendant_ramp subcircuit")


def slice_subckt(name, ports, names, path=TOP):
    """A subcircuit holding the named instances of the top level exactly as wired there."""
    instances = top_instances(path)
    missing = [item for item in names if item not in instances]
    if missing:
        raise MeasurementError(f"{path} has no instance {', '.join(missing)}")
    nodes = set()
    for item in names:
        nodes.update(instances[item].split()[1:])
    absent = [port for port in ports if port not in nodes]
    if absent:
        raise MeasurementError(f"the slice {name} has no net {', '.join(absent)}")
    return "\n".join([f".subckt {name} {' '.join(ports)}", *(instances[item] for item in names), f".ends {name}"])


def drivers(signals):
    """Top level's level shifter, with its input buffer, for each sequencer output."""
    return [f"xls_{signal}" for signal in signals]


RAMP_SLICE = ("ramp_slice", ("out", "vinit", "ibias", "seq_init", "seq_step", "seq_sleep", "dvdd", "vdda", "vssa"),
              drivers(("init", "step", "sleep")) + ["xbias", "xcore", "xbuffer", "xwire_ramp", "xwire_out", "xwire_vinit"])
BRIDGE_SLICE = ("bridge_slice", ("vinit", "ibias", "seq_init", "seq_step", "seq_pre_up", "seq_pre_dn", "seq_share",
                                 "seq_gear", "seq_vreset", "seq_sleep", "dvdd", "vdda", "vssa"),
                drivers(("init", "step", "pre_up", "pre_dn", "share", "gear", "vreset", "sleep"))
                + ["xbias", "xcore", "xbridge", "xwire_ramp", "xwire_vinit", "xwire_coarse", "xwire_vctrl"])
COMPARE_SLICE = ("compare_slice", ("ramp", "out", "vref", "ibias", "seq_strobe", "seq_sleep", "decision", "dvdd",
                                   "vdda", "vssa"),
                 drivers(("strobe", "sleep")) + ["xbias", "xbuffer", "xcomparator", "xwire_ramp", "xwire_out", "xwire_vref",
                                         "xwire_decision"])


@dataclass
class Deck:
    """A block deck for bench.run, which checks the log for errors and stalls."""
    name: str
    text: str

    def deck(self, corner):
        return self.text


def head(title, corner, slices=()):
    lines = [f"pendant-ramp {title}", f".include {corner.header}", f".include {corner.netlist}", f".include {TOP}"]
    for item in slices:
        lines.append(slice_subckt(*item))
    lines += ["", "* supplies", f"vsupply vdda 0 {corner.vdd}", f"vlogic dvdd 0 {corner.dvdd}", ""]
    return lines


def logic_drive(corner, signal, timing, loads):
    """A sequencer output: a timing waveform through the logic's bridges, 20 ns edges, routed source impedance."""
    lines = [f"vtiming_{signal} timing_{signal} 0 {timing}",
             f"afrom_{signal} [timing_{signal}] [digital_{signal}] to_logic",
             f"ato_{signal} [digital_{signal}] [drive_{signal}] to_analog"]
    for load in loads:
        lines.append(f"rdrive_{signal}_{load} drive_{signal} seq_{signal}_{load} {bench.DRIVE_OHMS:g}")
        lines.append(f"cdrive_{signal}_{load} seq_{signal}_{load} 0 {bench.DRIVE_FARADS:g}")
    return lines


def bridges(corner):
    high = corner.dvdd
    return [f".model to_logic adc_bridge in_low={0.35 * high} in_high={0.65 * high}",
            f".model to_analog dac_bridge out_low=0 out_high={high} out_undef=0"
            f" t_rise={bench.EDGE_NS}n t_fall={bench.EDGE_NS}n"]


def pulses(corner, intervals):
    """PWL timing waveform that is high over each (start, stop) interval, with 1 ns edges."""
    high = corner.dvdd
    points = []
    for start, stop in intervals:
        if start <= 0:
            points += [f"0 {high}"]
        else:
            points += [f"{start:.9g} 0", f"{start + 1e-9:.9g} {high}"]
        points += [f"{stop:.9g} {high}", f"{stop + 1e-9:.9g} 0"]
    if not intervals or intervals[0][0] > 0:
        points.insert(0, "0 0")
    return "pwl(" + " ".join(points) + ")"


def echoed(log_path, names):
    """Values that a deck echoed as 'name = value', each exactly once and finite."""
    try:
        text = log_path.read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"cannot read {log_path}: {error}") from error
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise MeasurementError(f"{log_path}: {name} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{log_path}: {name} = {found[0]} is not a number") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{log_path}: {name} is not finite")
        values[name] = value
    return values


# one-period probes of the core and buffer

def ramp_probe_deck(corner, levels):
    step_rise = INIT_CLOCKS * CLOCK_S
    step_fall = step_rise + RAMP_CLOCKS * CLOCK_S
    stop = step_fall + STROBE_AFTER_STEP_CLOCKS * CLOCK_S + 50e-9
    names = [f"p{index}" for index in range(len(levels))]
    lines = head("core and buffer probes", corner, [RAMP_SLICE])
    lines += ["* the ramp starts at vref, as after a period, and init pulls it to vinit in clocks 0 to 3",
              *bridges(corner),
              *logic_drive(corner, "init", pulses(corner, [(0, step_rise)]), names),
              *logic_drive(corner, "step", pulses(corner, [(step_rise, step_fall)]), names),
              *logic_drive(corner, "sleep", "0", names), ""]
    ics, waves = [], []
    for name, level in zip(names, levels):
        lines += [f"* probe at vctrl {level:.4f} V",
                  f"iref_{name} vdda ibias_{name} 1u",
                  f"vinit_{name} vinit_quiet_{name} 0 {bench.VINIT}",
                  f"rinit_{name} vinit_quiet_{name} vinit_{name} {bench.SOURCE_OHMS:g}",
                  f"x{name} out_{name} vinit_{name} ibias_{name} seq_init_{name} seq_step_{name}"
                  f" seq_sleep_{name} dvdd vdda 0 ramp_slice",
                  f"cload_{name} out_{name} 0 1p", ""]
        ics.append(f"v(x{name}.vctrl)={level:.9f} v(x{name}.ramp)={bench.VREF} v(x{name}.fine)=0"
                   f" v(x{name}.coarse)=0")
        waves += [f"v(out_{name})", f"v(x{name}.ramp)", f"v(x{name}.vctrl)", f"v(vinit_{name})"]
    lines += [".option rshunt=1e13 itl1=400", *(f".ic {item}" for item in ics),
              f".tran 5n {stop:.9g} 0 {BLOCK_STEP_NS:g}n", ".save " + " ".join(waves), ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              "wrdata ramp_probes.txt " + " ".join(waves), ".endc", ".end"]
    return Deck("ramp_probes", "\n".join(lines) + "\n"), step_rise, step_fall + STROBE_AFTER_STEP_CLOCKS * CLOCK_S, waves


def fit_span(levels, spans):
    """Slope a, zero v0 and curvature b of span = a (v - v0) - b (v - v0)^2 through two or three points."""
    levels = np.asarray(levels, dtype=float)
    spans = np.asarray(spans, dtype=float)
    if levels.shape != spans.shape or levels.size not in (2, 3) or not np.all(np.isfinite(spans)):
        raise MeasurementError("the span fit needs two or three finite points")
    if np.unique(levels).size != levels.size:
        raise MeasurementError("the span fit needs distinct vctrl levels")
    if levels.size == 2:
        slope = (spans[1] - spans[0]) / (levels[1] - levels[0])
        if not slope > 0:
            raise MeasurementError("the span does not rise with vctrl")
        return slope, float(levels[0] - spans[0] / slope), 0.0
    square, linear, constant = np.polyfit(levels, spans, 2)
    root = linear * linear - 4 * square * constant
    if not linear > 0 or root < 0:
        raise MeasurementError("the span does not rise through zero")
    zero = -2 * constant / (linear + math.sqrt(root))
    slope = linear + 2 * square * zero
    if not slope > 0:
        raise MeasurementError("the span does not rise with vctrl")
    return float(slope), float(zero), float(-square)


def ramp_probes(corner, levels):
    """Span, buffer offset and init residue of each probe; the span runs from the ramp's start when init ends."""
    deck, init_end, read_at, waves = ramp_probe_deck(corner, levels)
    path = bench.run(corner, deck)
    columns = measure.read_wrdata(path, waves)
    spans, offsets, residues = [], [], []
    for index, level in enumerate(levels):
        name = f"p{index}"
        ramp, out, vinit, vctrl = (measure.value_at(columns["time"], columns[f"v({node})"], read_at)[0]
                                   for node in (f"x{name}.ramp", f"out_{name}", f"vinit_{name}", f"x{name}.vctrl"))
        start = measure.value_at(columns["time"], columns[f"v(x{name}.ramp)"], init_end)[0]
        residue = (start - vinit) / (bench.VREF - vinit)
        if abs(vctrl - level) > 1e-3:
            raise MeasurementError(f"probe {index}: vctrl moved from {level:.4f} V to {vctrl:.4f} V")
        if not 0 <= residue < INIT_RESIDUE_MAX or not ramp > start + 0.1:
            raise MeasurementError(f"probe {index}: the ramp ran from {start:.4f} V to {ramp:.4f} V")
        if abs(out - ramp) > 0.05:
            raise MeasurementError(f"probe {index}: the buffer output is {(out - ramp) * 1e3:.1f} mV off the ramp")
        spans.append(ramp - start)
        offsets.append(out - ramp)
        residues.append(residue)
        print(f"probe {index}: vctrl {level:.5f} V, ramp span {ramp - start:.6f} V from {(start - vinit) * 1e3:.4f} mV"
              f" above vinit, buffer offset {(out - ramp) * 1e3:.4f} mV (probe)")
    return np.array(spans), np.array(offsets), float(np.mean(residues))


# output conductance and capacitances of the core, operating point and ac

def core_ac_deck(corner, vctrl):
    lines = head("core conductance and capacitance", corner)
    lines += ["* ramp forced, step on: the mirror's output conductance and the ramp node's capacitance",
              "iref_a vdda ibias_a 1u",
              "xbias_a ibias_a 0 vdda ib_conv_a ib_mirror_a ib_comp_a ib_buf_a vdda 0 bias",
              f"vctrl_a vctrl_a 0 {vctrl:.6f}",
              f"vinit_a vinit_a 0 {bench.VINIT}",
              "vramp ramp_a 0 dc 0.75 ac 1",
              "xcore_a vctrl_a fine_a coarse_a ramp_a vinit_a 0 vdda 0 0 ib_conv_a ib_mirror_a vdda 0 core",
              "",
              "* vctrl driven, ramp held on vinit: the hold node's capacitance",
              "iref_b vdda ibias_b 1u",
              "xbias_b ibias_b 0 vdda ib_conv_b ib_mirror_b ib_comp_b ib_buf_b vdda 0 bias",
              f"vhold vctrl_b 0 dc {vctrl:.6f} ac 1",
              f"vinit_b vinit_b 0 {bench.VINIT}",
              "xcore_b vctrl_b fine_b coarse_b ramp_b vinit_b vdda 0 vdda 0 ib_conv_b ib_mirror_b vdda 0 core",
              "",
              "* the bridge nodes have no other dc path; no global shunt, which would add to the conductance",
              *(f"r{node} {node} 0 1g" for node in ("fine_a", "coarse_a", "fine_b", "coarse_b")),
              ".control"]
    for index, level in enumerate(CONDUCTANCE_LEVELS):
        lines += [f"alter vramp dc = {level}",
                  "ac lin 1 1m 1m",
                  "let g = abs(real(i(vramp)))",
                  f"echo conductance_{index} = $&g"]
        if level == 0.65:
            lines += ["ac lin 1 1k 1k",
                      "let cr = abs(imag(i(vramp)))/(2*pi*1e3)",
                      "let ch = abs(imag(i(vhold)))/(2*pi*1e3)",
                      "echo ramp_capacitance = $&cr",
                      "echo hold_capacitance = $&ch"]
    lines += [".endc", ".end"]
    return Deck("core_ac", "\n".join(lines) + "\n")


def core_ac(corner, vctrl):
    deck = core_ac_deck(corner, vctrl)
    bench.run(corner, deck)
    names = [f"conductance_{index}" for index in range(len(CONDUCTANCE_LEVELS))]
    values = echoed(corner.folder / "core_ac.log", names + ["ramp_capacitance", "hold_capacitance"])
    conductances = np.array([values[name] for name in names])
    for level, value in zip(CONDUCTANCE_LEVELS, conductances):
        print(f"mirror output at {level:.2f} V: {1e-9 / value:.1f} Gohm")
    if not np.all(conductances > 0) or not 1e-12 < values["ramp_capacitance"] < 1e-10 \
            or not 1e-12 < values["hold_capacitance"] < 1e-10:
        raise MeasurementError(f"implausible conductance or capacitance: {values}")
    return float(conductances.mean()), values["ramp_capacitance"], values["hold_capacitance"]


# bridge shares in both gears and both directions, from two levels

def bridge_deck(corner, name, levels, events, gear_fall, stop, waves_from=0):
    """Bridge slices preset to levels; events maps a share's name to its start and direction."""
    def interval(start, slot):
        return (start + slot * CLOCK_S, start + (slot + 1) * CLOCK_S)

    up = [interval(start, 0) for start, direction in events.values() if direction == "up"]
    down = [interval(start, 0) for start, direction in events.values() if direction == "down"]
    shares = [interval(start, 2) for start, _ in events.values()]
    gear = pulses(corner, [(0, gear_fall)]) if gear_fall > 0 else "0"
    instances = [f"b{index}" for index in range(len(levels))]
    lines = head("bridge shares", corner, [BRIDGE_SLICE])
    lines += ["* each share is a precharge, gap, share and gap of one clock, as in clocks 522 to 525;",
              "* init holds the ramp on vinit and step stays low, so the core draws its idle current",
              *bridges(corner),
              *logic_drive(corner, "init", pulses(corner, [(0, stop + 1e-6)]), instances),
              *logic_drive(corner, "step", "0", instances),
              *logic_drive(corner, "share", pulses(corner, sorted(shares)), instances),
              *logic_drive(corner, "gear", gear, instances),
              *logic_drive(corner, "vreset", "0", instances),
              *logic_drive(corner, "sleep", "0", instances)]
    for signal, intervals in (("pre_up", up), ("pre_dn", down)):
        lines += logic_drive(corner, signal, pulses(corner, sorted(intervals)) if intervals else "0", instances)
    lines.append("")
    ics, waves = [], []
    for instance, level in zip(instances, levels):
        lines += [f"iref_{instance} vdda ibias_{instance} 1u",
                  f"vinit_{instance} vinit_quiet_{instance} 0 {bench.VINIT}",
                  f"rinit_{instance} vinit_quiet_{instance} vinit_{instance} {bench.SOURCE_OHMS:g}",
                  f"x{instance} vinit_{instance} ibias_{instance} seq_init_{instance} seq_step_{instance}"
                  f" seq_pre_up_{instance} seq_pre_dn_{instance} seq_share_{instance} seq_gear_{instance}"
                  f" seq_vreset_{instance} seq_sleep_{instance} dvdd vdda 0 bridge_slice",
                  ""]
        ics.append(f"v(x{instance}.vctrl)={level:.9f} v(x{instance}.ramp)={bench.VINIT} v(x{instance}.fine)=0"
                   f" v(x{instance}.coarse)=0 v(x{instance}.xbridge.middle)=0")
        waves.append(f"v(x{instance}.vctrl)")
    lines += [".option rshunt=1e13 itl1=400", *(f".ic {item}" for item in ics),
              f".tran 5n {stop:.9g} 0 {BLOCK_STEP_NS:g}n", ".save " + " ".join(waves), ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata {name}.txt " + " ".join(waves), ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n"), waves


def fit_share(before, after, precharge):
    """Ratio r and step offset q/Ch of vctrl' = vctrl + r (precharge - vctrl) + q/Ch from two shares."""
    before = np.asarray(before, dtype=float)
    after = np.asarray(after, dtype=float)
    if before.shape != (2,) or after.shape != (2,) or not np.all(np.isfinite(before)) \
            or not np.all(np.isfinite(after)):
        raise MeasurementError("the share fit needs two finite shares")
    if abs(before[1] - before[0]) < 0.05:
        raise MeasurementError("the two shares start too close together")
    moves = after - before
    ratio = (moves[0] - moves[1]) / (before[1] - before[0])
    offset = moves[0] - ratio * (precharge - before[0])
    if not 0 < ratio < 1:
        raise MeasurementError(f"share ratio {ratio:.6g} out of range")
    return float(ratio), float(offset)


def share_read_times(start):
    return start - READ_BEFORE_S, start + 3 * CLOCK_S + READ_AFTER_SHARE_S


def bridge_shares(corner):
    """r and q/Ch of each gear and direction, from shares at two levels of vctrl."""
    events = {name: (start, name.split("_")[1]) for name, start in SHARE_STARTS.items()}
    stop = max(SHARE_STARTS.values()) + 1e-6
    deck, waves = bridge_deck(corner, "bridge_shares", BRIDGE_LEVELS, events, GEAR_FALL_S, stop)
    columns = measure.read_wrdata(bench.run(corner, deck), waves)
    results = {}
    for kind, start in SHARE_STARTS.items():
        before, after = [], []
        for wave in waves:
            values = measure.value_at(columns["time"], columns[wave], share_read_times(start))
            before.append(values[0])
            after.append(values[1])
            print(f"{kind.replace('_', ' ')} share from {values[0]:.5f} V: {(values[1] - values[0]) * 1e3:+.4f} mV")
        precharge = corner.vdd if kind.endswith("up") else 0.0
        results[kind] = fit_share(before, after, precharge)
    return results


# comparator trip point with the buffer and vref's source as neighbours

def trip_deck(corner, name, low, high, strobes):
    spacing = bench.STROBE_SPACING_S
    first = bench.TRIP_START_S + 0.5 * spacing
    stop = bench.TRIP_START_S + strobes * spacing
    strobe_times = [(first + index * spacing, first + index * spacing + CLOCK_S - 1e-9) for index in range(strobes)]
    vref = bench.VREF
    lines = head("comparator trip sweep", corner, [COMPARE_SLICE])
    lines += ["* the ramp node sweeps past vref, the strobe comes through the top level's buffer and shifter",
              *bridges(corner),
              *logic_drive(corner, "strobe", pulses(corner, strobe_times), ["c"]),
              *logic_drive(corner, "sleep", "0", ["c"]),
              "iref vdda ibias 1u",
              f"vsweep sweep 0 pwl(0 {vref + low:.7f} {bench.TRIP_START_S} {vref + low:.7f} {stop:.9g}"
              f" {vref + high:.7f})",
              f"rsweep sweep ramp {SWEEP_RESISTANCE:g}",
              f"vref_source vref_quiet 0 {vref}",
              f"rref vref_quiet vref {bench.SOURCE_OHMS:g}",
              "xslice ramp out vref ibias seq_strobe_c seq_sleep_c decision dvdd vdda 0 compare_slice",
              "cload out 0 1p",
              f"rpin decision decision_pin {bench.PIN_OHMS:g}",
              f"cpin decision_pin 0 {bench.PIN_FARADS:g}",
              "",
              "* the set-reset latch has no reset pin, so its start is forced",
              f".ic v(xslice.xcomparator.hold)=0 v(xslice.xcomparator.holdb)={corner.vdd} v(ramp)={vref + low:.7f}",
              ".option rshunt=1e13 itl1=400",
              f".tran 5n {stop:.9g} 0 {bench.MAX_STEP_NS:g}n",
              ".save v(out) v(vref) v(decision_pin) v(seq_strobe_c)",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "run",
              f"wrdata {name}.txt v(out) v(vref) v(decision_pin) v(seq_strobe_c)", ".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n")


def trip_sweep(corner, name, low, high, strobes):
    path = bench.run(corner, trip_deck(corner, name, low, high, strobes))
    columns = measure.read_wrdata(path, ["v(out)", "v(vref)", "v(decision_pin)", "v(seq_strobe_c)"])
    time = columns["time"]
    edges = measure.rising_edges(time, columns["v(seq_strobe_c)"], 0.5 * corner.dvdd)
    if len(edges) != strobes:
        raise MeasurementError(f"{path}: {len(edges)} strobes, expected {strobes}")
    before = edges - bench.BEFORE_STROBE_S
    levels = measure.value_at(time, columns["v(out)"], before) - measure.value_at(time, columns["v(vref)"], before)
    decisions = measure.value_at(time, columns["v(decision_pin)"], edges + bench.DECISION_AFTER_S) > 0.5 * corner.dvdd
    return measure.trip_point(levels, decisions)


def comparator_offset(corner):
    coarse = trip_sweep(corner, "trip_coarse", -COARSE_SWEEP_V, COARSE_SWEEP_V, COARSE_STROBES)
    # the sweep drives the buffer input, so the fine sweep is placed by the coarse trip point alone
    fine = trip_sweep(corner, "trip_fine", coarse - FINE_SWEEP_V, coarse + FINE_SWEEP_V, FINE_STROBES)
    return fine


# comparator noise, an estimate from .noise

def comparator_lines(names):
    """Device lines of the comparator's own subcircuit, by instance name."""
    found = {}
    for line in logical_lines(COMPARATOR):
        fields = line.split()
        if fields and fields[0].lower() in names:
            found[fields[0].lower()] = fields
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{COMPARATOR} has no device {', '.join(missing)}")
    return found


def replica_lines(prefix, drain_level, gate_level, drain_ac):
    """The StrongARM tail and pair from the comparator's netlist, tail on and drains held by sources."""
    devices = comparator_lines(("xntail", "xnsa_p", "xnsa_n"))
    rename = {"xntail": ["common", "vdda", "0", "0"],
              "xnsa_p": ["drain_p", "gate_p", "common", "0"],
              "xnsa_n": ["drain_n", "gate_n", "common", "0"]}
    lines = []
    for name, nodes in rename.items():
        fields = devices[name]
        nodes = [node if node in ("vdda", "0") else f"{prefix}_{node}" for node in nodes]
        lines.append(" ".join([f"{fields[0]}_{prefix}", *nodes, *fields[5:]]))
    ac = " ac 1" if drain_ac else ""
    lines += [f"vgate_{prefix} {prefix}_gate_n 0 {gate_level:.6f}",
              f"vin_{prefix} {prefix}_gate_p {prefix}_gate_n dc 0{'' if drain_ac else ' ac 1'}",
              f"vdrain_p_{prefix} {prefix}_drain_p 0 dc {drain_level:.6f}{ac}",
              f"vdrain_n_{prefix} {prefix}_drain_n 0 dc {drain_level:.6f}",
              f"hsense_p_{prefix} {prefix}_sense_p 0 vdrain_p_{prefix} 1",
              f"hsense_n_{prefix} {prefix}_sense_n 0 vdrain_n_{prefix} 1"]
    return lines


def noise_deck(corner, gate_level):
    drain_level = corner.vdd - 0.5 * INTEGRATION_SWING_V
    lines = head("comparator noise estimate", corner)
    lines += ["* strobe low: the preamplifier drives the idle StrongARM, vref through its source resistance",
              "iref vdda ibias 1u",
              "xbias ibias 0 vdda ib_conv ib_mirror ib_comp ib_buf vdda 0 bias",
              f"vinp inp 0 dc {bench.VREF} ac 1",
              f"vref_source vref_quiet 0 {bench.VREF}",
              f"rref vref_quiet inn {bench.SOURCE_OHMS:g}",
              "xcmp inp inn 0 decision ib_comp dvdd vdda 0 comparator",
              "* vref's wire, as the top level's estimate",
              "xwire_inn inn 0 cparasitic c=1f",
              "",
              "* replica of the StrongARM pair in its integration phase, gates at the preamplifier's output level",
              *replica_lines("rn", drain_level, gate_level, False),
              "* a second replica for the drain capacitance",
              *replica_lines("rc", drain_level, gate_level, True),
              "",
              ".option rshunt=1e13",
              ".control",
              "op",
              "let level = v(xcmp.prep)",
              "echo preamp_output_level = $&level",
              "let current = abs(i(vdrain_p_rn))",
              "echo pair_current = $&current",
              f"ac lin 1 {NOISE_FROM_HZ:g} {NOISE_FROM_HZ:g}",
              "let gain = abs(v(xcmp.prep) - v(xcmp.pren))",
              "echo preamp_gain = $&gain",
              f"noise v(xcmp.prep, xcmp.pren) vinp dec 10 {NOISE_FROM_HZ:g} {NOISE_TO_HZ:g}",
              "setplot noise2",
              "let total = onoise_total",
              "echo preamp_output_noise = $&total",
              f"noise v(rn_sense_p, rn_sense_n) vin_rn lin 1 {NOISE_TO_HZ:g} {NOISE_TO_HZ:g}",
              "setplot noise3",
              "let density = inoise_spectrum",
              "echo pair_input_density = $&density",
              "ac lin 1 1meg 1meg",
              "let cd = abs(imag(i(vdrain_p_rc)))/(2*pi*1e6)",
              "echo pair_drain_capacitance = $&cd",
              ".endc", ".end"]
    return Deck("comparator_noise", "\n".join(lines) + "\n")


def comparator_noise(corner):
    """Preamplifier noise and the StrongARM pair's part referred through the preamplifier's gain, rms."""
    names = ["preamp_output_level", "pair_current", "preamp_gain", "preamp_output_noise", "pair_input_density",
             "pair_drain_capacitance"]
    # the replica's gates need the preamplifier's output level, so the deck runs once to find it
    bench.run(corner, noise_deck(corner, corner.vdd / 2))
    level = echoed(corner.folder / "comparator_noise.log", names[:1])["preamp_output_level"]
    bench.run(corner, noise_deck(corner, level))
    values = echoed(corner.folder / "comparator_noise.log", names)
    if not values["preamp_gain"] > 1 or not values["pair_current"] > 0 or not values["pair_drain_capacitance"] > 0:
        raise MeasurementError(f"implausible comparator noise figures: {values}")
    preamp = values["preamp_output_noise"] / values["preamp_gain"]
    integration = values["pair_drain_capacitance"] * INTEGRATION_SWING_V / values["pair_current"]
    pair = values["pair_input_density"] * math.sqrt(1 / (2 * integration)) / values["preamp_gain"]
    print(f"comparator noise estimate: preamplifier {preamp * 1e3:.4f} mV rms over {NOISE_FROM_HZ:g} Hz to"
          f" {NOISE_TO_HZ:g} Hz, gain {values['preamp_gain']:.3f}")
    print(f"comparator noise estimate: StrongARM pair {pair * 1e3:.4f} mV rms at the input, from"
          f" {values['pair_input_density'] * 1e9:.2f} nV/rtHz over 1/(2 x {integration * 1e12:.1f} ps), the drain"
          f" capacitance of the pair alone ({values['pair_drain_capacitance'] * 1e15:.2f} fF) at"
          f" {values['pair_current'] * 1e6:.2f} uA")
    return math.hypot(preamp, pair), preamp, pair


# charging current noise, an estimate from .noise

def ramp_noise_deck(corner, vctrl):
    lines = head("charging current noise estimate", corner)
    lines += ["* step on, init off, the ramp held at mid-ramp: noise of the mirror's output current",
              "iref vdda ibias 1u",
              "xbias ibias 0 vdda ib_conv ib_mirror ib_comp ib_buf vdda 0 bias",
              "* vctrl is the noise input, which ngspice refuses without an ac value",
              f"vctrl vctrl 0 dc {vctrl:.6f} ac 1",
              f"vinit vinit 0 {bench.VINIT}",
              f"vramp ramp 0 dc {RAMP_NOISE_LEVEL} ac 0",
              "hsense sense 0 vramp 1",
              "xcore vctrl fine coarse ramp vinit 0 vdda 0 0 ib_conv ib_mirror vdda 0 core",
              "",
              "* the bridge nodes have no other dc path",
              "rfine fine 0 1g",
              "rcoarse coarse 0 1g",
              "",
              "* no option klu: ngspice refuses .noise with it and writes no spectrum",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "op",
              "let current = i(vramp)",
              "echo charging_current = $&current",
              f"noise v(sense) vctrl dec {RAMP_NOISE_POINTS} {RAMP_NOISE_FROM_HZ:g} {RAMP_NOISE_TO_HZ:g}",
              "setplot noise1",
              "wrdata ramp_noise.txt onoise_spectrum",
              ".endc", ".end"]
    return Deck("ramp_noise", "\n".join(lines) + "\n")


def read_spectrum(path):
    """Frequency and one-sided density in A^2/Hz; ngspice writes the root of the density, in V/rtHz over 1 ohm."""
    columns = measure.read_wrdata(path, ["onoise_spectrum"])
    frequency = columns["time"]
    density = columns["onoise_spectrum"] ** 2
    if frequency.size < 2 or not np.all(frequency > 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: the frequencies are not positive and rising")
    if not np.all(columns["onoise_spectrum"] > 0):
        raise MeasurementError(f"{path}: the noise density is not positive")
    return frequency, density


def end_point_variance(frequency, density, ramp_time, capacitance):
    """Variance of the charge integrated over the ramp, in V^2 on the capacitance.

    The charge's transfer is sin(pi f T)/(pi f); the density is interpolated in log-log onto a grid that
    follows its ripples up to RAMP_RIPPLES/T, and above that the ripples are replaced by their average
    1/(2 pi^2 f^2).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2 or not ramp_time > 0 or not capacitance > 0:
        raise MeasurementError("the noise integral needs a spectrum, a ramp time and a capacitance")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)) or not np.all(frequency > 0) \
            or not np.all(density > 0) or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise spectrum is not positive and finite on rising frequencies")
    if frequency[0] > RAMP_SPECTRUM_BELOW / ramp_time or frequency[-1] < RAMP_SPECTRUM_ABOVE / ramp_time:
        raise MeasurementError(f"the noise spectrum from {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover"
                               f" the ramp of {ramp_time * 1e6:.3g} us")

    return window_integral(frequency, density, ramp_time) / capacitance ** 2


def window_integral(frequency, density, ramp_time):
    log_frequency = np.log(frequency)
    steps = max(2, int(math.ceil((log_frequency[-1] - log_frequency[0]) * RAMP_STEPS_PER_NEPER)) + 1)
    grid = np.linspace(log_frequency[0], log_frequency[-1], steps)
    f = np.exp(grid)
    s = np.exp(np.interp(grid, log_frequency, np.log(density)))
    window = np.where(f * ramp_time <= RAMP_RIPPLES, (ramp_time * np.sinc(f * ramp_time)) ** 2,
                      1 / (2 * math.pi ** 2 * f * f))
    integrand = s * window * f
    return float(np.sum(0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)))


def split_noise(frequency, density, ramp_time, capacitance):
    """The end point's variance in two parts, and the flicker exponent.

    The flicker part is the density's excess over its white floor below 1/T, which wanders from period to
    period. The rest (the floor at every frequency and the excess above 1/T) is taken as independent every
    period. The exponent comes from a straight line through the excess in log-log where it stands well above
    the floor; the flicker variance is the excess's own integral.
    """
    total = end_point_variance(frequency, density, ramp_time, capacitance)
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    floor = float(density.min())
    top = 1 / ramp_time
    below = frequency < top
    band = np.append(frequency[below], top)
    level = np.exp(np.interp(math.log(top), np.log(frequency), np.log(density)))
    excess = np.append(density[below], level) - floor

    fitted = excess > FLICKER_FIT_SHARE * floor
    if np.count_nonzero(fitted) < FLICKER_FIT_POINTS:
        raise MeasurementError(f"no flicker part: fewer than {FLICKER_FIT_POINTS} points below {top:.4g} Hz stand"
                               f" {FLICKER_FIT_SHARE:g} of the floor above it")
    slope, intercept = np.polyfit(np.log(band[fitted]), np.log(excess[fitted]), 1)
    residual = np.log(excess[fitted]) - (slope * np.log(band[fitted]) + intercept)
    exponent = -float(slope)
    if not 0 < exponent < 3 or math.sqrt(float(np.mean(residual ** 2))) > FLICKER_FIT_RESIDUAL:
        raise MeasurementError(f"the excess below {top:.4g} Hz is no power law: exponent {exponent:.3g}, residual"
                               f" {math.sqrt(float(np.mean(residual ** 2))):.3g} in ln")

    # the excess is held just above zero where the floor reaches it, so that it interpolates in log-log
    flicker = window_integral(band, np.maximum(excess, floor * 1e-9), ramp_time) / capacitance ** 2
    white = total - flicker
    if not white > 0:
        raise MeasurementError("the flicker part exceeds the whole end-point variance")
    return white, flicker, exponent


def ramp_noise(corner, vctrl, ramp_capacitance, ramp_time):
    """End-point noise from the charging current over one ramp: white and flicker rms, and the flicker exponent."""
    spectrum = corner.folder / "ramp_noise.txt"
    # a spectrum left by an earlier run must not stand in for a run that wrote none
    spectrum.unlink(missing_ok=True)
    bench.run(corner, ramp_noise_deck(corner, vctrl))
    current = echoed(corner.folder / "ramp_noise.log", ["charging_current"])["charging_current"]
    if not CHARGING_CURRENT_A[0] < current < CHARGING_CURRENT_A[1]:
        raise MeasurementError(f"implausible charging current {current * 1e9:.3g} nA in the noise deck")
    frequency, density = read_spectrum(spectrum)
    white, flicker, exponent = split_noise(frequency, density, ramp_time, ramp_capacitance)
    sigma = math.sqrt(white + flicker)
    shot = math.sqrt(ELEMENTARY_CHARGE * current * ramp_time) / ramp_capacitance
    floor = density.min()
    floor_sigma = math.sqrt(floor * ramp_time / 2) / ramp_capacitance
    print(f"ramp noise estimate: charging current {sigma * 1e3:.4f} mV rms on the end point, from .noise of the"
          f" mirror's output current over {ramp_time * 1e6:.1f} us, Cr {ramp_capacitance * 1e12:.2f} pF")
    print(f"ramp noise estimate: {math.sqrt(white) * 1e3:.4f} mV rms independent every period and"
          f" {math.sqrt(flicker) * 1e3:.4f} mV rms of flicker from {frequency[0]:g} Hz to 1/T, density in"
          f" 1/f^{exponent:.3f}")
    print(f"ramp noise estimate: {current * 1e9:.1f} nA with the ramp at {RAMP_NOISE_LEVEL:g} V, floor"
          f" {math.sqrt(floor) * 1e15:.1f} fA/rtHz against {math.sqrt(2 * ELEMENTARY_CHARGE * current) * 1e15:.1f}"
          f" fA/rtHz of shot noise, {floor_sigma * 1e3:.4f} mV rms from the floor alone and"
          f" {shot * 1e3:.4f} mV rms from shot noise")
    if not math.isfinite(sigma) or not SHOT_NOISE_RANGE[0] * shot < sigma < SHOT_NOISE_RANGE[1] * shot:
        raise MeasurementError(f"implausible end-point noise {sigma * 1e3:.4g} mV rms against"
                               f" {shot * 1e3:.4g} mV rms of shot noise")
    return math.sqrt(white), math.sqrt(flicker), exponent


def core_source(corner):
    """Which blocks the sign-off netlist holds as extractions and which as schematics."""
    return bench.netlist_source(corner.netlist)


def extract(corner):
    """Every parameter of the model from block simulations at the corner."""
    guess = bench.SETTLED_GUESS.get(corner.name, 0.74)
    levels = [guess * factor for factor in PROBE_FACTORS]
    spans, offsets, residue = ramp_probes(corner, levels)

    # the bow is taken out of the probed spans before the fit, so the model puts it back
    first = fit_span(levels, spans)
    settled = first[1] + (1 - residue) * (bench.VREF - bench.VINIT - offsets[1]) / first[0]
    conductance, ramp_capacitance, hold_capacitance = core_ac(corner, settled)
    ramp_time = RAMP_CLOCKS * CLOCK_S
    bow = 1 - conductance * ramp_time / (2 * ramp_capacitance)
    slope, zero, curvature = fit_span(levels, spans / bow)

    shares = bridge_shares(corner)
    # leakage from operating points, since a transient's drift over a period is the integration's own
    from pendant_ramp import operating
    netlist = operating.hold_free_netlist(corner)
    leaks = {direction: operating.vctrl_leakage(corner, state, settled, netlist)
             for direction, state in (("up", "hold"), ("down", "down"))}
    for direction, current in leaks.items():
        print(f"vctrl leakage with fine and coarse parked {direction}: {current * 1e15:+.3f} fA")
    offset = comparator_offset(corner)
    noise, _, _ = comparator_noise(corner)
    white, flicker, exponent = ramp_noise(corner, settled, ramp_capacitance, ramp_time)

    values = dict(
        vdd=corner.vdd, vinit=bench.VINIT, vref=bench.VREF, period=bench.PERIOD_S, init_time=INIT_CLOCKS * CLOCK_S,
        init_residue=residue, ramp_time=ramp_time, slope=slope, zero=zero, curvature=curvature, buffer_offset=float(offsets[1]),
        output_conductance=conductance, ramp_capacitance=ramp_capacitance, hold_capacitance=hold_capacitance,
        comparator_offset=offset, noise_sigma=noise, ramp_white_sigma=white,
        ramp_flicker_sigma=flicker, ramp_flicker_exponent=exponent,
        leak_up_current=leaks["up"], leak_down_current=leaks["down"])
    for kind, (ratio, step) in shares.items():
        values[f"{kind}_ratio"] = ratio
        values[f"{kind}_charge"] = step * hold_capacitance
    return Parameters(**values)
