# anchorclock

anchorclock is a 6.4 GHz integer-N charge-pump clock synthesizer IP in IHP
SG13G2 CMOS (sg13_lv devices, rppd resistors, cap_cmim capacitors). It
multiplies a 200 MHz reference by 32 and gives the chip one selected clock of
3.2, 1.6 or 0.8 GHz, from 1.2 V ±5 % over −40 to 125 °C. The three
divide-by-2 stages after the LC tank are true-single-phase-clock (TSPC)
flip-flops clocked by a buffered tank. A logic block on a 100 MHz clock
starts the blocks, searches the oscillator's eight bands, detects lock and
loss of lock, and holds the registers. The 3.2 GHz tap is still driven by a
skewed inverter pair; the planned retiming latch, which launches both of its
edges from the same clock edge, is not in the design yet and stands in
`signoff/pending`.

## 1 Block diagram

```
 REF 200 MHz -+-----------> pfd --UP,DN--> cp + cpamp --VCTRL--> vco + coil ==tank==> divchain
              |             ^  ^             ^            |            ^              vcobuf
              |      HOLD --+  |       ICP --+       lpf, vhold       BAND            tspc /2 --D2 3.2 GHz--+
              |                |                                                      tspc /2 --D4 1.6 GHz--+--> outmux --> CLKOUT
              |                +-- FB 200 MHz <-- div4 <-------------- D8 ----------- tspc /2 --D8 0.8 GHz--+     ^ SEL, OE
              v                                    |
            div2 --CLK100--> logic <--FBH-- div2 <-+                   bias (beta-multiplier) feeds every block
                               EN, HOLD, BAND, ICP, SEL, OE, LOCKED; registers
```

Every analog block is one hand-written SPICE subcircuit in `spice/`, and
`spice/pll.spice` is the level above. The logic is synthesisable
SystemVerilog in `rtl/`, the bring-up code is C in `sw/`, and the
phase-domain model is Python in `model/`. The design documents are in
`doc/`: the logic (`logic.rst`), the model (`model.rst`), the band plan
(`band_plan.rst`), the design reviews (`design_review.rst`), the block
benches at the corners and crossings (`crossings.rst`) and the design
failures (`failures.rst`).

## 2 Results

Every figure below comes from one run, the sign-off of `.ci/run` on a clean
clone at commit 05f5987 (`signoff run signoff/anchorclock.toml`), and says
whether it comes from the schematic (transistor netlists with the kit's
junction areas and estimated wire loads) or the model. Nothing is drawn or
extracted yet. Mismatch rows use 12 samples with signoff's seeds and give
mean ±3σ. The table lists the locked rows and the project's own rows.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency | ≤ 6.24 GHz | 5.746 | 5.707 | 5.779 | schematic | met |
| VCO highest frequency | ≥ 6.56 GHz | 7.319 | 7.360 | 7.231 | schematic | met |
| Least band overlap | ≥ 20 % | 63.5 | 54.7 | 69.0 | schematic | met |
| Dead band points at −40 °C, 1.14 V | 0 | 0 | 0 | 0 | schematic | met |
| Reach past 6.4 GHz after −40 ↔ 125 °C, at 1.14 V | ≥ 0 MHz | 86.9 | 101.9 | 83.3 | schematic | met |
| First TSPC highest input | ≥ 7.0 GHz | 8.0 | no range | 10 | schematic | missed at slow |
| First TSPC lowest input | ≤ 5.8 GHz | below 1.0 (bound) | no range | below 1.0 (bound) | schematic | no edge found |
| 3.2 GHz duty, mean ±3σ | 45 to 55 % | 35.7 to 56.1 | no output | 43.5 to 53.2 | schematic | missed |
| div4, div2 and FBH rates, also at 1.14 V, −40 and 125 °C | 200, 100, 100 MHz | exact | exact | exact | schematic | met |
| Narrowest CLKOUT pulse while SEL steps | ≥ 156 ps | 136.8 | none | 150.3 | schematic | missed |
| Static phase error, mean ±3σ | ±80 ps | −28.4 to 59.4 | −61.9 to 73.1 | 9.9 to 33.7 | schematic | met |
| Static phase error, stretch | ±40 ps | 59.4 | 73.1 | 33.7 | schematic | missed at tt, slow |
| Cycle after FB leads by 300 ps or 1 ns, mean ±3σ | ±80 ps | −25.3 to 12.4 | −25.7 to 12.0 | −24.0 to 27.2 | schematic | met |
| VCTRL drift under HOLD | ±5 mV | 0.31 | 0.37 | −0.26 | schematic | met |
| Bias, tank, held VCTRL settled after EN | ≤ 1706 ns | 32, 14, 766 | 49, 40, 953 | 32, 22, 611 | schematic | met |
| Bandwidth over the window | 2.4 to 5.6 MHz | 2.34 to 5.87 | 2.39 to 5.01 | 1.50 to 7.07 | model | missed |
| Phase margin, worst window point | ≥ 55° | 55.2 | 57.4 | 43.4 | model | missed at fast |
| Lock from reset, search included | ≤ 20 µs | 16.15 | 16.15 | 16.15 | model and RTL | met |
| Phase error at the start of the loop run | ≥ 100 ps | 107.8 | 107.9 | 107.6 | schematic | met |
| Lock, spread over the last 20 cycles | ≤ 5 ps | 0.28 | 0.65 | 0.11 | schematic | met |
| Loop's own static phase error | ±80 ps | −1.44 | −4.60 | 7.95 | schematic | met |
| Supply power in lock | ≤ 36 mW | 8.65 | 6.92 | 10.10 | schematic | met |
| Model against transistors after a 300 ps step | ≤ 20 % | 8.73 | 8.24 | 7.72 | both | met |
| Logic bench failures (63 cases) | 0 | 0 | | | RTL, C and model | met |
| Unknown outputs after reset | 0 | 0 | | | RTL | met |

