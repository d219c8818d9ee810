import math
import os
import re
import sys
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pendant_ramp import measure
from pendant_ramp.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CLOCK_NS = 190.0
PERIOD_CLOCKS = 526
PERIOD_S = PERIOD_CLOCKS * CLOCK_NS * 1e-9
RESET_S = 0.5e-6
VREF = 1.25
VINIT = 0.25
SOURCE_OHMS = 5e3
MAX_STEP_NS = 100
FINE_RATIO = 12e-15 / (12e-15 + 20e-12)
COARSE_RATIO = 360e-15 / (360e-15 + 20e-12)
SETTLED_GUESS = {"tt": 0.74, "slow": 0.90, "fast": 0.60}
# inl reads the ramp this long before each hold edge of its track switch
BEFORE_HOLD_S = 2e-9


@dataclass
class Corner:
    name: str
    vdd: float
    dvdd: float
    header: Path
    netlist: Path
    folder: Path
    seed: str = ""

    @classmethod
    def from_environment(cls):
        try:
            return cls(
                name=os.environ["SIGNOFF_CORNER"],
                vdd=float(os.environ["SIGNOFF_VDD"]),
                dvdd=float(os.environ["SIGNOFF_DVDD"]),
                header=Path(os.environ["SIGNOFF_HEADER"]),
                netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                folder=Path(os.environ["SIGNOFF_DIR"]),
                seed=os.environ.get("SIGNOFF_SEED", ""),
            )
        except (KeyError, ValueError) as error:
            raise MeasurementError(f"the sign-off environment is incomplete: {error}") from error

    def top_lines(self):
        """The include of the top level, unless the sign-off netlist is the drawn macro itself."""
        if holds_macro(self.netlist):
            return []
        return [f".include {ROOT / 'ip' / 'pendant_ramp.sp'}"]

    def node(self, path):
        """A node inside the top, as the netlist names it: a.b in the blocks' hierarchy, a_b in the flat macro."""
        if holds_macro(self.netlist):
            return path.replace(".", "_")
        return path


MACRO = re.compile(r"^\.subckt\s+pendant_ramp\s", re.IGNORECASE | re.MULTILINE)
_macro_seen = {}


def holds_macro(path):
    """Whether a sign-off netlist defines the top, as the macro's flat extraction does."""
    key = str(path)
    if key not in _macro_seen:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise MeasurementError(f"cannot read {path}: {error}") from error
        _macro_seen[key] = bool(MACRO.search(text))
    return _macro_seen[key]


STROBE_CLOCK = 522
PROBE_AFTER_STROBE_S = 60e-9


def strobe_time(period):
    """Time at which the strobe of a period leaves the logic, half a clock after its clock edge."""
    clock = CLOCK_NS * 1e-9
    release = RESET_S * 0.8 + 1e-9
    first_edge = (math.ceil(release / clock - 0.5) + 0.5) * clock
    return first_edge + (period * PERIOD_CLOCKS + STROBE_CLOCK + 0.5) * clock


SEQUENCER_OUTPUTS = ("init", "step", "strobe", "pre_up", "pre_dn", "share", "gear", "vreset", "sleep")
EDGE_NS = 20
DRIVE_OHMS = 2e3
DRIVE_FARADS = 50e-15
PIN_OHMS = 1e3
PIN_FARADS = 20e-15


def drive_lines():
    """Source impedance between the logic and the top level's buffers, as a routed flop output."""
    lines = []
    for name in SEQUENCER_OUTPUTS:
        lines.append(f"rdrive_{name} drive_{name} seq_{name} {DRIVE_OHMS:g}")
        lines.append(f"cdrive_{name} seq_{name} 0 {DRIVE_FARADS:g}")
    return lines


SEQUENCER = ROOT / "build" / "sequencer.vvp"
LIBRARY_NAME = "sequencer.vvp"


