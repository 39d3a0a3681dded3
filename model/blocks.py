# =============================================================================
# blocks.py        block measurements that feed the loop model
# =============================================================================

import os
import re
import subprocess
import sys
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
RAMP_START   = 5e-9                      # tank amplitude settled
RAMP_TIME    = 13e-9                     # each way, up then down
RAMP_TAIL    = 1e-9                      # VCTRL catching up after the ramp
RAMP_SOURCE  = 1e3                       # VCTRL drive, keeps the filter's ripple
TUNE_GROUPS  = 2                         # tuning runs side by side
LEAST_SWING  = 0.3                       # tank amplitude, differential peak
PUMP_POINTS  = np.round(np.arange(0.35, 0.801, 0.05), 3)
LOAD_POINTS  = (0.35, WINDOW_MID, 0.80)
LOAD_STEP    = 0.02
LOAD_WAIT    = 30e-9                     # start-up drift taken off, see load_deck
LOAD_DRIFT   = 5e-9                      # drift fit before the step
KICK         = 2e-3
SUPPLY_RISE  = 1e-9                      # VDD and EN from zero, as at power-up
KICK_AT      = SUPPLY_RISE + 0.2e-9
C_LOAD       = 100e-15                   # CLKOUT load
HOLD_OFFSET  = 0.05                      # VCTRL pulled this far off the hold tap
PUSH_STEP    = 0.03                      # supply either side of the corner's own
PUSH_WINDOW  = 2e-9                      # timed before the end of the run
PUSH_TIME    = 30e-9 + PUSH_WINDOW       # held run, oscillator settled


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


# VCTRL is held below the table until the tank amplitude has settled, then
# ramped up past the table and back down. The ramp drags the AC-coupled
# varactor gates along (about 1 ns times the ramp rate), and the start-up
# pulls them down for some 20 ns. Each cycle's VCTRL is therefore referred
# to the gates of the largest part, less their shift from their operating
# point, which is their settled bias because no DC flows in the gate
# resistors. The three parts' gate resistors and coupling capacitors give
# about the same RC (0.8 to 1.1 ns), so the parts are dragged alike. A ramp
# started at 30 ns, after the gates have settled, costs about 6.5 CPU
# minutes more a corner. Each table point is still the mean of the up and
# down fits. The filter hangs between VCTRL and the ramp source, and the
# source drives VCTRL through 1 kohm, so VCTRL carries the varactors' ripple
# as it does on the filter in the pll. With VCTRL held stiff the tank ran 4
# to 8 MHz faster.
def ramp_corners():
    """(time, VCTRL) corners of the tuning ramp, and its stop time."""
    top = RAMP_START + RAMP_TIME
    bottom = top + RAMP_TIME
    stop = bottom + RAMP_TAIL
    return [(0.0, RAMP_FROM), (RAMP_START, RAMP_FROM), (top, RAMP_TO),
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


def tune_deck(vdd, bands):
    corners, stop = ramp_corners()
    gate = gate_nodes()
    ramp = " ".join(f"{t:.4e} {v}" for t, v in corners)
    deck = preamble("tuning curves at the loop's step and loads") + f"""
.param band=0
vdd  vdd 0 {vdd}
ven  en  0 {vdd}
vb0  b0  0 {{ {vdd}*(band - 2*floor(band/2)) }}
vb1  b1  0 {{ {vdd}*(floor(band/2) - 2*floor(band/4)) }}
vb2  b2  0 {{ {vdd}*floor(band/4) }}
vctl src 0 pwl({ramp})
rsrc src vctrl {RAMP_SOURCE}
{oscillator_group("src")}{latch_conditions(vdd)}.control
"""
    for band in bands:
        deck += (f"alterparam band={band}\nreset\n"
                 f"tran {MAX_STEP} {stop:.4e} 0 {MAX_STEP}\n"
                 f"wrdata tune_{band}.data v(tp)-v(tn) v(vctrl) v(fb) {gate}\n")
    deck += "rusage all\n.endc\n.end\n"
    return deck


def cycle_means(t, y, rises):
    """Mean of y over each tank cycle between successive rises."""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))))
    return np.diff(np.interp(rises, t, area)) / np.diff(rises)


