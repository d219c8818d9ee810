import math
from pathlib import Path

import numpy as np

from pendant_ramp import bench, measure
from pendant_ramp.measure import MeasurementError
from pendant_ramp.parameters import CLOCK_S, RAMP_CLOCKS, Deck, drivers, echoed, slice_subckt

# ramp and vctrl forced, the rest as wired in the top level
PROBE_SLICE = ("probe_slice", ("ramp", "vctrl", "fine", "coarse", "out", "vinit", "ibias", "seq_init", "seq_step", "seq_sleep", "dvdd",
                               "vdda", "vssa"),
               drivers(("init", "step", "sleep")) + ["xbias", "xcore", "xbuffer", "xwire_ramp", "xwire_out",
                                                      "xwire_vinit", "xwire_vctrl"])
LEAK_SLICE = ("leak_slice", ("vctrl", "ramp", "vinit", "ibias", "seq_init", "seq_step", "seq_pre_up", "seq_pre_dn", "seq_share",
                             "seq_gear", "seq_vreset", "seq_sleep", "dvdd", "vdda", "vssa"),
              drivers(("init", "step", "pre_up", "pre_dn", "share", "gear", "vreset", "sleep"))
              + ["xbias", "xcore", "xbridge", "xwire_ramp", "xwire_vinit", "xwire_coarse", "xwire_vctrl"])

# the ramp node is held half way, where the mirror's current equals its average over a linear ramp
PROBE_RAMP_V = 0.75
PROBE_SWEEP = (0.2, 1.6, 0.01)

# sequencer outputs in each state, high or low
STATES = {
    "hold": {"init": 1, "step": 0, "pre_up": 1, "pre_dn": 0, "share": 0, "gear": 0, "vreset": 0, "sleep": 0},
    "pd": {"init": 0, "step": 0, "pre_up": 1, "pre_dn": 0, "share": 0, "gear": 0, "vreset": 0, "sleep": 1},
    "down": {"init": 1, "step": 0, "pre_up": 0, "pre_dn": 1, "share": 0, "gear": 0, "vreset": 0, "sleep": 0},
}

# An operating point resolves a current only to abstol. With the extracted core it does not converge
# reliably below 1e-15 A, nor with reltol 1e-6 in power-down, where many nodes hang on leakage alone.
# The figure is taken at 1e-15 A with the sign-off reltol and must agree with the one at 1e-14 A.
LEAK_TOLERANCES = (1e-14, 1e-15)
LEAK_AGREEMENT_A = 1e-15
START_SHUNT_OHMS = 1e12

# With the bias off, the nets of the bias lines, the converter and the mirror hang on leakage alone, and
# at slow an operating point finds no solution for them. None is a terminal of a device with a dc path
# to vctrl, so each gets a 1 Tohm bleed to vssa; the bridge's nets get none.
BLEED_OHMS = 1e12
BLEED_NETS = {
    "bias": ("drain_conv", "drain_mirror", "drain_comp", "drain_buf"),
    "core": ("xconv_tail", "xconv_n1", "xconv_out1", "iin", "xmirror_cas", "xmirror_dump", "xmirror_midin",
             "xmirror_midout", "xmirror_nbias", "xmirror_steer"),
    "leak_slice": ("ib_conv", "ib_mirror", "ib_comp", "ib_buf"),
}
INSTANCES = {"bias": "xleak.xbias.", "core": "xleak.xcore.", "leak_slice": "xleak."}

def static_pins(corner, levels, suffix=""):
    """Sequencer outputs held at logic levels through the routed source impedance."""
    lines = []
    for name, level in levels.items():
        lines.append(f"vdrive_{name}{suffix} drive_{name}{suffix} 0 {corner.dvdd * level:g}")
        lines.append(f"rdrive_{name}{suffix} drive_{name}{suffix} seq_{name}{suffix} {bench.DRIVE_OHMS:g}")
    return lines


def without_hold_mims(text):
    """The netlist with every cap_cmim on vctrl inside the core removed.

    The kit's cap_cmim has a series resistor whose current an operating point resolves only in steps of
    about 3e-14 A, and the MIMs carry no dc current, so a leakage figure is read without them.
    """
    lines = text.splitlines()
    inside = False
    kept, removed = [], 0
    for line in lines:
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", "core"]:
            if "vctrl" not in lower[2:]:
                raise MeasurementError("the core has no vctrl port")
            inside = True
        elif inside and lower[:1] and lower[0].startswith(".ends"):
            inside = False
        elif inside and lower[:1] and lower[0].startswith("x") and "cap_cmim" in lower:
            model = lower.index("cap_cmim")
            if "vctrl" in lower[1:model]:
                removed += 1
                continue
        kept.append(line)
    if inside:
        raise MeasurementError("the core subcircuit is not closed")
    if removed == 0:
        raise MeasurementError("no cap_cmim on vctrl in the core")
    return "\n".join(kept) + "\n", removed


