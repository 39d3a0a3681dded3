# =============================================================================
# blocks.py        block measurements that feed the loop model
# =============================================================================

import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

from model.loop import BandTable, LoopParams  # noqa: E402

# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------

F_REF        = 200e6
F_VCO        = 6.4e9
MAX_STEP     = 1 / (F_VCO * 50)          # the loop bench's own step
WINDOW       = (0.35, 0.80)
WINDOW_MID   = 0.575
TABLE_POINTS = np.round(np.arange(0.30, 0.851, 0.05), 3)
FIT_HALF     = 0.03                      # VCTRL either side of a table point
RAMP_FROM    = 0.15
RAMP_TO      = 1.00
RAMP_HOLD    = 2e-9                      # at RAMP_FROM before each ramp
RAMP_TIME    = 13e-9                     # each way, up then down
RAMP_TAIL    = 1e-9                      # VCTRL catching up after the ramp
RAMP_SOURCE  = 1e3                       # VCTRL drive, keeps the filter's ripple
LEAST_SWING  = 0.3                       # tank amplitude, differential peak
PUMP_POINTS  = np.round(np.arange(0.35, 0.801, 0.05), 3)
LOAD_POINTS  = (0.35, WINDOW_MID, 0.80)
LOAD_STEP    = 0.02
LOAD_WAIT    = 70e-9                     # power-up to the first step
LOAD_MOVE    = 20e-9                     # next point to its step
LOAD_AFTER   = 4e-9                      # step to the next move
LOAD_DRIFT   = 5e-9                      # drift fit before the step
KICK         = 2e-3
SUPPLY_RISE  = 1e-9                      # VDD and EN from zero, as at power-up
KICK_AT      = SUPPLY_RISE + 0.2e-9
C_LOAD       = 100e-15                   # CLKOUT load
HOLD_OFFSET  = 0.05                      # VCTRL pulled this far off the hold tap
PUSH_STEP    = 0.03                      # supply either side of the corner's own

# settling of the oscillator group, from runs at tt, 1.2 and 1.14 V
SETTLE_POWER = 50e-9                     # power-up to bias and tank settled
SETTLE_BIT2  = 20e-9                     # band switch moving bit 2
SETTLE_BIT1  = 12e-9                     # band switch moving bit 1, not bit 2
SETTLE_BIT0  = 5e-9                      # band switch of bit 0 alone
SETTLE_STEP  = 12e-9                     # VCTRL step
SETTLE_PUSH  = 20e-9                     # supply step
HELD_WINDOW  = 2e-9                      # frequency of a held point
HELD_DRIFT   = 2e6                       # between the halves of that window
REACH_MARGIN = 10e6                      # window end this near F_VCO is ramped
GUESS_KVCO   = 750e6                     # Hz/V, picks the bands ramped at once
SESSION_END  = 2e-6                      # tran stop, never reached


class BenchError(RuntimeError):
    pass


@dataclass
class Blocks:
    params: LoopParams
    table: BandTable
    icp_up_a: dict                       # code -> currents at PUMP_POINTS
    icp_dn_a: dict
    load_f: list                         # (VCTRL, capacitance beside the filter)
    r_ohm: float
    c1_f: float
    c2_drawn_f: float
    n: int
    swing_v: dict                        # band -> least tank amplitude in the ramp
    fb_counts: dict                      # band -> tank cycles in each FB period, or why not
    curves: BandTable = None             # ramped bands only
    held_hz: dict = None                 # band -> [(VCTRL, f)] of its held points
    lock: tuple = None                   # (band, VCTRL) of the pushing run
    pushing_hz_v: float = None


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for model in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = kit / model
        if not path.is_file():
            raise BenchError(f"kit model {path} is missing")
        lines.append(f"osdi {path}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, name, deck):
    return run_side_by_side(folder, {name: deck})[name]


def run_side_by_side(folder, decks):
    """Each deck in its own ngspice at once; every one must finish cleanly."""
    running = []
    for name, deck in decks.items():
        (folder / f"{name}.spice").write_text(deck)
        handle = open(folder / f"{name}.log", "w")
        running.append((name, handle, subprocess.Popen(
            ["ngspice", "-b", f"{name}.spice"], cwd=folder,
            stdout=handle, stderr=subprocess.STDOUT)))
    logs, failed = {}, []
    for name, handle, process in running:
        code = process.wait()
        handle.close()
        logs[name] = (folder / f"{name}.log").read_text(errors="replace")
        if code != 0 or re.search(r"^\s*Error|simulation interrupted|Timestep too small",
                                  logs[name], re.M | re.I):
            failed.append(name)
    if failed:
        raise BenchError(f"ngspice failed in {', '.join(failed)}")
    return logs


# A 1 Tohm shunt on every node lets the operating point converge past the
# dynamic TSPC and detector nodes; it leaks 1 pA at 1 V.
def preamble(title):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".option method=trap abstol=1e-10 vntol=1e-5 rshunt=1e12\n")