The loop locks at every corner from a VCTRL preset that tuning runs find
after the varactor gates have settled (42 ns runs timed from 30 ns), and
the model follows the transistors within 9 % of a 300 ps step applied in
lock. Bandwidth and phase margin miss because the local KVCO of the bands
that reach 6.4 GHz spans 411 to 1144 MHz/V at tt and 206 to 1318 MHz/V at
fast over the window, more than the 2.33 to 1 that the bandwidth limit
allows. It is low at VCTRL 0.35 V and high near 0.55 to 0.60 V. At each
corner's own lock point the bandwidth is 5.32, 4.25 and 6.44 MHz and the
phase margin 58.2, 61.2 and 53.0°. The band plan (`doc/band_plan.rst`)
gives the varactor change that both need. A varactor in three parts on
replica taps, with an 80:1 tail and C1 of 24 pF, meets both rows in the
model bench at every corner (one model bench run a corner with parameters
from the schematic, bandwidth attempt 7). The transistor loop on it locks
at tt only once its preset comes from tuning runs timed after about
190 ns, its runs exceed the 220,000-step budget, and slow and fast are not
run with that change, so it is not in the design (`doc/attempts/`,
bandwidth attempts 3 to 7). `signoff/pending` lists every missed row with
its figure.

The logic bench runs the RTL in Icarus with the C bring-up code through
ctypes and the model as the loop, on band tables written by
`model/write_cases.py` from model bench runs. `doc/crossings.rst` gives
every block bench at the crossings of the specified ranges.

![Lock transient at tt](doc/lock_transient.png)

The lock plot is drawn by `doc/plot_lock.py` from the tt lock run of the
sign-off run above.

## 3 Use

The commands below run on a fresh machine with the tools of section 4. Each
installs the Python packages it needs first.

```
make test      # builds the bring-up library, synthesises the logic, runs the code tests
make loop      # closed loop on transistors at the typical corner
make model     # phase-domain model with its block measurements at one corner
make logic     # logic bench and reset test
```

`make bench BENCH=vco CORNER=slow` runs one block bench, and `make signoff`
runs the whole sign-off. `make behavioural` closes the loop on the
behavioural stand-ins in `benches/behavioural/`, which no sign-off bench
includes.

## 4 Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus
Verilog, Yosys with `read_slang`, gcc, Python 3 with NumPy, SciPy,
matplotlib, pytest and cocotb, and `signoff`, the sign-off command installed
on the project's machines. `signoff run signoff/anchorclock.toml` runs every
bench at the typical, slow and fast corners and compares each figure with
the locked limits. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`,
which lists each row not met and each part of the specification not built
yet. `.ci/run` installs what it uses, builds the bring-up library and the
logic, runs the tests, runs the sign-off and prints `signoff/pending`.

## 5 Run times

Each closed-loop transistor run is held by count to 220,000 accepted steps.
In the sign-off run above the lock and step runs took 196,304 and 195,946
steps at tt, 190,901 and 190,759 at slow and 181,051 and 181,097 at fast,
with 2,500 to 3,040 CPU seconds of analysis each. The loop bench runs its
two runs side by side and took 59 to 64 minutes of wall time a corner there,
with its tuning runs and the model's measurement of its own band. The model
bench took 23 to 24 minutes a corner, most of it in its tuning runs. The
time-outs (110 minutes for the loop bench, 42 for the model bench) leave
room for a machine 1.7 times slower.

The whole CI run (`bash .ci/run` on a clean clone with no HOME, at commit
05f5987) took 118 minutes of wall time and 694 CPU minutes on this
machine's 8 cores, against an aim of 30 minutes. For its first 33 minutes
three other simulations shared the machine, and at a low priority after
that. It ended in SIGNOFF OPEN: every failing item stands in
`signoff/pending`. The pfdcp bench took 1 to 4 minutes a mismatch sample.
A second CI run at commit fe54fb9, whose circuits, benches and code are
those of f490bdc, gave the same figures and ended in SIGNOFF OPEN after 115
minutes of wall time and 716 CPU minutes.