def head(title, corner, netlist, slices):
    lines = [f"pendant-ramp {title}", f".include {corner.header}", f".include {netlist}",
             f".include {bench.ROOT / 'ip' / 'pendant_ramp.sp'}"]
    lines += [slice_subckt(*item) for item in slices]
    lines += ["", f"vsupply vdda 0 {corner.vdd}", f"vlogic dvdd 0 {corner.dvdd}", ""]
    return lines


def probe_deck(corner):
    low, high, step = PROBE_SWEEP
    lines = head("settled control voltage from an operating point", corner, corner.netlist, [PROBE_SLICE])
    lines += ["* step on and init off, the ramp node held half way, vctrl swept",
              *bench.bias_source_lines(corner),
              *static_pins(corner, {"init": 0, "step": 1, "sleep": 0}),
              f"vinit_source vinit_quiet 0 {bench.VINIT}",
              f"rinit vinit_quiet vinit {bench.SOURCE_OHMS:g}",
              f"vramp ramp 0 dc {PROBE_RAMP_V} ac 1",
              f"vvctrl vctrl 0 {bench.SETTLED_GUESS.get(corner.name, 0.74)}",
              "xprobe ramp vctrl fine coarse out vinit ibias seq_init seq_step seq_sleep dvdd vdda 0 probe_slice",
              "* without the bridge, the bridge nodes have no other dc path",
              "rfine fine 0 1g",
              "rcoarse coarse 0 1g",
              "cload out 0 1p",
              ".control",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              f"dc vvctrl {low} {high} {step}",
              "let charging = i(vramp)",
              "wrdata probe_sweep.txt charging",
              "ac lin 1 1k 1k",
              "let cramp = abs(imag(i(vramp)))/(2*pi*1e3)",
              "echo ramp_capacitance = $&cramp",
              ".endc", ".end"]
    return Deck("probe", "\n".join(lines) + "\n")


def settled_from_sweep(levels, currents, target):
    """vctrl at which the charging current first reaches target on a rising sweep, by linear interpolation."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if levels.size < 2 or levels.shape != currents.shape or not np.all(np.isfinite(currents)) \
            or not np.all(np.diff(levels) > 0):
        raise MeasurementError("the probe sweep is empty, garbled or not rising in vctrl")
    above = np.nonzero(currents >= target)[0]
    if above.size == 0 or above[0] == 0:
        raise MeasurementError(f"the charging current does not cross {target:.4g} A inside the sweep")
    second = above[0]
    first = second - 1
    return float(levels[first] + (target - currents[first]) * (levels[second] - levels[first])
                 / (currents[second] - currents[first]))


def settled_vctrl(corner):
    """vctrl whose charging current spans vinit to vref over the ramp, from an operating-point probe."""
    bench.run(corner, probe_deck(corner))
    capacitance = echoed(corner.folder / "probe.log", ["ramp_capacitance"])["ramp_capacitance"]
    if not 1e-12 < capacitance < 1e-10:
        raise MeasurementError(f"implausible ramp capacitance {capacitance:.4g} F")
    # the first column of a dc sweep's wrdata is the swept source, read here as time
    columns = measure.read_wrdata(corner.folder / "probe_sweep.txt", ["charging"])
    ramp_time = RAMP_CLOCKS * CLOCK_S
    target = capacitance * (bench.VREF - bench.VINIT) / ramp_time
    settled = settled_from_sweep(columns["time"], columns["charging"], target)
    print(f"probe: ramp capacitance {capacitance * 1e12:.4f} pF, charging current {target * 1e9:.3f} nA,"
          f" settled vctrl {settled:.5f} V")
    return settled


def leak_deck(corner, state, vctrl, netlist, nodesets=None):
    """Operating point of a state; without nodesets at the default tolerances, with them at the leakage ones."""
    if state not in STATES:
        raise MeasurementError(f"unknown state {state}")
    name = f"leak_{state}" if nodesets else f"leak_{state}_start"
    lines = head(f"vctrl leakage in {state}", corner, netlist, [LEAK_SLICE])
    lines += [f"* {state}: sequencer outputs held, vctrl forced, no shunt",
              *bench.bias_source_lines(corner),
              *static_pins(corner, STATES[state]),
              f"vinit_source vinit_quiet 0 {bench.VINIT}",
              f"rinit vinit_quiet vinit {bench.SOURCE_OHMS:g}",
              f"vforce vctrl 0 {vctrl:.6f}",
              "* the ramp floats in power-down and has no dc path to vctrl; 1 Gohm parks it within a few mV",
              "* of vinit, where 1 Tohm left it on leakage alone and the operating point did not converge",
              "rpark ramp vinit 1g",
              "xleak vctrl ramp vinit ibias seq_init seq_step seq_pre_up seq_pre_dn seq_share seq_gear seq_vreset"
              " seq_sleep dvdd vdda 0 leak_slice",
              *bleed_lines(Path(netlist).read_text() + "\n".join(lines))]
    if not nodesets:
        # the start only seeds the nodesets, and a shunt gives the nodes that hang on leakage a solution
        lines += [f".option rshunt={START_SHUNT_OHMS:g}", ".control", "op", "set filetype=ascii", f"write {name}.raw",
                  ".endc", ".end"]
        return Deck(name, "\n".join(lines) + "\n")
    lines += [f".nodeset v({node})={value:.15g}" for node, value in nodesets.items()]
    lines.append(".control")
    for tolerance in LEAK_TOLERANCES:
        lines += [f"option abstol={tolerance:g}",
                  "op",
                  "let leak = -i(vforce)",
                  f"echo leak_{tolerance:g} = $&leak"]
    lines += [".endc", ".end"]
    return Deck(name, "\n".join(lines) + "\n")


def read_operating_point(path):
    """Node voltages of an ascii raw file of one operating point, without the devices' internal nodes."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    try:
        first = lines.index("Variables:") + 1
        values_at = next(index for index, line in enumerate(lines) if line.startswith("Values:"))
        names = [line.split()[1] for line in lines[first:values_at]]
        values = [float(line.split()[-1]) for line in lines[values_at + 1:] if line.strip()]
    except (ValueError, IndexError, StopIteration) as error:
        raise MeasurementError(f"{path} is not an ascii raw file of an operating point") from error
    if not names or len(values) != len(names):
        raise MeasurementError(f"{path}: {len(names)} variables and {len(values)} values")
    voltages = {}
    for name, value in zip(names, values):
        if name.startswith("v(") and name.endswith(")") and "#" not in name:
            if not math.isfinite(value):
                raise MeasurementError(f"{path}: {name} is not finite")
            voltages[name[2:-1]] = value
    if not voltages:
        raise MeasurementError(f"{path} holds no node voltage")
    return voltages