def read_columns(path, count):
    """wrdata file of `count` vectors as (x, [y1, y2, ...])."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: unreadable ({error})")
    if data.shape[1] != 2 * count or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: expected {count} finite vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# -----------------------------------------------------------------------------
# Pump current
# -----------------------------------------------------------------------------

# Each switch pair is set by a static level and OUT is a DC source swept over
# the window. The bias network is the real one, so the currents follow the
# corner's supply, temperature and resistors.
def pump_deck(vdd):
    deck = preamble("pump currents into a held VCTRL") + f"""
vdd   vdd  0 {vdd}
ven   en   0 {vdd}
vup   up   0 0
vupb  upb  0 {vdd}
vdn   dn   0 0
vdnb  dnb  0 {vdd}
vicp0 icp0 0 0
vicp1 icp1 0 0
vout  out  0 {WINDOW_MID}
xbias en ibcp ibamp ibvco ibbuf vdd 0 bias
xcp   up upb dn dnb out icp0 icp1 ibcp ibamp vdd 0 cp
.control
"""
    low, high = PUMP_POINTS[0], PUMP_POINTS[-1]
    step = PUMP_POINTS[1] - PUMP_POINTS[0]
    for code in range(4):
        for side in ("up", "dn"):
            on = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}[side]
            deck += (f"alter vup dc={on[0]}\nalter vupb dc={on[1]}\n"
                     f"alter vdn dc={on[2]}\nalter vdnb dc={on[3]}\n"
                     f"alter vicp0 dc={vdd * (code & 1)}\nalter vicp1 dc={vdd * (code >> 1)}\n"
                     f"dc vout {low} {high + step / 2:.4f} {step:.4f}\n"
                     f"wrdata pump_{side}_{code}.data i(vout)\n")
    deck += ".endc\n.end\n"
    return deck


def pump_currents(folder, vdd):
    """Up and down currents of each ICP code at PUMP_POINTS, A, both positive.

    i(vout) flows from the pump into the source's positive end, so the up
    current is +i(vout) and the down current -i(vout).
    """
    run_ngspice(folder, "pump", pump_deck(vdd))
    up, dn = {}, {}
    for code in range(4):
        for side, store, sign in (("up", up, 1.0), ("dn", dn, -1.0)):
            vctrl, (current,) = read_columns(folder / f"pump_{side}_{code}.data", 1)
            if vctrl.size != PUMP_POINTS.size or np.any(np.abs(vctrl - PUMP_POINTS) > 1e-6):
                raise BenchError(f"pump sweep {side} {code} did not cover the window")
            store[code] = sign * current
            if np.any(store[code] <= 1e-6):
                raise BenchError(f"pump {side} current at code {code} is not flowing: {store[code]}")
    return up, dn


# -----------------------------------------------------------------------------
# Tuning curves
# -----------------------------------------------------------------------------

def subckt_nodes(name):
    """Node names used inside one subcircuit of the sign-off netlist."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text(errors="replace")
    found = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise BenchError(f"subcircuit {name} is not in the netlist")
    nodes = set()
    for line in found.group(1).splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0][0].lower() in "xrcml":
            nodes.update(field.lower() for field in fields[1:] if "=" not in field)
    return nodes


# The operating point with divchain, div4 and outmux together does not
# converge at ff from a cold guess. The outmux select and apply latches are
# held at their SEL = 0 and OE = 1 state for the operating point only, where
# the netlist has those nodes. They are free from the first time step on.
def latch_conditions(vdd):
    states = {"c0": 0.0, "c1": 0.0, "c0b": vdd, "c1b": vdd,
              "e2": 0.0, "e2b": vdd, "e4": 0.0, "e4b": vdd, "e8": 0.0, "e8b": vdd,
              "co": vdd, "cob": 0.0, "eo": vdd, "eob": 0.0}
    nodes = subckt_nodes("outmux")
    present = [f"v(xmux.{node})={value}" for node, value in states.items() if node in nodes]
    return f".ic {' '.join(present)}\n" if present else ""