def sequencer_library(folder, source=None):
    """Copy the compiled sequencer into the run folder and return the name that d_cosim opens.

    ngspice lowercases the path in sim_args and, when Icarus cannot open it, waits forever instead of
    failing. The copy is therefore named in lower case and given relative to the run folder, where
    ngspice is started, and a missing or unreadable file fails here.
    """
    source = Path(source) if source is not None else SEQUENCER
    try:
        text = source.read_bytes()
    except OSError as error:
        raise MeasurementError(f"cannot read the compiled sequencer {source} ({error}): run make rtl") from error
    if not text.startswith(b"#!") or b":ivl_version" not in text[:4096]:
        raise MeasurementError(f"{source} is not an Icarus vvp file: run make rtl")
    (Path(folder) / LIBRARY_NAME).write_bytes(text)
    return LIBRARY_NAME


@dataclass
class Run:
    """One transient of the whole circuit with the sequencer in the logic domain."""
    name: str
    vctrl: float
    periods: int
    warm: bool = True
    sampling: bool = False
    extra: tuple = ()
    probe: bool = False
    phase: float = 0.0
    pd: str = "0"
    hold: str = "0"

    def stop_time(self):
        if self.probe:
            return strobe_time(self.periods - 1) + PROBE_AFTER_STROBE_S
        return RESET_S + (self.periods + 0.02) * PERIOD_S

    def deck(self, corner):
        lines = [
            f"pendant-ramp {self.name}",
            f".include {corner.header}",
            f".include {corner.netlist}",
            *corner.top_lines(),
            "",
            "* supplies and references",
            f"vsupply vdda 0 {corner.vdd}",
            f"vlogic dvdd 0 {corner.dvdd}",
            *self.bias_lines(corner),
            f"vref_source vref_quiet 0 {self.vref_wave()}",
            f"rref vref_quiet vref {SOURCE_OHMS}",
            *self.vinit_lines(corner),
            f"rinit vinit_quiet vinit {SOURCE_OHMS}",
            "",
            *self.logic(corner),
            "xdut out vref vinit ibias seq_init seq_step seq_strobe seq_pre_up seq_pre_dn seq_share seq_gear"
            " seq_vreset seq_sleep decision dvdd vdda 0 pendant_ramp",
            "",
        ]
        lines += self.load(corner.vdd)
        lines += [
            "* a 10 Tohm shunt on every node keeps the operating point from failing with Ch far from its",
            "* settled value; on vctrl and the inner nodes of Ch's MIMs it draws about 3 pA, 14 uV a period",
            ".option rshunt=1e13 itl1=400",
            *self.initial(corner),
            "* one step limit for every whole-circuit run",
            f".tran 5n {self.stop_time():.9g} 0 {MAX_STEP_NS:g}n",
            ".save " + " ".join(WAVES + list(self.extra)),
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "option numdgt=12",
            "run",
            f"wrdata {self.name}.txt " + " ".join(WAVES + list(self.extra)),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def vinit_lines(self, corner):
        return [f"vinit_source vinit_quiet 0 {self.vinit_wave()}"]

    def bias_lines(self, corner):
        return ["iref vdda ibias 1u"]

    def vinit_wave(self):
        return f"{VINIT}"

    def vref_wave(self):
        return f"{VREF}"

    def initial(self, corner):
        # the bridge's switched nodes are precharged before every share, so any start will do;
        # the ramp floats while init and step are both low at the operating point
        return [f".ic v(xdut.vctrl)={self.vctrl:.9f} v(xdut.ramp)={self.ramp_start():.7f} v(xdut.fine)=0"
                f" v(xdut.coarse)=0 v(xdut.{corner.node('xbridge.middle')})=0"]

    def ramp_start(self):
        return VINIT

    def logic(self, corner):
        library = sequencer_library(corner.folder)
        high = corner.dvdd
        return [
            "* sequencer in the logic domain",
            f".model clock_source d_osc cntl_array=[-1 1] freq_array=[{1e9 / CLOCK_NS} {1e9 / CLOCK_NS}]",
            "aclock 0 clk clock_source",
            f"vreset_n rst_a 0 pwl(0 0 {RESET_S * 0.8} 0 {RESET_S * 0.8 + 2e-9} {high})",
            f"vwarm warm_a 0 {high if self.warm else 0}",
            f"vpd pd_a 0 {self.pd}",
            f"vhold hold_a 0 {self.hold}",
            f".model to_logic adc_bridge in_low={0.35 * high} in_high={0.65 * high}",
            f"rpin_decision decision decision_pin {PIN_OHMS:g}",
            f"cpin_decision decision_pin 0 {PIN_FARADS:g}",
            "ato_logic [rst_a warm_a pd_a hold_a decision_pin] [rst_n warm pd hold decision_d] to_logic",
            "* outputs leave the logic half a clock after the edge that sets them, so an analog step",
            "* rejected near an output edge never takes the solver back past a clock edge the logic has run",
            f".model sequencer_model d_cosim simulation=\"ivlng\" sim_args=[\"{library}\"] delay=95n",
            "asequencer [clk rst_n warm pd hold decision_d]"
            " [init step strobe pre_up pre_dn share gear vreset ready sleep] sequencer_model",
            "* outputs ramp in 20 ns into a routed source impedance, decision reaches the logic through its pin",
            f".model to_analog dac_bridge out_low=0 out_high={high} out_undef=0 t_rise={EDGE_NS}n t_fall={EDGE_NS}n",
            "ato_analog [init step strobe pre_up pre_dn share gear vreset sleep ready]"
            " [" + " ".join(f"drive_{name}" for name in SEQUENCER_OUTPUTS) + " ready_a] to_analog",
            *drive_lines(),
        ]

    def load(self, vdd):
        if not self.sampling:
            return ["* static adc load", "cload out 0 1p", ""]
        half = 0.5e-6
        return [
            "* adc sampling capacitor through a kit switch, track and hold at 1 MHz",
            f"vtrack track 0 pulse(0 {vdd} {self.phase:.9g} 2n 2n {half - 2e-9} {2 * half})",
            "xsample out track sampled 0 sg13_hv_nmos w=4u l=0.45u ng=1 as=1.92p ad=1.92p ps=8.96u pd=8.96u",
            "xsample_p out track_n sampled vdda sg13_hv_pmos w=8u l=0.45u ng=1 as=3.84p ad=3.84p ps=17.96u pd=17.96u",
            f"vtrack_n track_n 0 pulse({vdd} 0 {self.phase:.9g} 2n 2n {half - 2e-9} {2 * half})",
            "csample sampled 0 1p",
            "",
        ]


def bias_source_lines(corner):
    """ibias from a PMOS copy on the bench's own rail, which runs out of compliance when the pin opens."""
    return [f"vbench vbench 0 {corner.vdd}",
            "iref_bench bench_diode 0 1u",
            "xbench_diode bench_diode bench_diode vbench vbench sg13_hv_pmos w=4u l=4u ng=1"
            " as=1.92p ad=1.92p ps=8.96u pd=8.96u",
            "xbench_copy ibias bench_diode vbench vbench sg13_hv_pmos w=4u l=4u ng=1"
            " as=1.92p ad=1.92p ps=8.96u pd=8.96u"]


STROBE_SPACING_S = 2e-6
TRIP_START_S = 2e-6
DECISION_AFTER_S = 150e-9
TRIP_WAVES = ("v(decision)", "v(vinit)", "v(xdut.ib_conv)")
TRIP_STROBES = 9
TRIP_FIRST_STEP_V = 0.01
SEARCH_FARADS = 1e-12
SEARCH_WINDOW_S = 100e-9


@dataclass
class TripRun(Run):
    """The whole circuit held in init while vinit searches for the comparator's trip point.

    The sequencer is replaced by sources on its pins, and the analog netlist is unchanged, so the
    mismatch draw is that of the loop runs. After each strobe the bench's search source moves vinit
    up if the decision was low and down if it was high, by a step that halves every strobe.
    """
    start: float = VREF
    strobes: int = TRIP_STROBES

    def stop_time(self):
        return TRIP_START_S + self.strobes * STROBE_SPACING_S

    def ramp_start(self):
        return self.start

    def strobe_times(self):
        return [TRIP_START_S + (number + 0.5) * STROBE_SPACING_S for number in range(self.strobes)]

    def vinit_lines(self, corner):
        window = ["0", "0"]
        for number, strobe in enumerate(self.strobe_times()[:-1]):
            step = TRIP_FIRST_STEP_V / 2 ** number
            opens = strobe + DECISION_AFTER_S + 50e-9
            closes = opens + SEARCH_WINDOW_S
            window += [f"{opens:.9g}", "0", f"{opens + 1e-9:.9g}", f"{step:.9g}",
                       f"{closes - 1e-9:.9g}", f"{step:.9g}", f"{closes:.9g}", "0"]
        rate = SEARCH_FARADS / (SEARCH_WINDOW_S - 1e-9)
        threshold = 0.5 * corner.dvdd
        return [
            "* trip search: a charge step on an ideal capacitor after each decision, halving each time",
            f"vsearch_window search_window 0 pwl({' '.join(window)})",
            f"bsearch 0 search i={rate:.6g} * v(search_window) * (v(decision) > {threshold:.4g} ? 1 : -1)",
            f"csearch search 0 {SEARCH_FARADS:g}",
            "esearch vinit_quiet 0 search 0 1",
        ]

    def initial(self, corner):
        lines = super().initial(corner)
        return [lines[0] + f" v(search)={self.start:.7f}"]

    def logic(self, corner):
        high = corner.dvdd
        first = self.strobe_times()[0]
        quiet = ["seq_step", "seq_pre_up", "seq_pre_dn", "seq_share", "seq_gear", "seq_vreset", "seq_sleep"]
        return [
            "* sequencer pins from sources: init holds the ramp on vinit, strobes come every few us",
            f"vseq_init seq_init 0 {high}",
            "* the strobe reaches the analog side through the same bridge as the sequencer's outputs",
            f"vstrobe_timing strobe_timing 0 pulse(0 {high} {first:.9g} 1n 1n {CLOCK_NS - 1}n {STROBE_SPACING_S})",
            f".model to_logic adc_bridge in_low={0.35 * high} in_high={0.65 * high}",
            "astrobe_logic [strobe_timing] [strobe] to_logic",
            f".model to_analog dac_bridge out_low=0 out_high={high} out_undef=0 t_rise={EDGE_NS}n t_fall={EDGE_NS}n",
            "astrobe_analog [strobe] [drive_strobe] to_analog",
            f"rdrive_strobe drive_strobe seq_strobe {DRIVE_OHMS:g}",
            f"cdrive_strobe seq_strobe 0 {DRIVE_FARADS:g}",
            *[f"v{name} {name} 0 0" for name in quiet],
        ]


def find_trip(corner):
    """Buffer output level at which this circuit's own comparator changes its decision.

    Also returns the bias node, which shows which mismatch draw the run had.
    """
    job = TripRun("trip", SETTLED_GUESS.get(corner.name, 0.74), 0, extra=TRIP_WAVES)
    path = run(corner, job)
    columns = measure.read_wrdata(path, WAVES + list(TRIP_WAVES))
    time = columns["time"]
    strobes = measure.rising_edges(time, columns["v(seq_strobe)"], 0.5 * corner.dvdd)
    if len(strobes) != job.strobes:
        raise MeasurementError(f"{path}: {len(strobes)} strobes, expected {job.strobes}")
    levels = measure.value_at(time, columns["v(out)"], strobes - BEFORE_STROBE_S)
    decisions = measure.value_at(time, columns["v(decision)"], strobes + DECISION_AFTER_S) > 0.5 * corner.dvdd
    for number, (level, low) in enumerate(zip(levels, decisions), start=1):
        print(f"trip strobe {number}: out {level:.6f} V, decision {'low' if low else 'high'}")
    return measure.search_trip_point(levels, decisions), columns["v(xdut.ib_conv)"][0]


# after the transient operating point come the co-simulation's messages for an event out of time order
STALL_MARKERS = ("Timestep too small", "time reversal", "Transient op", "time is behind", "impossible delay",
                 "in the past")


def run(corner, job, timeout_s=3000):
    """Run one deck with the project's single set of solver options; any stall fails the bench."""
    deck_path = corner.folder / f"{job.name}.sp"
    deck_path.write_text(job.deck(corner))
    log_path = corner.folder / f"{job.name}.log"
    started = os.times()
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=corner.folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    finished = os.times()
    cpu_s = finished.children_user + finished.children_system - started.children_user - started.children_system
    print(f"{job.name}_cpu_s = {cpu_s:.1f}")
    log_text = log_path.read_text(errors="replace")
    for line in log_text.splitlines():
        # a transient operating point means every DC method failed, and it drops the .ic
        for marker in ("Error", "ERROR", "doAnalyses", "aborted") + STALL_MARKERS:
            if marker in line:
                raise MeasurementError(f"ngspice reported '{line.strip()}', see {log_path}")
    if result.returncode != 0:
        raise MeasurementError(f"ngspice stopped with code {result.returncode}, see {log_path}")
    return corner.folder / f"{job.name}.txt"


BEFORE_STROBE_S = 10e-9
WAVES = ["v(out)", "v(vref)", "v(seq_strobe)", "i(vsupply)"]


def strobe_end_points(corner, path, count, extra=()):
    """Buffer output and vref just before each of the first count strobes."""
    columns = measure.read_wrdata(path, WAVES + list(extra))
    strobes = measure.rising_edges(columns["time"], columns["v(seq_strobe)"], 0.5 * corner.dvdd)
    if len(strobes) < count:
        raise MeasurementError(f"{path}: {len(strobes)} strobes, expected {count}")
    strobes = strobes[:count]
    spacing = np.diff(strobes)
    if spacing.size and np.max(np.abs(spacing - PERIOD_S)) > 2e-9:
        raise MeasurementError(f"{path}: strobes are not one period apart: {spacing}")
    instants = strobes - BEFORE_STROBE_S
    ends = measure.value_at(columns["time"], columns["v(out)"], instants)
    refs = measure.value_at(columns["time"], columns["v(vref)"], instants)
    return columns, strobes, ends, refs


def trim(corner, target, sampling=False, bias=None, phase=0.0):
    """Control voltage whose end point is target, by a secant over two one-period probes."""
    first = SETTLED_GUESS.get(corner.name, 0.74)
    path = run(corner, Run("probe1", first, periods=1, sampling=sampling, extra=("v(xdut.ib_conv)",), probe=True,
                           phase=phase))
    if bias is not None:
        probe_bias = measure.read_wrdata(path, ["v(xdut.ib_conv)"])["v(xdut.ib_conv)"][0]
        if abs(probe_bias - bias) > 1e-6:
            raise MeasurementError("the trip sweep and the loop drew different mismatch")
    first_end = strobe_end_points(corner, path, 1)[2][0]
    second = first * (target - VINIT) / (first_end - VINIT)
    path = run(corner, Run("probe2", second, periods=1, sampling=sampling, probe=True, phase=phase))
    second_end = strobe_end_points(corner, path, 1)[2][0]
    return measure.secant(first, first_end, second, second_end, target), 2


def main(body, name):
    """Run a bench body, turning any measurement failure into a non-zero exit."""
    try:
        body(Corner.from_environment())
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


def describe_commit(root=ROOT):
    """Short hash of the checkout, marked where tracked files differ from it."""
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"cannot read the commit: {error}") from error
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


BLOCKS = ("core", "comparator", "bridge", "level_shifter", "bias", "buffer")


def netlist_source(path):
    """Which blocks of a sign-off netlist are extractions and which are schematics, in words."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if MACRO.search(text):
        if "* pendant_ramp, extracted by Magic" not in text:
            raise MeasurementError(f"{path} defines the top, but not as Magic's extraction")
        return "the extracted macro, its blocks and the wires between them"
    extracted, schematic = [], []
    for block in BLOCKS:
        if f"* {block}, extracted by Magic" in text:
            extracted.append(block)
        elif f".subckt {block} " in text:
            schematic.append(block)
        else:
            raise MeasurementError(f"{path} holds no {block}")

    def listed(names):
        names = [name.replace("_", " ") for name in names]
        return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]

    parts = []
    if extracted:
        parts.append(f"extracted {listed(extracted)}")
    if schematic:
        parts.append(f"schematic {listed(schematic)}")
    return " with ".join(parts)