def resolved_leakage(values):
    """The figure at the tightest tolerance, once the two tolerances agree."""
    loose, tight = (values[f"leak_{tolerance:g}"] for tolerance in LEAK_TOLERANCES)
    if abs(tight - loose) > LEAK_AGREEMENT_A:
        raise MeasurementError(f"the leakage is not resolved: {loose:.4g} A and {tight:.4g} A at abstol"
                               f" {LEAK_TOLERANCES[0]:g} and {LEAK_TOLERANCES[1]:g}")
    return tight


def subckt_nets(text, name):
    """Every net named in a subcircuit's ports and instance lines."""
    nets, inside = set(), False
    for line in text.splitlines():
        words = line.split()
        lower = [word.lower() for word in words]
        if lower[:2] == [".subckt", name]:
            inside = True
            nets.update(lower[2:])
        elif inside and lower[:1] and lower[0].startswith(".ends"):
            return nets
        elif inside and lower[:1] and lower[0][0] in "xmrc":
            nets.update(word for word in lower[1:] if "=" not in word)
    raise MeasurementError(f"no complete subcircuit {name}")


def bleed_lines(texts):
    """The bleeds, each checked against the netlists, since ngspice makes a new node of a name it lacks."""
    lines = []
    for block, nets in BLEED_NETS.items():
        present = subckt_nets(texts, block)
        for net in nets:
            if net not in present:
                raise MeasurementError(f"{block} has no net {net} to bleed")
            lines.append(f"rbleed_{block}_{net} {INSTANCES[block]}{net} 0 {BLEED_OHMS:g}")
    return lines


def hold_free_netlist(corner):
    try:
        text = corner.netlist.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {corner.netlist}: {error}") from error
    stripped, removed = without_hold_mims(text)
    path = corner.folder / "netlist_without_hold_mims.spice"
    path.write_text(stripped)
    print(f"leakage netlist: {removed} cap_cmim on vctrl left out of the core")
    return path


def vctrl_leakage(corner, state, vctrl, netlist=None):
    """Current leaving vctrl in a state, from an operating point started from one at default tolerances."""
    netlist = netlist or hold_free_netlist(corner)
    start = leak_deck(corner, state, vctrl, netlist)
    bench.run(corner, start)
    nodesets = read_operating_point(corner.folder / f"{start.name}.raw")
    deck = leak_deck(corner, state, vctrl, netlist, nodesets)
    bench.run(corner, deck)
    values = echoed(corner.folder / f"{deck.name}.log", [f"leak_{tolerance:g}" for tolerance in LEAK_TOLERANCES])
    current = resolved_leakage(values)
    if abs(current) > 1e-6:
        raise MeasurementError(f"implausible leakage {current:.4g} A in {state}")
    return current