# VCTRL is held at RAMP_FROM, then ramped up past the table and back down.
# The ramp drags the AC-coupled varactor gates along (about 1 ns times the
# ramp rate). Each cycle's VCTRL is therefore referred to the gates of the
# largest part, less their shift from their settled bias, which no DC in the
# gate resistors can move. The three parts' gate resistors and coupling
# capacitors give about the same RC (0.8 to 1.1 ns), so the parts are dragged
# alike. Each table point is the mean of the up and down fits. The filter
# hangs between VCTRL and the ramp source, and the source drives VCTRL
# through 1 kohm, so VCTRL carries the varactors' ripple as it does on the
# filter in the pll. With VCTRL held stiff the tank ran 4 to 8 MHz faster.
def ramp_corners(hold=RAMP_HOLD):
    """(time, VCTRL) corners of one ramp from its start, and its length."""
    top = hold + RAMP_TIME
    bottom = top + RAMP_TIME
    stop = bottom + RAMP_TAIL
    return [(0.0, RAMP_FROM), (hold, RAMP_FROM), (top, RAMP_TO),
            (bottom, RAMP_FROM), (stop, RAMP_FROM)], stop


# A DC operating point of the cross-coupled pair at full supply need not
# converge (tt at 1.14 V fails gmin and source stepping, and the transient's
# own operating point stops on a time step too small). Every run that starts
# the oscillator therefore starts unpowered, as the chip does: VDD and EN rise
# from zero, where the operating point is the trivial one, and a kick starts
# the tank once they are up.
def power_up(vdd):
    """VDD and EN sources rising from zero over SUPPLY_RISE."""
    ramp = f"pwl(0 0 {SUPPLY_RISE:.4e} {vdd})"
    return f"vdd  vdd 0 {ramp}\nven  en  0 {ramp}\n"


def oscillator_group(filter_ground="0"):
    """Band-fixed oscillator with its filter, dividers and output mux, loaded
    as in the pll and started by a short kick on TP."""
    return f"""xbias en ibcp ibamp ibvco ibbuf vdd 0 bias
xlpf  vctrl {filter_ground} lpf
xvco  tp tn vctrl b0 b1 b2 ibvco vdd 0 vco
xcoil tp tn 0 coil
xdiv  tp tn d2 d4 d8 vdd 0 divchain
xdiv4 d8 fb vdd 0 div4
xmux  d2 d4 d8 0 0 vdd out vdd 0 outmux
cout  out 0 {C_LOAD}
cwvctrl vctrl 0 8f
cwtp tp 0 6f
cwtn tn 0 6f
cwd2 d2 0 4f
cwd4 d4 0 4f
cwd8 d8 0 6f
cwfb fb 0 6f
ikick 0 tp pulse(0 {KICK} {KICK_AT:.4e} 10p 10p 20p)
"""


def gate_nodes():
    """The varactor gate nodes inside the vco, which the tuning runs read."""
    nodes = {"gp", "gn"}
    if not nodes <= subckt_nodes("vco"):
        raise BenchError("the vco has no varactor gate nodes gp and gn")
    return "(v(xvco.gp)+v(xvco.gn))/2"


