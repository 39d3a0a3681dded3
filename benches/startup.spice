startup: tank start-up of the whole pll with EN stepped
* ============================================================================
* startup.spice       tank amplitude settling after EN
* ============================================================================
* The bias core and the held VCTRL take longer and are timed by the
* starthold bench. This run covers the first 60 ns at 50 steps a VCO cycle,
* which is all the whole pll can afford, and is enough for the tank.
.include $ROOT/spice/pll.spice

.param ten   = 2n
.param tedge = 100p
.param kick  = 3u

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
vsel0  sel0   0  0
vsel1  sel1   0  0
voe    oe     0  0

* reference, 200 MHz with 40 ps edges through its source resistance
vref   refs   0  pulse(0 {vdd} 1n 40p 40p 2.46n 5n)
rref   refs   ref   500

* outputs to the logic and the pad
xpll   ref en hold b0 b1 b2 icp0 icp1 sel0 sel1 oe clkout clk100 fbh phok vdd 0 pll
cout   clkout 0  100f
cclk   clk100 0  10f
cfbh   fbh    0  10f
cphok  phok   0  10f

* start-up kick
* About 0.09 fC into one side of the tank when EN rises, some 0.1 mV
* across its 0.62 pF and close to its thermal noise (82 uV rms). The tank
* has no other seed in a noiseless run.
ikick  0  xpll.tp  pulse(0 {kick} {ten} 10p 10p 20p 1)

.control
set num_threads=1

* 3.125 ps is 50 steps a cycle at 6.4 GHz
tran 3.125p 60n 0 3.125p uic
let tlast = time[length(time)-1]
if tlast lt 59.9e-9
  echo "run stopped at $&tlast s"
  quit 1
end

linearize v(xpll.tp) v(xpll.tn) v(xpll.ibvco) v(xpll.ibcp) v(xpll.ibamp) v(xpll.vctrl) v(vdd)
let nall = length(time)
let idx  = vector(nall)
let t0   = 2.05e-9
let nend = nall - 1
let nfin = nend - 3200

* ============================================================================
* Bias lines with the tank running
* ============================================================================
* Printed for reference only, against the same 2 mV rule as the starthold
* bench. The mean over one VCO cycle (50 samples) is compared, because the
* tail node couples the tank's second harmonic onto IBVCO.
foreach line ibvco ibcp ibamp
  let x = v(xpll.$line)
  let avg = x[0,nend-50]
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49
    let avg = avg + x[$k,nend-50+$k]
  end
  let avg   = avg/50
  let nav   = length(avg)
  let final = mean(avg[nfin,nav-1])
  let out   = abs(avg - final) gt 2e-3
  let last  = vecmax(idx[0,nav-1]*out)
  let tset  = (time[last+1] - t0)*1e9
  let finv  = final
  echo "$line: final $&finv V, settled $&tset ns after EN"
end

* ============================================================================
* Tank
* ============================================================================
* The amplitude is settled once every half cycle peaks within 5 % of the
* final peak. A half cycle (25 samples) without a sample above 95 % marks a
* low peak, and any sample above 105 % a high one.
let vd   = v(xpll.tp) - v(xpll.tn)
let mag  = abs(vd)
let apk  = vecmax(mag[nfin,nend])
let alow = vecmin(mag[nfin,nend])
let high = mag gt 0.95*apk
let seen = high[0,nend-25]
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  let seen = seen | high[$k,nend-25+$k]
end
let nseen = length(seen)
let lowpk = vecmax(idx[0,nseen-1]*(seen lt 0.5))
let hipk  = vecmax(idx*(mag gt 1.05*apk))
let tank_last = lowpk + 25
if hipk gt tank_last
  let tank_last = hipk
end
let tank_ns = (time[tank_last] - t0)*1e9
let peak_v  = apk
echo "tank: final peak $&peak_v V differential, settled $&tank_ns ns after EN"
let vc = v(xpll.vctrl)[nend]
echo "VCTRL at the end of the run $&vc V"

* ============================================================================
* Figures
* ============================================================================
* Nothing is printed for a quantity that is still moving in the last 10 ns.
if (tank_last lt nfin) & (alow lt 0.05*apk) & (apk gt 0.2)
  echo "tank_ns = $&tank_ns"
  echo "tank_peak_v = $&peak_v"
end
.endc
.end