def tuning_curve(t, vd, vctrl, gate):
    """f at each table point, the mean of local linear fits of cycle
    frequency on the cycle's gate-referred VCTRL over the up and the down
    ramp. gate is the mean of the two varactor gates, its first sample being
    the operating point.

    Returns (frequencies, least differential peak over the ramp).
    """
    rises = measure.crossings(t, vd, 0.0, "rise")
    rises = rises[rises >= RAMP_START - 0.3e-9]
    if rises.size < 20:
        raise BenchError(f"tank made {rises.size} cycles in the ramp")
    f_cycle = 1.0 / np.diff(rises)
    v_cycle = cycle_means(t, vctrl - (gate - gate[0]), rises)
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


def band_table(folder, vdd, bands=range(8)):
    """Table of the bands, least swings, and N from the band nearest F_VCO.

    N is read on the band that runs nearest 6.4 GHz at mid-window, where the
    loop locks, and every FB period there must hold the same count. The other
    bands' counts are kept for the log only, since the dividers need not
    work at the top of band 0.
    """
    bands = list(bands)
    groups = [bands[k::TUNE_GROUPS] for k in range(min(TUNE_GROUPS, len(bands)))]
    run_side_by_side(folder, {f"tune_{k}": tune_deck(vdd, group)
                              for k, group in enumerate(groups)})
    rows, swings, counts, middles = [], {}, {}, {}
    for band in bands:
        t, (vd, vctrl, fb, gate) = read_columns(folder / f"tune_{band}.data", 4)
        frequencies, swings[band] = tuning_curve(t, vd, vctrl, gate)
        rows += [(band, float(v), float(f)) for v, f in zip(TABLE_POINTS, frequencies)]
        try:
            counts[band] = divide_counts(t, vd, fb, vdd)
        except BenchError as error:
            counts[band] = str(error)
        middles[band] = abs(np.interp(WINDOW_MID, TABLE_POINTS, frequencies) - F_VCO)
    nearest = min(middles, key=middles.get)
    if isinstance(counts[nearest], str):
        raise BenchError(f"band {nearest}: {counts[nearest]}")
    if len(set(counts[nearest])) != 1:
        raise BenchError(f"band {nearest} FB periods hold {counts[nearest]} tank cycles")
    return BandTable(rows), swings, counts[nearest][0], counts


# -----------------------------------------------------------------------------
# VCTRL node load
# -----------------------------------------------------------------------------

# The charge through the VCTRL source is read at the same tank phase before
# and after a 20 mV step, because the varactors' own ripple charge is many
# times the charge sought. At 30 ns the start-up tail and a steady leakage
# (18 nA at fast, 0.35 V) still move the charge, so the drift fitted over
# the 5 ns before the step is taken off. This keeps the load within 0.8 %
# of a 50 ns hold at every corner and at ss, -40 C (netlist at 75b135a),
# where 25 ns was 1.7 % off.
def load_deck(vdd):
    deck = preamble("VCTRL node load, oscillator running") + f"""
.param vstart=0.35 vstep=0.02
vdd   vdd  0 {vdd}
ven   en   0 {vdd}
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
vramp src  0 pwl(0 {{vstart}} {LOAD_WAIT:.4e} {{vstart}} {LOAD_WAIT + 2e-9:.4e} {{vstart+vstep}})
vam   src  vctrl 0
.ic v(tp)={vdd / 2 + 0.1} v(tn)={vdd / 2 - 0.1}
.control
"""
    for index, point in enumerate(LOAD_POINTS):
        step = LOAD_STEP if point < 0.7 else -LOAD_STEP
        start = point - step / 2 if 0.4 < point < 0.7 else point
        deck += f"""alterparam vstart={start:.4f}
alterparam vstep={step:.4f}
reset
tran {MAX_STEP} {LOAD_WAIT + 4e-9:.4e} 0 {MAX_STEP}
let q = integ(i(vam))
let vd = v(tp) - v(tn)
wrdata load_{index}.data q vd
"""
    deck += ".endc\n.end\n"
    return deck


def step_capacitance(t, q, vd, step):
    """Load on VCTRL, F, from the step's charge through the source less the drift.

    The charge is read at the last tank rise before the step and at the last
    rise of the 2.5 to 4 ns after its start. The drift is the slope of a line
    through the charge at the tank rises of the LOAD_DRIFT before the step.
    """
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(vd))):
        raise BenchError("load run is not finite")
    rises = measure.crossings(t, vd, 0.0, "rise")
    held = rises[(rises >= LOAD_WAIT - LOAD_DRIFT) & (rises <= LOAD_WAIT)]
    after = rises[(rises >= LOAD_WAIT + 2.5e-9) & (rises <= LOAD_WAIT + 4e-9)]
    if held.size < 8 or after.size == 0:
        raise BenchError("tank not running in the load run")
    drift = np.polyfit(held - held[-1], np.interp(held, t, q), 1)[0]
    charge = np.interp(after[-1], t, q) - np.interp(held[-1], t, q)
    return (charge - drift * (after[-1] - held[-1])) / step