def cycle_means(t, y, rises):
    """Mean of y over each tank cycle between successive rises."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    return np.diff(np.interp(rises, t, area)) / np.diff(rises)


def tuning_curve(t, vd, vctrl, gate, reference):
    """f at each table point, the mean of local linear fits of cycle
    frequency on the cycle's gate-referred VCTRL over the up and the down
    ramp. t spans one ramp, gate is the mean of the two varactor gates and
    reference their settled bias.

    Returns (frequencies, least differential peak over the ramp).
    """
    rises = measure.crossings(t, vd, 0.0, "rise")
    if rises.size < 20:
        raise BenchError(f"tank made {rises.size} cycles in the ramp")
    f_cycle = 1.0 / np.diff(rises)
    v_cycle = cycle_means(t, vctrl - (gate - reference), rises)
    peaks = [np.max(np.abs(vd[(t >= a) & (t < b)])) for a, b in zip(rises[:-1], rises[1:])]
    swing = float(min(peaks))
    if swing < LEAST_SWING:
        raise BenchError(f"tank amplitude fell to {swing:.3f} V during the ramp")
    # VCTRL lags the source through 1 kohm, so the turn is taken from VCTRL
    rising = np.arange(v_cycle.size) <= np.argmax(v_cycle)
    frequencies = []
    for point in TABLE_POINTS:
        offsets = []
        for way in (rising, ~rising):
            near = way & (np.abs(v_cycle - point) <= FIT_HALF)
            if np.count_nonzero(near) < 4:
                raise BenchError(f"{np.count_nonzero(near)} cycles near VCTRL {point}")
            slope, offset = np.polyfit(v_cycle[near] - point, f_cycle[near], 1)
            offsets.append(offset)
        frequencies.append(np.mean(offsets))
    return np.array(frequencies), swing


def held_point(t, vd, gate, start, stop):
    """(f, mean gate) of a held tank over [start, stop].

    The two halves of the window must agree within HELD_DRIFT, so a point
    still settling fails rather than give a figure.
    """
    rises = measure.crossings(t, vd, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    inside = (t >= start) & (t <= stop)
    if rises.size < 9 or float(np.max(np.abs(vd[inside]))) < LEAST_SWING:
        raise BenchError(f"the tank is not running at {start * 1e9:.1f} ns")
    half = rises.size // 2
    first = half / (rises[half] - rises[0])
    second = (rises.size - 1 - half) / (rises[-1] - rises[half])
    print(f"held at {start * 1e9:.1f} ns: {(first + second) / 2e9:.5f} GHz, halves "
          f"{(second - first) / 1e6:+.3f} MHz apart", file=sys.stderr)
    if abs(second - first) > HELD_DRIFT:
        raise BenchError(f"the tank drifts {(second - first) / 1e6:.2f} MHz within its "
                         f"held window at {start * 1e9:.1f} ns")
    frequency = (rises.size - 1) / (rises[-1] - rises[0])
    return float(frequency), float(np.mean(cycle_means(t, gate, rises)))


def divide_counts(t, vd, fb, vdd):
    """Tank cycles in each FB period, from its length over the mean tank period.

    Counting tank edges between FB edges would not do, because the divider's
    delay drifts against the tank while VCTRL ramps. The delay also settles
    over the first FB periods after start (0.35 of a tank cycle at slow), so
    the count is accepted within 0.4 of a whole number. A divider that drops
    or adds a pulse is a whole cycle off.
    """
    tank = measure.crossings(t, vd, 0.0, "rise")
    edges = measure.crossings(t, fb, vdd / 2, "rise")
    edges = edges[edges > 1e-9]
    if edges.size < 2:
        raise BenchError(f"FB rose {edges.size} times, need 2")
    counts = []
    for a, b in zip(edges[:-1], edges[1:]):
        inside = tank[(tank >= a) & (tank <= b)]
        cycles = (b - a) * (inside.size - 1) / (inside[-1] - inside[0])
        if abs(cycles - round(cycles)) > 0.4:
            raise BenchError(f"an FB period holds {cycles:.2f} tank cycles")
        counts.append(int(round(cycles)))
    return counts


# -----------------------------------------------------------------------------
# Oscillator session
# -----------------------------------------------------------------------------

class Session:
    """One ngspice in pipe mode, run from breakpoint to breakpoint, with its
    PWL sources extended ahead of the run."""

    def __init__(self, folder, name, deck, sources, vectors):
        self.folder = Path(folder)
        self.name = name
        self.vectors = vectors
        self.points = {source: list(points) for source, points in sources.items()}
        self.changed = set()
        self.now = 0.0
        self.stops = 0
        (self.folder / f"{name}.spice").write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", f"{name}.spice"], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=self.log,
                                        stderr=subprocess.STDOUT, text=True)

    def level(self, source):
        return self.points[source][-1][1]

    def move(self, source, value, at, edge=50e-12):
        if abs(value - self.level(source)) > 1e-9:
            self.points[source] += [(at, self.level(source)), (at + edge, value)]
            self.changed.add(source)

    def shape(self, source, corners):
        self.points[source] += corners
        self.changed.add(source)

    def run(self, until):
        """Run on to `until`; returns (t, vectors) from the start."""
        commands = []
        for source in sorted(self.changed):
            values = " ".join(f"{t:.6e} {v:.6f}" for t, v in self.points[source])
            commands.append(f"alter @{source}[pwl] = [ {values} ]")
        self.changed.clear()
        if self.stops:
            commands.append("delete all")
        commands.append(f"stop when time > {until:.9e}")
        commands.append("resume" if self.stops else
                        f"tran {MAX_STEP} {SESSION_END:.4e} 0 {MAX_STEP}")
        self.stops += 1
        data = self.folder / f"{self.name}.data"
        done = self.folder / f"{self.name}.done"
        done.unlink(missing_ok=True)
        commands += [f"wrdata {data.name} {' '.join(self.vectors)}", f"shell touch {done.name}"]
        try:
            self.process.stdin.write("\n".join(commands) + "\n")
            self.process.stdin.flush()
        except OSError:
            raise BenchError(f"{self.name}: ngspice ended early")
        while not done.exists():
            if self.process.poll() is not None:
                raise BenchError(f"{self.name}: ngspice ended before {until * 1e9:.1f} ns")
            time.sleep(0.05)
        values = np.array(data.read_text().split(), dtype=float)
        width = 2 * len(self.vectors)
        if values.size % width or not np.all(np.isfinite(values)):
            raise BenchError(f"{self.name}: unreadable data at {until * 1e9:.1f} ns")
        values = values.reshape(-1, width)
        if values[-1, 0] < until - 1e-12:
            raise BenchError(f"{self.name}: the run stopped at {values[-1, 0] * 1e9:.2f} ns")
        self.now = until + 2 * MAX_STEP
        return values[:, 0], [values[:, 2 * k + 1] for k in range(len(self.vectors))]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except OSError:
                pass
        code = self.process.wait()
        self.log.close()
        log = (self.folder / f"{self.name}.log").read_text(errors="replace")
        if code != 0 or re.search(r"^\s*Error|Timestep too small", log, re.M | re.I):
            raise BenchError(f"ngspice failed in {self.name}")


def band_levels(vdd, band):
    return {f"vb{k}": vdd * ((band >> k) & 1) for k in range(3)}


# Bit 2 switches the largest bank capacitors, whose nodes are pulled through
# 50 kohm and a 0.3 um pull-down, so it settles slowest.
def switch_settle(old, new):
    moved = old ^ new
    return SETTLE_BIT2 if moved & 4 else SETTLE_BIT1 if moved & 2 else SETTLE_BIT0


# The session starts unpowered: VDD and EN rise from zero with VCTRL at its
# first held value. At tt the tank grows from about 16 ns on, once the bias
# is up, whatever the kick, and the bias and amplitude take some 40 ns more
# (at 1.14 V) to settle within a few MHz, so the first held window follows
# SETTLE_POWER. Band switches
# and VCTRL steps are held as the SETTLE_ times say before any window, and a
# ramp starts RAMP_HOLD after its step, since its gate reference takes up
# the drag. The gate reference is the gate bias of the latest held window.
def tune_session(folder, vdd, band, vctrl):
    deck = preamble("oscillator group, band, VCTRL and supply stepped") + f"""{power_up(vdd)}
