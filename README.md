# anchorclock

anchorclock is a 6.4 GHz integer-N charge-pump clock synthesizer IP in IHP
SG13G2 CMOS (sg13_lv devices, rppd resistors, cap_cmim capacitors). It
multiplies a 200 MHz reference by 32 and gives the chip one selected clock of
3.2, 1.6 or 0.8 GHz, from 1.2 V ±5 % over −40 to 125 °C. The three
divide-by-2 stages after the LC tank are true-single-phase-clock (TSPC)
flip-flops clocked by a buffered tank. In this first cut the 3.2 GHz tap is
driven by a skewed inverter pair. The planned retiming latch, which launches
both of its edges from the same clock edge, is not in the design yet and
stands in `signoff/pending`.

## 1 Block diagram

```
 REF 200 MHz -+-----------> pfd --UP,DN--> cp + cpamp --VCTRL--> vco + coil ==tank==> divchain
              |             ^  ^             ^            |            ^              vcobuf
              |      HOLD --+  |       ICP --+       lpf, vhold       BAND            tspc /2 --D2 3.2 GHz--+
              |                |                                                      tspc /2 --D4 1.6 GHz--+--> outmux --> CLKOUT
              |                +-- FB 200 MHz <-- div4 <-------------- D8 ----------- tspc /2 --D8 0.8 GHz--+     ^ SEL, OE
              v                                    |
            div2 --CLK100-->               div2 <--+--> FBH            bias (beta-multiplier) feeds every block
```

Every block is one hand-written SPICE subcircuit in `spice/`, and
`spice/pll.spice` is the level above.

## 2 Results

Every figure below comes from the schematic (transistor netlists with the
kit's junction areas and estimated wire loads), not from a layout. The block
figures come from the run `signoff sim signoff/anchorclock.toml vco tspc divbuf
pfdcp hold vctrl -j 2`, and the closed-loop figures from
`signoff sim signoff/anchorclock.toml loop --corner C`, one run a corner, both
at commit 1ddccd7. Mismatch rows use 12 samples with signoff's seeds.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| VCO lowest frequency | ≤ 6.24 GHz | 5.747 | 5.730 | 5.751 | met |
| VCO highest frequency | ≥ 6.56 GHz | 7.186 | 7.317 | 7.031 | met |
| Least band overlap | ≥ 20 % | 54.3 | 47.1 | 61.7 | met |
| First TSPC lowest input | ≤ 5.8 GHz | 4.0 | 4.0 | 4.0 | met |
| First TSPC highest input | ≥ 7.0 GHz | 8.68 | 6.4 | 9.0 | missed at slow |
| 3.2 GHz duty, mean ±3σ | 45 to 55 % | no output on 1 sample | no output | 43.7 to 55.6 | missed |
| Static phase error, mean ±3σ | ±80 ps | 7.0 to 35.0 | 7.3 to 45.1 | 10.2 to 34.2 | met |
| Static phase error, stretch | ±40 ps | 35.0 | 45.1 | 34.2 | missed at slow |
| Lock, phase-error spread over the last 20 cycles | ≤ 5 ps | 3.60 | 5.30 | 2.35 | met at tt |
| Phase error at the start of the loop run | ≥ 100 ps | 117.8 | 117.9 | 117.7 | met |
| Supply power in lock | ≤ 36 mW | 6.42 | 5.16 | 7.41 | met at tt |
| VCTRL drift under HOLD (own row) | ±5 mV | 0.31 | 0.36 | −0.25 | met |
| VCTRL load besides the filter, 0.35 / 0.80 V | reported | 1256 / 564 fF | 1230 / 564 fF | 1539 / 441 fF | |

Bandwidth, phase margin, lock time, jitter, the model's agreement with the
transistors and the logic rows wait for the model and the logic, which are
not built yet. `signoff/pending` lists them with every missed row.

The closed loop at tt locks in band 4 from a preset VCTRL of 0.667 V with FB
117.8 ps behind REF, settles, takes a 300 ps phase step at the 70th reference
edge and settles again 415 ns later (figure below). The static phase error in
lock is about −28 ps, with FB ahead of REF.

![Lock transient at tt](doc/lock_transient.png)

The figure is drawn by `doc/plot_lock.py` from the tt loop run above.

## 3 Use

Two commands on a fresh machine with the tools of section 4 (both install the
Python packages they need first):

```
make loop      # closed loop on transistors at the typical corner, prints its lock figures
make test      # tests of the project's waveform measurements
```

`make bench BENCH=vco CORNER=slow` runs one block bench, and `make signoff`
runs the whole sign-off. `make behavioural` closes the loop on the
behavioural stand-ins in `benches/behavioural/`, which no sign-off bench
includes.

## 4 Tools

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with NumPy, SciPy and pytest, and `signoff`, the sign-off command installed
on the project's machines. `signoff run signoff/anchorclock.toml` runs every
bench at the typical, slow and fast corners and compares each figure with the
locked limits. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item stands in `signoff/pending`, which
lists each row not met and each part of the specification not built yet.
`.ci/run` installs what it uses, runs the tests, runs the sign-off and prints
`signoff/pending`.

## 5 Run times

The closed-loop bench at tt took 29 minutes of wall time on one core of this
machine (349,013 accepted time steps, 1,751 CPU seconds for the whole bench,
1,623 of them in the main transient). That is over the 25-minute target, and
it stands in `signoff/pending`. Each sg13_lv device costs about 6.8 us a
Newton iteration, and the pll holds about 215 of them. The loop bench runs
185 reference cycles at a 3.125 ps maximum step.

A whole CI run (`bash .ci/run` on a clean clone with no HOME, at commit
b8c2579) took 40 minutes of wall time and 142 CPU minutes on this machine's
8 cores, and ended in SIGNOFF OPEN with every failing item on the pending
list. The three loop runs, side by side there, took 33 to 35 CPU minutes
each. The closed-loop figures of that run equal those in section 2.
