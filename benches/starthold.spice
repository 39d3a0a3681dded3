starthold: bias and held VCTRL settling after EN and HOLD are raised
* ============================================================================
* starthold.spice     bias and held VCTRL settling after EN
* ============================================================================
* The tank settles in tens of nanoseconds and is timed by the startup bench
* on the whole pll. Here the bias and VCTRL are followed for 3 us, which the
* whole pll can't afford at 50 steps a VCO cycle, so the oscillator is
* present only as a load on IBVCO and VCTRL. Its tank pins are tied
* together, so it can't oscillate and its varactor gates sit at the tank's
* DC level, near their mean in oscillation. C1 (18 pF) dominates the
* settling and the varactors add about 1 pF.

.param ten   = 10n
.param tedge = 100p

vdd    vdd    0  {vdd}

* logic outputs: START raises EN and HOLD together, band 4, top pump code
ven    ens    0  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
vhold  holds  0  pwl(0 0 {ten} 0 {ten+tedge} {vdd})
ren    ens    en    500
rhold  holds  hold  500
vb0    b0     0  0
vb1    b1     0  0
vb2    b2     0  {vdd}
vicp0  icp0   0  {vdd}
vicp1  icp1   0  {vdd}

* clocks, REF at 200 MHz and FB 5 % fast as in the hold bench, 40 ps edges
* through a source resistance
vref   refs   0  pulse(0 {vdd} 1n 40p 40p 2.46n  5n)
vfb    fbs    0  pulse(0 {vdd} 2n 40p 40p 2.341n 4.762n)
rref   refs   ref   500
rfb    fbs    fb    500

* ----------------------------------------------------------------------------
* Bias, detector, pump, filter, hold and the oscillator as a load
* ----------------------------------------------------------------------------
xbias  en ibcp ibamp ibvco ibbuf vdd 0              bias
xpfd   ref fb hold up upb dn dnb vdd 0              pfd
xcp    up upb dn dnb vctrl icp0 icp1 ibcp ibamp vdd 0 cp
xlpf   vctrl 0                                      lpf
xvhold vctrl hold vdd 0                             vhold
xvco   tank tank vctrl b0 b1 b2 ibvco vdd 0         vco

* wire loads as in the pll
cwvctrl vctrl  0  8f
cwup    up     0  2f
cwupb   upb    0  2f
cwdn    dn     0  2f
cwdnb   dnb    0  2f
cwfb    fb     0  6f
cwtank  tank   0  12f
cwibcp  ibcp   0  4f
cwibamp ibamp  0  4f
cwibvco ibvco  0  6f

.control
set num_threads=1

tran 0.25n 3u 0 0.2n uic
let tlast = time[length(time)-1]
if tlast lt 2.999e-6
  echo "run stopped at $&tlast s"
  quit 1
end

linearize v(vctrl) v(xlpf.nc1) v(ibvco) v(ibcp) v(ibamp) v(vdd)
let nall = length(time)
let nend = nall - 1
let idx  = vector(nall)
let t0   = 10.05e-9

* ============================================================================
* Held VCTRL
* ============================================================================
* VCTRL is averaged over one REF period (20 samples) to remove the clock
* feedthrough, and is settled once it stays within 5 mV of its mean over
* the last 200 ns. 5 mV is 3 MHz at 650 MHz/V, a fifteenth of one 50 MHz
* search count.
let x   = v(vctrl)
let avg = x[0,nend-20]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let avg = avg + x[$k,nend-20+$k]
end
let avg   = avg/20
let nav   = length(avg)
let nfin  = nav - 800
let final = mean(avg[nfin,nav-1])
let out   = abs(avg - final) gt 5e-3
let last  = vecmax(idx[0,nav-1]*out)
let vctrl_ns = (time[last+1] - t0)*1e9

* drift over the last microsecond, to show that the final value is final
let early = mean(avg[nfin-4000,nfin-3200])
let drift = (final - early)*1e3
let c1end = v(xlpf.nc1)[nend]
echo "VCTRL final $&final V, C1 $&c1end V, drift over the last us $&drift mV"

if (last lt nfin - 4000) & (abs(drift) lt 1)
  echo "vctrl_ns = $&vctrl_ns"
  echo "vctrl_final_v = $&final"
end

* ============================================================================
* Bias
* ============================================================================
* Each bias line is settled once its mean over one REF period stays within
* 2 mV of its mean over the last 200 ns (about 3 % of its current). The core
* takes up to 50 ns at 125 C, longer than the startup bench can follow.
let bias_ok = 1
let bias_last = 0
foreach line ibvco ibcp ibamp
  let x = v($line)
  let avg = x[0,nend-20]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let avg = avg + x[$k,nend-20+$k]
  end
  let avg   = avg/20
  let final = mean(avg[nfin,nav-1])
  let out   = abs(avg - final) gt 2e-3
  let last  = vecmax(idx[0,nav-1]*out)
  let tset  = (time[last+1] - t0)*1e9
  echo "$line: final $&final V, settled $&tset ns after EN"
  if last ge nfin - 4000
    let bias_ok = 0
  end
  if tset gt bias_last
    let bias_last = tset
  end
end
if bias_ok
  let bias_ns = bias_last
  echo "bias_ns = $&bias_ns"
end
.endc
.end