vb0  b0  0 pwl(0 {band_levels(vdd, band)['vb0']})
vb1  b1  0 pwl(0 {band_levels(vdd, band)['vb1']})
vb2  b2  0 pwl(0 {band_levels(vdd, band)['vb2']})
vctl src 0 pwl(0 {vctrl})
rsrc src vctrl {RAMP_SOURCE}
{oscillator_group("src")}.end
"""
    sources = {"vdd": [(0.0, 0.0), (SUPPLY_RISE, vdd)], "ven": [(0.0, 0.0), (SUPPLY_RISE, vdd)],
               "vctl": [(0.0, vctrl)]}
    sources.update({name: [(0.0, level)] for name, level in band_levels(vdd, band).items()})
    vectors = ["v(tp)-v(tn)", "v(vctrl)", "v(fb)", gate_nodes()]
    return Session(folder, "tune", deck, sources, vectors)


class Tour:
    """Held points and ramps of one session, band after band."""

    def __init__(self, folder, vdd, band, vctrl):
        self.vdd = vdd
        self.band = band
        self.session = tune_session(folder, vdd, band, vctrl)
        self.ready = SETTLE_POWER
        self.reference = None
        self.curves, self.swings, self.counts, self.held = {}, {}, {}, {}

    def select(self, band, vctrl):
        session = self.session
        at = session.now
        settle = 0.0
        if band != self.band:
            for name, level in band_levels(self.vdd, band).items():
                session.move(name, level, at)
            settle = switch_settle(self.band, band)
            self.band = band
        if abs(vctrl - session.level("vctl")) > 1e-6:
            session.move("vctl", vctrl, at)
            settle = max(settle, SETTLE_STEP)
        self.ready = max(self.ready, at + settle)

    def hold(self, band, vctrl):
        """f of the band held at VCTRL, and the gate bias seen there."""
        self.select(band, vctrl)
        start = self.ready
        t, (vd, _, _, gate) = self.session.run(start + HELD_WINDOW)
        frequency, self.reference = held_point(t, vd, gate, start, start + HELD_WINDOW)
        self.held.setdefault(band, []).append((float(vctrl), frequency))
        self.ready = self.session.now
        return frequency

    def ramp(self, band):
        """Tuning curve of the band, from a ramp started now."""
        if self.reference is None:
            self.hold(band, RAMP_FROM)
            self.held.pop(band)
        session = self.session
        start = session.now
        wait = RAMP_HOLD
        if band != self.band:
            for name, level in band_levels(self.vdd, band).items():
                session.move(name, level, start)
            wait = max(wait, switch_settle(self.band, band))
            self.band = band
        corners, length = ramp_corners(wait)
        session.shape("vctl", [(start, session.level("vctl")), (start + 50e-12, RAMP_FROM)]
                      + [(start + t, v) for t, v in corners[1:]])
        t, (vd, vctrl, fb, gate) = session.run(start + length)
        keep = t >= start + wait - 0.3e-9
        frequencies, self.swings[band] = tuning_curve(t[keep], vd[keep], vctrl[keep], gate[keep],
                                                      self.reference)
        self.curves[band] = frequencies
        try:
            self.counts[band] = divide_counts(t[keep], vd[keep], fb[keep], self.vdd)
        except BenchError as error:
            self.counts[band] = str(error)
        self.ready = session.now
        return frequencies

    def push(self, band, vctrl, supply):
        """f of the band held at VCTRL with VDD and EN stepped to `supply`."""
        self.select(band, vctrl)
        session = self.session
        for name in ("vdd", "ven"):
            session.move(name, supply, session.now)
        self.ready = max(self.ready, session.now + SETTLE_PUSH)
        start = self.ready
        t, (vd, _, _, gate) = session.run(start + HELD_WINDOW)
        frequency, _ = held_point(t, vd, gate, start, start + HELD_WINDOW)
        self.ready = session.now
        return frequency


def reaches(frequency, vctrl):
    """Whether a held point at a window end leaves F_VCO within the band's reach."""
    if vctrl <= WINDOW[0]:
        return frequency <= F_VCO + REACH_MARGIN
    return frequency >= F_VCO - REACH_MARGIN