def vctrl_load(folder, vdd):
    """(VCTRL, capacitance on VCTRL beside the filter) at LOAD_POINTS, F."""
    run_ngspice(folder, "load", load_deck(vdd))
    loads = []
    for index, point in enumerate(LOAD_POINTS):
        step = LOAD_STEP if point < 0.7 else -LOAD_STEP
        t, (q, vd) = read_columns(folder / f"load_{index}.data", 2)
        try:
            capacitance = step_capacitance(t, q, vd, step)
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
# Supply pushing
# -----------------------------------------------------------------------------

def push_deck(supply, band, vctrl, name):
    deck = preamble("oscillator at a held VCTRL, supply off its corner") + f"""
vdd  vdd 0 {supply}
ven  en  0 {supply}
vb0  b0  0 {supply * (band & 1)}
vb1  b1  0 {supply * ((band >> 1) & 1)}
vb2  b2  0 {supply * (band >> 2)}
vctl src 0 {vctrl}
rsrc src vctrl {RAMP_SOURCE}
{oscillator_group("src")}{latch_conditions(supply)}.control
tran {MAX_STEP} {PUSH_TIME} 0 {MAX_STEP}
wrdata {name}.data v(tp)-v(tn)
rusage all
.endc
.end
"""
    return deck


def held_frequency(t, vd):
    """Tank frequency over whole cycles in the last PUSH_WINDOW of a held run."""
    stop = float(t[-1])
    tail = np.abs(vd[t >= stop - PUSH_WINDOW])
    if tail.size == 0 or float(np.max(tail)) < LEAST_SWING:
        raise BenchError("the tank is not running at the end of the held run")
    try:
        return measure.frequency(t, vd, 0.0, start=stop - PUSH_WINDOW, stop=stop,
                                 least_cycles=8)
    except measure.MeasureError as error:
        raise BenchError(f"held run: {error}")


def pushing(folder, vdd, band, vctrl):
    """df/dVDD at a held VCTRL, Hz/V, from runs PUSH_STEP either side of vdd."""
    folder = Path(folder)
    names = {"push_low": vdd - PUSH_STEP, "push_high": vdd + PUSH_STEP}
    run_side_by_side(folder, {name: push_deck(supply, band, vctrl, name)
                              for name, supply in names.items()})
    frequencies = {}
    for name in names:
        t, (vd,) = read_columns(folder / f"{name}.data", 1)
        frequencies[name] = held_frequency(t, vd)
    return (frequencies["push_high"] - frequencies["push_low"]) / (2 * PUSH_STEP)


# -----------------------------------------------------------------------------
# All blocks
# -----------------------------------------------------------------------------

def measure_all(folder, vdd, bands=range(8)):
    folder = Path(folder)
    spiceinit(folder)
    up, dn = pump_currents(folder, vdd)
    r, c1, c2 = filter_values(folder, vdd)
    vhold, rhold = hold_values(folder, vdd)
    loads = vctrl_load(folder, vdd)
    table, swings, n, counts = band_table(folder, vdd, bands)
    mid_load = float(np.interp(WINDOW_MID, [v for v, _ in loads], [c for _, c in loads]))
    params = LoopParams(
        icp_up_a=[float(np.interp(WINDOW_MID, PUMP_POINTS, up[k])) for k in range(4)],
        icp_dn_a=[float(np.interp(WINDOW_MID, PUMP_POINTS, dn[k])) for k in range(4)],
        r_ohm=r, c1_f=c1, c2_f=c2 + mid_load, n=n, f_ref_hz=F_REF,
        vhold_v=vhold, rhold_ohm=rhold, vdd_v=vdd)
    return Blocks(params, table, up, dn, loads, r, c1, c2, n, swings, counts)


def measure_blocks(folder, vdd, bands=range(8)):
    """LoopParams and BandTable of this corner, for the loop bench."""
    blocks = measure_all(folder, vdd, bands)
    return blocks.params, blocks.table
