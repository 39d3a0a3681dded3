# anchorclock

anchorclock is a 6.4 GHz integer-N charge-pump clock synthesizer IP in IHP
SG13G2 CMOS (sg13_lv devices, rppd resistors, cap_cmim capacitors). It
multiplies a 200 MHz reference by 32 and gives the chip one selected clock of
3.2, 1.6 or 0.8 GHz, from 1.2 V ±5 % over −40 to 125 °C. The three
divide-by-2 stages after the LC tank are true-single-phase-clock (TSPC)
flip-flops clocked by a buffered tank. The oscillator tunes with a
three-part MOS varactor whose parts are biased at different points of the
window, which keeps its gain within a ratio of about 1.7 over the window. A
logic block on a 100 MHz clock starts the blocks, searches the oscillator's
eight bands, detects lock on both the feedback count and a transistor phase
flag, detects loss of lock, and holds the registers. The 3.2 GHz tap is
driven by a plain inverter pair; the planned retiming latch, which launches
both of its edges from the same clock edge, is not in the design yet and
stands in `signoff/pending`.

## 1 Block diagram

```
 REF 200 MHz -+-----------> pfd --UP,DN--> cp + cpamp --VCTRL--> vco + coil ==tank==> divchain
              |             ^  ^    |        ^            |            ^              vcobuf
              |      HOLD --+  |    +--> phflag --PHOK--+ lpf, vhold   BAND            tspc /2 --D2 3.2 GHz--+
              |                |                        |                             tspc /2 --D4 1.6 GHz--+--> outmux --> CLKOUT
              |                +-- FB 200 MHz <-- div4 <-------------- D8 ----------- tspc /2 --D8 0.8 GHz--+     ^ SEL, OE
              v                                    |    v
            div2 --CLK100--> logic <--FBH-- div2 <-+  (PHOK)               bias (beta-multiplier) feeds every block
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
clone at commit 600cd23 (`signoff run signoff/anchorclock.toml`), unless a row
names another, and says whether it comes from the schematic (transistor
netlists with the kit's junction areas and estimated wire loads) or the
model. Nothing is drawn or extracted yet. Mismatch rows use 12 samples with
signoff's seeds and give mean ±3σ. The table lists every locked row and the
project's own rows with a limit. The project's reported rows (KVCO, FB
rise, drive amplitudes, VCTRL load) are in signoff's own table of the same
run. The model bench prints the worst bandwidth of each corner, and the
other end of each range is from its runs `final_tt`, `final_slow` and
`final_fast` at commit 79d5223, outside CI.

| Row | Limit | tt | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| VCO lowest frequency | ≤ 6.24 GHz | 5.860 | 5.898 | 5.831 | schematic | met |
| VCO highest frequency | ≥ 6.56 GHz | 6.936 | 7.104 | 6.787 | schematic | met |
| Least band overlap | ≥ 20 % | 65.3 | 59.3 | 68.4 | schematic | met |
| Dead band points at −40 °C, 1.14 V | 0 | 0 | 0 | 0 | schematic | met |
| Reach past 6.4 GHz after −40 ↔ 125 °C, at 1.14 V, the supply of the search | ≥ 0 MHz | 93.9 | 10.4 | 45.7 | schematic | met |
| Frequency change from the timing point to 200 ns | ≤ 0.5 MHz | 10.5 | 28.9 | 8.3 | schematic | missed |
| Supply pushing, ±30 mV at the hold point | ±150 MHz/V | −1005 | −1006 | −921 | schematic | missed |
| Output edge shift after a 10 mV supply step | ≤ 6 ps | 50.0 | 58.2 | 42.3 | model | missed |
| First TSPC highest input | ≥ 7.0 GHz | 10 | 7 | 12 (grid end) | schematic | met |
| First TSPC lowest input | ≤ 5.8 GHz | 1.0 (grid end) | 1.0 (grid end) | 1.0 (grid end) | schematic | met |
| Extra CK and CKB load at 6.4 and 7.0 GHz | ≥ 20 fF | 60 (list end) | 60 (list end) | 60 (list end) | schematic | met |
| Division at 0.8 of the tank drive | 1 | 1 | 1 | 1 | schematic | met |
| 3.2 GHz duty, mean ±3σ | 45 to 55 % | 45.2 to 55.9 | 7 of 12 samples | 47.4 to 52.6 | schematic | missed |
| div4, div2 and FBH rates, also at 1.14 V, −40 and 125 °C | 200, 100, 100 MHz | exact | exact | exact | schematic | met |
| Narrowest CLKOUT pulse while OE or SEL steps | ≥ 156 ps | 145.0 | none | 153.2 | schematic | missed |
| Static phase error, mean ±3σ | ±80 ps | −46.0 to 65.8 | −65.2 to 74.8 | −17.9 to 56.5 | schematic | met |
| Cycle after FB leads by 300 ps or 1 ns, mean ±3σ | ±80 ps | −27.8 to 11.4 | −36.3 to 13.5 | −23.0 to 15.0 | schematic | met |
| Phase flag threshold, mean ±3σ | 80 to 300 ps | 152.0 to 166.6 | 213.9 to 232.8 | 111.5 to 122.5 | schematic | met |
| Flag held at 73 ps, clear at 300 ps and under HOLD, every sample | 1 | 1 | 1 | 1 | schematic | met |
| VCTRL drift under HOLD | ±5 mV | 0.31 | 0.37 | −0.26 | schematic | met |
| Bias, tank, held VCTRL settled after EN | ≤ 1706 ns | 31, 22, 1022 | 51, 38, 1267 | 33, 11, 816 | schematic | met |
| Bandwidth over the window | 2.4 to 5.6 MHz | 3.32 to 4.68 | 2.75 to 4.34 | 3.28 to 4.93 | model | met |
| Phase margin, worst window point | ≥ 55° | 58.5 | 59.3 | 57.7 | model | met |
| Lock from reset, search included | ≤ 20 µs | 17.45 | 17.45 | 17.45 | model and RTL | met |
| Integrated jitter, 10 kHz to 100 MHz | ≤ 1.5 ps | none | | | model | not built |
| Reference spur (stretch) | ≤ −45 dBc | none | none | none | model | not built |
| Area estimate (reported) | none | none | none | none | model | not built |
| Phase error at the start of the loop run | ≥ 100 ps | 110.0 | 109.7 | 110.8 | schematic | met |
| Lock, spread over the last 20 cycles (rows lock_typical and lock_corners) | ≤ 5 ps | 1.14 | 1.40 | 1.25 | schematic | met |
| Loop's own static phase error | ±80 ps | 3.33 | −3.89 | 8.62 | schematic | met |
| PHOK high in lock before the step | 1 | 1 | 1 | 1 | schematic | met |
| Supply power in lock | ≤ 36 mW | 15.78 | | | schematic | met |
| Model against transistors after a 300 ps step | ≤ 20 % | 6.19 | 5.91 | 6.46 | both | met |
| Tank cycles in every FB period of the whole-pll run | 32 | 32 | 32 | 32 | schematic | met |
| Correction 5 cycles after the step | ≥ 10 % | 40.6 | 34.1 | 44.0 | schematic | met |
| Accepted steps of the whole-pll run | ≤ 220,000 | 170,109 | 163,843 | 162,566 | schematic | met |
| Logic bench failures (85 cases) | 0 | 0 | | | RTL, C and model | met |
| Unknown outputs and registers after reset | 0 | 0 | | | RTL | met |
| Logic flow: setup slack, hold slack, routing violations | ≥ 0 ns, ≥ 0 ns, 0 | none | | | flow | not built |

At slow 5 of the 12 duty samples give no figure, because CLKOUT misses full
swing, so the duty row prints nothing there, and at slow the runt bench
prints no width for the same reason in its OE part.

The oscillator (band plan, `doc/band_plan.rst`) splits its varactor into
three parts whose diode-connected replica biases sit on taps at 0.64, 0.40
and 0.10 VDD, so their C-V steps spread over the window and KVCO stays at
509 to 872 MHz/V over the window on every band that reaches 6.4 GHz at tt,
slow and fast (vco bench). Both nodes of every bank switch are pulled up through 50 kohm, which
removed a 100 ns start-up tail, and the tail mirror of 100:1 holds the tank
at 0.87 to 0.98 V peak differential near 6.4 GHz. The filter's C1 is
24 pF. Bandwidth and phase margin are met at every window point of every
band that reaches 6.4 GHz at tt, slow and fast, and the planted filter
fault (half R) now fails the bandwidth row.

A DC operating point of the oscillator's cross-coupled pair at full supply
need not exist for the solver: at tt with a 1.14 V supply the loop bench's
tuning deck failed gmin and source stepping, and the transient's own
operating point stopped on a time step too small. Every bench that starts
the oscillator therefore starts it as the chip does. The vco and model
benches power up from zero in every run, with the tank's kick once the
supply is up. The loop bench first powers the whole pll up from zero under
HOLD, with the tank held balanced by a 1 ohm bench resistor, and every
tuning and loop run then starts from the tank, divider tap, detector and
bias nets of that run's end, held by .ic, with VCTRL and C1 at the preset
and the tank's kick. This is the state the chip reaches in its start-up
wait, where the pump's mirror gates (about 19 pF) take 150 to 200 ns to
settle after EN. The divider benches start from a held divider state and
the flag bench from the settled lock state. The loop bench meets every
loop row at tt with 1.14 V and with 1.26 V (section 5.2).

From power-up the bias needs about 40 ns at ss, 125 °C, 1.14 V to bring the
tank up, so the vco bench powers up once a condition, times its first point
at 45 ns and steps the band code through the bands in the same run, each
band timed 20 ns after its step. Its settling runs are timed at 45 ns after
power-up and held to 200 ns, where the frequency still moves 10.5 MHz at
tt, 28.9 MHz at slow (the bias tail) and 8.3 MHz at fast, so the settling
row stands in the pending list. From a held start the present cell comes
within 0.5 MHz of its 200 ns frequency 27.5 ns after the kick
(vco_settling attempts 1 and 2). A cell with a 0.2 µm tail mirror, halved
varactor gate resistors and a stronger replica feed for part a settles by
11.5 ns from a held start (`doc/attempts/vco_settling-3.rst`), but it costs
4 to 7 % of the tank swing, so it is not in the design yet. The model bench
holds 50 ns after power-up before its first measured window and measures
its tuning ramps on the bands that reach 6.4 GHz in the window, with every
other band held at the hold voltage and at its window end.
Supply pushing is about −1 GHz/V and stands in the pending list with seven
recorded attempts, the best of which reached −320 MHz/V at tt. A searched
band therefore holds over temperature only at the supply of its search, and
the reach row takes both the bands either side of 6.4 GHz and their
temperature move at 1.14 V, so it is measured at the supply of the search:
after a supply move 6.4 GHz can lie outside the window, so the search must
run again, which the loss of lock starts when AUTO is set. The output edge
shift after a 10 mV step has three attempts of its own: the widest
loop that the bandwidth and phase margin rows allow still needs pushing
under 126 MHz/V at slow (`doc/attempts/supply_step_edge-3.rst`).

LOCKED now needs both the count of FBH against CLK100 and PHOK, the output
of the transistor flag `phflag`, high at every sample of the lock windows.
The flag compares the detector's UP and DN pulses each reference cycle
against an RC delay, so it clears when the phase error exceeds its
threshold whatever the reset pulse. A dead pump inside the old frequency
blind zone and a loop with R divided by 1000 never report lock in the logic
bench, while a loop with a 73 ps static error does. The tank buffer is
wider, the first TSPC stage's output falls faster and the D2 tap is a plain
inverter pair, so the chain divides 7.0 GHz at slow with 40 fF more on CK
and CKB.

At every corner one run of the whole pll on transistors starts 110 ps
behind, locks for 52 reference cycles, and then takes a 300 ps step. The
lock figures come from the 20 cycles before the step, and the agreement,
correction and FB count from the 32 cycles after it, which hold the
largest difference (cycle 6) and the overshoot peak (cycles 22 to 30 at the
corners and crossings). Each run's whole pll took 23 to 28 CPU minutes of
the bench in the runs of section 5, under the 30 minutes beyond which the
specification lets two runs serve, so the settling and in-lock runs are
kept only as the bench's `auto` mode. The band comes from runs at
mid-window of bands 2 to 4, side by side, widened one band at a time while
6.4 GHz lies outside them. The preset comes from three tuning runs 45 mV
apart about a first guess from the chosen band's mid-window frequency at
800 MHz/V (the band's window ends give the guess instead where those runs
miss 6.4 GHz), all timed at 30 ns after the kick: C1 and the VCTRL node
share the start-up lift of VCTRL, so each run's relaxed VCTRL is their
charge-weighted mean, and the preset is the root of the tuning curve less
that lift. The divider taps of the held state are set to one fixed state,
D2 low and D4, D8 and FB high, so the first FB edge comes about 5 ns after
the kick, once the start-up lift has passed.

The logic bench runs the RTL in Icarus with the C bring-up code through
ctypes and the model as the loop, on band tables written by
`model/write_cases.py` from model bench runs. `doc/crossings.rst` gives
every block bench at the crossings of the specified ranges.

![Lock transient at tt](doc/lock_transient.png)

The lock plot is drawn by `doc/plot_lock.py` from the tt loop run of the
sign-off run above.

## 3 Use

The commands below run on a fresh machine with the tools of section 4. Each
installs the Python packages it needs first.

```
make test      # builds the bring-up library, synthesises the logic, runs the code tests
make loop      # loop bench at one corner (CORNER=tt by default)
make loop-corners  # loop bench at ss -40 C 1.14 V and ff 125 C 1.14 V
make loop-supply   # loop bench at tt with 1.14 V and 1.26 V
make model     # phase-domain model with its block measurements at one corner
make logic     # logic bench and reset test
```

`make bench BENCH=vco CORNER=slow` runs one block bench, and `make signoff`
runs the whole sign-off. `make loop-corners` and `make loop-supply` are not
part of CI. They run the loop bench, with the whole pll on transistors as
at every sign-off corner, at the two crossings of the specified ranges and
at both supply ends at tt, and they are run and recorded in section 5
before every landing that changes a block in the loop or the loop bench's
start. `make behavioural` closes the loop on the behavioural stand-ins in
`benches/behavioural/`, which no sign-off bench includes.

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

CI must stay within 60 minutes of wall time and 320 CPU minutes on this
machine's 8 cores, so that a machine 1.7 times slower still lands within
CI's 120 minutes. The table below gives the CPU minutes of each bench at
each corner in the CI run of section 2, largest first, with the planted
faults on their own lines. The CPU was read from every simulator and script
process of the run, grouped by its run folder, every 3 seconds.

| Bench | tt | slow | fast | Total | Freed against acb6122 |
|---|---|---|---|---|---|
| loop | 28.9 | 26.1 | 30.1 | 85.1 | −3.4 |
| vco | 14.1 | 12.7 | 15.0 | 41.7 | −8.2 |
| model | 11.3 | 10.1 | 12.2 | 33.7 | 3.8 |
| model with fault lpf_half_r | 10.4 | 9.4 | 11.2 | 30.9 | −0.2 |
| pfdcp | 6.9 | 6.3 | 6.9 | 20.0 | 1.8 |
| divbuf | 5.3 | 5.3 | 5.5 | 16.1 | 10.1 |
| vctrl | 2.5 | 2.3 | 2.6 | 7.5 | −0.5 |
| outmux_runt | 2.5 | 2.3 | 2.5 | 7.2 | 0.1 |
| tspc | 2.4 | 1.9 | 2.7 | 6.9 | 17.7 |
| startup | 2.1 | 1.7 | 2.2 | 6.0 | 0.5 |
| phflag | 1.5 | 1.3 | 1.6 | 4.4 | 12.2 |
| starthold | 0.9 | 0.9 | 0.9 | 2.7 | 0.1 |
| logic | 2.2 |  |  | 2.2 | −0.5 |
| logic with fault logic_no_neighbour | 2.0 |  |  | 2.0 | −0.3 |
| divs | 0.6 | 0.6 | 0.5 | 1.8 | −0.1 |
| divs with fault div2_slave_phase | 0.2 | 0.2 | 0.2 | 0.6 | 0.1 |
| hold | 0.2 | 0.2 | 0.2 | 0.6 | −0.1 |

The whole CI run (`bash .ci/run` on a clean clone with no HOME, at commit
600cd23) ended in SIGNOFF OPEN with exit 0: every failing item stands in
`signoff/pending`, and the three planted faults each failed their row. It
took 57.5 minutes of wall time and 276.7 CPU minutes (16,414 s user and
187 s system), against 51.2 minutes and 309.7 CPU minutes at acb6122. The
sampled processes above add up to 270.4 CPU minutes. For its first
18 minutes the `make loop-corners` run of section 5.1 shared the machine
with it. The spec benches took 35.6 minutes and the planted faults 20.9
more, because the model bench's filter fault now runs one oscillator
session after another at each corner where it ran two decks at once.

The run frees 33 CPU minutes, short of the 70 that the drawn divider, the
noise model and the flow are expected to need, and above the 250 CPU
minutes asked of this landing, so that budget stays open. The flag bench
starts its threshold runs from the settled lock state with one compared
cycle each, and the tspc and divbuf benches start from a held divider state
and judge one D8 period (32 CPU minutes freed together). The power-up start
cost what it saved in the vco and model benches: the vco bench powers up
once a condition but holds its three settling runs from power-up to 200 ns,
and the model bench holds 50 ns after power-up before each measured window.
The loop bench runs the whole pll at slow and fast as well as at tt, which
cost 3.4 CPU minutes more than the specification's two runs there, with the
power-up run of its held state.

Each transistor loop run is held by count to 220,000 accepted steps: its
stop time is checked against that budget at 50 steps a VCO cycle before it
runs, and its accepted steps are a figure with its own row. The bench
time-outs are 110 minutes for the loop bench and 55 for the model bench.
They only guard against a hung run and are sized for a machine twice as
slow as the one of the table above.

A CI run at commit 42c47a8, whose benches are those of 600cd23, on
another machine took 112.5 minutes of wall time and 502.9 CPU minutes
(29,869 s user and 304 s system), 1.8 times the CPU of the table's run,
and ended in SIGNOFF FAIL. The model bench ran past its 25-minute time-out
of then at every corner before it printed, so the bandwidth, phase margin,
lock time and supply step rows gave no value, and the filter fault could
catch nothing. The model bench took 1,167 CPU seconds at tt under the
filter fault in the same run, and the loop bench 52 minutes of wall time
at fast, 3 under its time-out of then. The CI run at commit 0edc9a3, with the time-outs above, on the same
slower machine ended in SIGNOFF OPEN with exit 0: every failing item
stands in `signoff/pending` and the three planted faults each failed their
row. It took 105.4 minutes of wall time and 510.9 CPU minutes (30,357 s
user and 298 s system); the spec benches took 63.6 minutes and the faults
40.1. Its sampled CPU minutes at tt, slow and fast were 55.4, 49.7 and
58.2 for the loop bench, 21.4, 20.1 and 23.1 for the model bench and 19.6,
18.0 and 21.5 for the model bench under the filter fault. The 60 minutes
and 320 CPU minutes above are not met on such a machine.

### 5.1 Whole transistor loop at slow and fast, and at the crossings

`make loop-corners` was run seven times. Runs 1 to 5 ran the whole pll at
slow and fast, which CI now does itself, on the earlier start from a DC
operating point. Run 6 did the same on the held-state start of this
landing, before the model bench's power-up start was merged, and run 7 is
today's `make loop-corners` at the two crossings, on this landing's loop
bench. Every run and its outcome is listed below.

| Run | Commit | Conditions | Outcome |
|---|---|---|---|
| 1 | 52aa64e | slow, fast | failed at both: the tuning runs' operating point did not converge |
| 2 | 0336435 | slow, fast | slow met every loop row; fast stopped by the 55-minute time-out at the lowest priority beside a CI run |
| 3 | 75b135a | fast | stopped 21 minutes in, to give a CI run the machine |
| 4 | 1349364 | fast | every loop row met |
| 5 | cd8dffa | slow, fast | every loop row met |
| 6 | 24fc41c | slow, fast | every loop row met |
| 7 | c4c1192 | ss −40 °C 1.14 V, ff 125 °C 1.14 V | every loop row met |

The first run found that the oscillator group's DC operating point fails at
fast and its transient operating point at slow, and a later run found the
same at tt with 1.14 V (section 5.2). Runs 6 and 7 took 1,399 and 1,654
CPU seconds in the bench at slow and fast, and 1,593 and 1,549 at the cold
and hot crossings. Their figures are given below.

| Figure | slow (run 6) | fast (run 6) | ss −40 °C (run 7) | ff 125 °C 1.14 V (run 7) | Limit |
|---|---|---|---|---|---|
| Phase error at the start (ps) | 109.65 | 110.78 | 110.05 | 110.23 | ≥ 100 |
| Lock spread over the last 20 cycles (ps) | 1.40 | 1.25 | 1.01 | 1.32 | ≤ 5 |
| Lock drift over those cycles (ps) | −0.59 | −0.62 | −0.31 | −0.58 | |
| Static phase error (ps) | −3.89 | 8.62 | −10.02 | 7.61 | ±80 |
| Supply power in lock (mW) | 13.23 | 18.46 | 11.61 | 17.29 | (limit at tt only) |
| Model agreement on the 300 ps step (%) | 5.78 | 6.40 | 5.69 | 8.15 | ≤ 20 |
| Correction 5 cycles after the step (%) | 34.1 | 44.0 | 33.8 | 39.1 | ≥ 10 |
| PHOK high in lock | 1 | 1 | 1 | 1 | 1 |
| Tank cycles in every FB period | 32 | 32 | 32 | 32 | 32 |
| Accepted steps | 163,843 | 162,566 | 160,271 | 165,332 | ≤ 220,000 |

### 5.2 Loop at both supply ends

The loop bench was run at tt with 1.14 V and 1.26 V (`make loop-supply`),
outside CI, as the bench's start was changed. Every run and its outcome is
listed below.

| Run | Commit | 1.14 V | 1.26 V |
|---|---|---|---|
| a | ffb2a67 | stopped before its first run: the tuning deck's DC operating point failed gmin and source stepping, and the transient one stopped on a time step too small | not run |
| b | 2ef9bdf with every run powered up from zero | the lock drifted 32.9 ps before the step, with the pump's mirrors still settling, so no lock figure | not run |
| c | 2ef9bdf with every node of the held state held | tuning lost its preset while the filter's inner nodes were held too; with them left out, tuning met and the run was stopped in its lock run | stopped on a time step too small in the tuning runs |
| d | 2ef9bdf with nets held | lock drifted −2.07 ps before the step, so no lock figure | every loop row met |
| e | 24fc41c | every loop row met, but no agreement (the model's decks then failed at 1.14 V) | not run |
| f | 0523116 | every loop row met | every loop row met |

Run f, on this landing's loop bench and model, gave the figures below. Its
bench took 1,617 and 1,731 CPU seconds.

| Figure | 1.14 V | 1.26 V | Limit |
|---|---|---|---|
| Phase error at the start (ps) | 109.94 | 110.02 | ≥ 100 |
| Lock spread over the last 20 cycles (ps) | 1.61 | 1.11 | ≤ 5 |
| Static phase error (ps) | −5.93 | 2.22 | ±80 |
| Supply power in lock (mW) | 14.05 | 17.56 | ≤ 36 |
| Model agreement on the 300 ps step (%) | 6.48 | 6.43 | ≤ 20 |
| Correction 5 cycles after the step (%) | 34.7 | 38.5 | ≥ 10 |
| PHOK high in lock | 1 | 1 | 1 |
| Tank cycles in every FB period | 32 | 32 | 32 |
| Accepted steps | 170,518 | 171,164 | ≤ 220,000 |