def nearest_band(curves):
    """The ramped band that runs nearest F_VCO at mid-window, as the search picks it."""
    return min(curves, key=lambda b: abs(np.interp(WINDOW_MID, TABLE_POINTS, curves[b]) - F_VCO))


def lock_point(curves):
    band = nearest_band(curves)
    table = BandTable([(band, float(v), float(f)) for v, f in zip(TABLE_POINTS, curves[band])])
    return band, float(table.lock_voltage(band, F_VCO, near=WINDOW_MID))


def tuning(folder, vdd, bands=None, vhold=None, push=False):
    """Tuning curves, held points, N and the pushing at the lock point.

    With `bands` given, each of those bands is ramped and nothing else is
    run. Otherwise every band is held at the hold voltage, as the band
    search counts it. A band within GUESS_KVCO of F_VCO over the window is
    ramped; any other band is held at the window end towards F_VCO as well,
    and ramped when that point comes within REACH_MARGIN of F_VCO. Every band
    that reaches F_VCO inside the window is therefore ramped, and every other
    band has two held points in the table.
    """
    plan = list(bands) if bands is not None else list(range(8))
    first_vctrl = RAMP_FROM if bands is not None else vhold
    tour = Tour(folder, vdd, plan[0], first_vctrl)
    try:
        for band in plan:
            if bands is not None:
                tour.ramp(band)
                continue
            frequency = tour.hold(band, vhold)
            offset = frequency - F_VCO
            if -(WINDOW[1] - vhold) * GUESS_KVCO <= offset <= (vhold - WINDOW[0]) * GUESS_KVCO:
                tour.ramp(band)
                continue
            end = WINDOW[0] if offset > 0 else WINDOW[1]
            if reaches(tour.hold(band, end), end):
                tour.ramp(band)
        pushing = lock = None
        if push:
            lock = lock_point(tour.curves)
            low = tour.push(*lock, vdd - PUSH_STEP)
            high = tour.push(*lock, vdd + PUSH_STEP)
            pushing = (high - low) / (2 * PUSH_STEP)
    finally:
        tour.session.close()
    return tour, lock, pushing


def band_table(tour):
    """Table of every band, N from the band nearest F_VCO, and the ramped curves.

    N is read on the band that runs nearest 6.4 GHz at mid-window, where the
    loop locks, and every FB period there must hold the same count. The other
    bands' counts are kept for the log only, since the dividers need not
    work at the top of band 0. A band that was not ramped enters the table
    with its held points.
    """
    if not tour.curves:
        raise BenchError("no band was ramped")
    rows = [(band, float(v), float(f)) for band, frequencies in tour.curves.items()
            for v, f in zip(TABLE_POINTS, frequencies)]
    curves = BandTable(rows)
    for band, points in tour.held.items():
        if band not in tour.curves:
            rows += [(band, v, f) for v, f in points]
    nearest = nearest_band(tour.curves)
    counts = tour.counts[nearest]
    if isinstance(counts, str):
        raise BenchError(f"band {nearest}: {counts}")
    if len(set(counts)) != 1:
        raise BenchError(f"band {nearest} FB periods hold {counts} tank cycles")
    return BandTable(rows), curves, counts[0]


# -----------------------------------------------------------------------------
# VCTRL node load
# -----------------------------------------------------------------------------

# The charge through the VCTRL source is read at the same tank phase before
# and after a 20 mV step, because the varactors' own ripple charge is many
# times the charge sought. The start-up tail and a steady leakage (18 nA at
# fast, 0.35 V) still move the charge, so the drift fitted over the 5 ns
# before each step is taken off.
def load_steps():
    """(point, start, step, step time) of each load point, and the run's stop."""
    steps, at = [], LOAD_WAIT
    for point in LOAD_POINTS:
        step = LOAD_STEP if point < 0.7 else -LOAD_STEP
        start = point - step / 2 if 0.4 < point < 0.7 else point
        steps.append((point, start, step, at))
        at += LOAD_AFTER + LOAD_MOVE
    return steps, steps[-1][3] + LOAD_AFTER


# One run from power-up: VDD and EN rise from zero with VCTRL at the first
# point, whose step comes LOAD_WAIT later. Each later point is reached by a
# move LOAD_MOVE before its step. With the first step 40 ns after power-up
# the bias was still settling at slow and the 0.35 V load read 18 % high.
def load_deck(vdd):
    steps, stop = load_steps()
    corners = [(0.0, steps[0][1])]
    for index, (point, start, step, at) in enumerate(steps):
        if index:
            move = at - LOAD_MOVE
            corners += [(move, corners[-1][1]), (move + 1e-9, start)]
        corners += [(at, start), (at + 2e-9, start + step)]
    ramp = " ".join(f"{t:.4e} {v:.4f}" for t, v in corners)
    return preamble("VCTRL node load, oscillator running") + f"""{power_up(vdd)}
vb0   b0   0 {vdd}
vb1   b1   0 {vdd}
vb2   b2   0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}
xbias en ibcp ibamp ibvco ibbuf vdd 0 bias
xcp   0 vdd 0 vdd vctrl icp0 icp1 ibcp ibamp vdd 0 cp
xvh   vctrl 0 vdd 0 vhold
xvco  tp tn vctrl b0 b1 b2 ibvco vdd 0 vco
xcoil tp tn 0 coil
xbuf  tp tn ck ckb vdd 0 vcobuf
xtspc ck d2 vdd 0 tspc_div2
cwvctrl vctrl 0 8f
cwtp    tp    0 6f
cwtn    tn    0 6f
vramp src  0 pwl({ramp})
vam   src  vctrl 0
ikick 0 tp pulse(0 {KICK} {KICK_AT:.4e} 10p 10p 20p)
.control
tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}
let q = integ(i(vam))
let vd = v(tp) - v(tn)
wrdata load.data q vd
rusage all
.endc
.end
"""


def step_capacitance(t, q, vd, step, at=LOAD_WAIT):
    """Load on VCTRL, F, from the step's charge through the source less the drift.

    The step starts at `at`. The charge is read at the last tank rise before
    the step and at the last rise of the 2.5 to 4 ns after its start. The
    drift is the slope of a line through the charge at the tank rises of the
    LOAD_DRIFT before the step.
    """
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(vd))):
        raise BenchError("load run is not finite")
    rises = measure.crossings(t, vd, 0.0, "rise")
    held = rises[(rises >= at - LOAD_DRIFT) & (rises <= at)]
    after = rises[(rises >= at + 2.5e-9) & (rises <= at + 4e-9)]
    if held.size < 8 or after.size == 0:
        raise BenchError("tank not running in the load run")
    drift = np.polyfit(held - held[-1], np.interp(held, t, q), 1)[0]
    charge = np.interp(after[-1], t, q) - np.interp(held[-1], t, q)
    return (charge - drift * (after[-1] - held[-1])) / step


def vctrl_load(folder, vdd):
    """(VCTRL, capacitance on VCTRL beside the filter) at LOAD_POINTS, F."""
    run_ngspice(folder, "load", load_deck(vdd))
    t, (q, vd) = read_columns(folder / "load.data", 2)
    loads = []
    for point, _, step, at in load_steps()[0]:
        try:
            capacitance = step_capacitance(t, q, vd, step, at)
        except BenchError as error:
            raise BenchError(f"{error} at {point} V")
        if not 0 < capacitance < 20e-12:
            raise BenchError(f"VCTRL load {capacitance:.3e} F at {point} V is not plausible")
        loads.append((float(point), float(capacitance)))
    return loads


# -----------------------------------------------------------------------------
# Filter
# -----------------------------------------------------------------------------

def filter_deck(vdd):
    return preamble("loop filter admittance") + f"""
vs   vctrl 0 dc {WINDOW_MID} ac 1
xlpf vctrl 0 lpf
.control
ac dec 20 1k 10g
wrdata filter.data real(i(vs)) imag(i(vs))
.endc
.end
"""


def fit_filter(f, admittance):
    """R, C1 and C2 fitted to Y(s) = s C2 + s C1 / (1 + s R C1).

    The fit is held to every point within 1 %, so a filter of another shape
    fails rather than give a loose figure.
    """
    f = np.asarray(f, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if f.size < 6 or f.shape != admittance.shape or not np.all(np.isfinite(admittance)):
        raise BenchError("filter sweep is short or not finite")
    s = 2j * np.pi * f

    def residual(x):
        r, c1, c2 = np.exp(x)
        error = (s * c2 + s * c1 / (1 + s * r * c1) - admittance) / np.abs(admittance)
        return np.concatenate((error.real, error.imag))

    total = float(np.imag(admittance[0]) / (2 * np.pi * f[0]))
    high = float(np.imag(admittance[-1]) / (2 * np.pi * f[-1]))
    conductance = float(np.max(np.real(admittance)))
    if not (total > high > 0 and conductance > 0):
        raise BenchError("filter admittance is not that of R and C1 beside C2")
    fit = optimize.least_squares(residual, np.log([1 / conductance, total - high, high]),
                                 xtol=1e-12, ftol=1e-12)
    if np.max(np.abs(residual(fit.x))) > 0.01:
        raise BenchError("the filter does not fit R in series with C1, beside C2, within 1 %")
    r, c1, c2 = np.exp(fit.x)
    return float(r), float(c1), float(c2)


def filter_values(folder, vdd):
    run_ngspice(folder, "filter", filter_deck(vdd))
    f, (real, imag) = read_columns(folder / "filter.data", 2)
    return fit_filter(f, -(real + 1j * imag))


# -----------------------------------------------------------------------------
# Hold source
# -----------------------------------------------------------------------------

def hold_deck(vdd):
    return preamble("vhold open-circuit voltage and resistance") + f"""
vdd   vdd  0 {vdd}
vhl   hold 0 {vdd}
xvh   vctrl hold vdd 0 vhold
rload vctrl 0 1e15
.control
op
let vopen = v(vctrl)
print vopen
.endc
.end
"""


def hold_values(folder, vdd):
    log = run_ngspice(folder, "hold", hold_deck(vdd))
    found = re.search(r"^vopen\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise BenchError("hold run printed no voltage")
    vopen = float(found.group(1))
    deck = preamble("vhold source resistance") + f"""
vdd   vdd  0 {vdd}
vhl   hold 0 {vdd}
vset  vctrl 0 {vopen - HOLD_OFFSET:.5f}
xvh   vctrl hold vdd 0 vhold
.control
op
let ipull = i(vset)
print ipull
.endc
.end
"""
    log = run_ngspice(folder, "hold_r", deck)
    found = re.search(r"^ipull\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found or float(found.group(1)) <= 0:
        raise BenchError("hold run printed no pull current")
    return vopen, HOLD_OFFSET / float(found.group(1))


# -----------------------------------------------------------------------------
# All blocks
# -----------------------------------------------------------------------------

def measure_all(folder, vdd, bands=None, push=False):
    """Blocks of this corner. `bands` ramps just those bands, as the loop bench
    asks; without it every band is held and the bands near F_VCO ramped.
    `push` adds the pushing at the lock point to the same session."""
    folder = Path(folder)
    spiceinit(folder)
    up, dn = pump_currents(folder, vdd)
    r, c1, c2 = filter_values(folder, vdd)
    vhold, rhold = hold_values(folder, vdd)
    loads = vctrl_load(folder, vdd)
    tour, lock, pushing = tuning(folder, vdd, bands, vhold, push)
    table, curves, n = band_table(tour)
    mid_load = float(np.interp(WINDOW_MID, [v for v, _ in loads], [c for _, c in loads]))
    params = LoopParams(
        icp_up_a=[float(np.interp(WINDOW_MID, PUMP_POINTS, up[k])) for k in range(4)],
        icp_dn_a=[float(np.interp(WINDOW_MID, PUMP_POINTS, dn[k])) for k in range(4)],
        r_ohm=r, c1_f=c1, c2_f=c2 + mid_load, n=n, f_ref_hz=F_REF,
        vhold_v=vhold, rhold_ohm=rhold, vdd_v=vdd)
    return Blocks(params, table, up, dn, loads, r, c1, c2, n, tour.swings, tour.counts,
                  curves, tour.held, lock, pushing)


def measure_blocks(folder, vdd, bands=None):
    """LoopParams and BandTable of this corner, for the loop bench."""
    blocks = measure_all(folder, vdd, bands)
    return blocks.params, blocks.table
