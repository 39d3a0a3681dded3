divbuf: 3.2 GHz output duty cycle through the divider chain and output mux
* ============================================================================
* divbuf.spice        CLKOUT duty cycle and rate on every tap
* ============================================================================
* SEL comes from a logic flop, 50 ps edges through 1 kohm.
.param fin  = 6.4g
.param per  = {1/fin}

vdd    vdd    0  {vdd}

* tank drive
.include $ROOT/benches/tank_drive.spice
cwtp   tp     0  6f
cwtn   tn     0  6f

* select, D8 then D4 at 16 periods, then D2 at 40 periods
vsel0  sel0s  0  pwl(0 0 {16*per} 0 {16*per+50p} {vdd} {40*per} {vdd} {40*per+50p} 0)
vsel1  sel1s  0  pwl(0 {vdd} {16*per} {vdd} {16*per+50p} 0)
rsel0  sel0s  sel0  1k
rsel1  sel1s  sel1  1k
cwsel0 sel0   0  2f
cwsel1 sel1   0  2f

* divider chain, output mux and div4 as in the pll
xdiv   tp tn d2 d4 d8 vdd 0               divchain
xmux   d2 d4 d8 sel0 sel1 oe clkout vdd 0 outmux
xdiv4  d8 fb vdd 0                        div4
cwd2   d2     0  4f
cwd4   d4     0  4f
cwd8   d8     0  6f
cwfb   fb     0  6f
cout   clkout 0  100f
voe    oe     0  {vdd}

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* Every latch and every TSPC stage is held at a consistent state for the
* operating point, because it fails to converge with them free (a mismatch
* sample at fast, with the first stage at mid-rail). The state is the D8 tap
* with every divider output high, and the stack nodes are left free.
.ic v(xdiv.xdiv1.n1)={vdd}  v(xdiv.xdiv1.n2)={vdd}  v(xdiv.xdiv1.qb)=0  v(xdiv.q1)={vdd}
.ic v(xdiv.xdiv2.n1)=0      v(xdiv.xdiv2.n2)={vdd}  v(xdiv.xdiv2.qb)=0  v(d4)={vdd}
.ic v(xdiv.xdiv3.n1)=0      v(xdiv.xdiv3.n2)={vdd}  v(xdiv.xdiv3.qb)=0  v(d8)={vdd}
.ic v(xdiv.d2b)=0           v(d2)={vdd}
.ic v(xmux.c0)=0            v(xmux.c0b)={vdd}       v(xmux.c1)={vdd}    v(xmux.c1b)=0
.ic v(xmux.co)={vdd}        v(xmux.cob)=0
.ic v(xmux.e2)=0            v(xmux.e2b)={vdd}       v(xmux.e4)=0        v(xmux.e4b)={vdd}
.ic v(xmux.e8)={vdd}        v(xmux.e8b)=0           v(xmux.eo)={vdd}    v(xmux.eob)=0
.ic v(xdiv4.xfirst.m)=0     v(xdiv4.xfirst.mb)={vdd}   v(xdiv4.xfirst.s)=0         v(xdiv4.xfirst.sb)={vdd}
.ic v(xdiv4.xsecond.m)=0    v(xdiv4.xsecond.mb)={vdd}  v(xdiv4.xsecond.s)={vdd}    v(xdiv4.xsecond.sb)=0

.option noinit
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 100 steps a tank period. Each run starts from the operating point, where
* the buffer's self-bias already sits at its trip point. At slow the worst
* CLKOUT cycle still falls from 60.5 % at 18 tank periods to 60.0 % at 34,
* and by another 0.1 point (0.3 in a slow mismatch sample) after that, so
* the duty cycle is judged last, from 56 tank periods (8.75 ns). The D8 and
* D4 rates are counted over one D8 period each while the buffer settles.
* Each tap is applied within 1.5 D8 periods of its SEL edge, so every window
* after a SEL edge starts two D8 periods after it.
let per     = 1/6.4e9
let tstep   = per/100
let tstop   = 92*per
let gain    = 1.097
let runs    = 0
let matched = 0

* Each run needs tp-tn from 1.5 % below to 0.5 % above the table's
* amplitude from 8 tank periods on, in three runs at most. The first gain
* matched at tt, slow and fast, so a run that misses rescales it.
while runs lt 3
  set gainstr = "$&const.gain"
  alterparam tank_gain = $gainstr
  reset
  setplot const
  let runs = runs + 1
  tran $&tstep $&tstop 0 $&tstep
  linearize v(clkout) v(xdiv.ck) v(d2) v(d4) v(d8) v(vdd) v(tp) v(tn) v(tank_target) v(tank_known)
  let vd = v(tp)[8*100,92*100-1] - v(tn)[8*100,92*100-1]
  let amp    = (vecmax(vd) - vecmin(vd))/2
  let target = v(tank_target)[0]
  if v(tank_known)[0] lt 0.5
    echo "the tank table holds no amplitude for this process, supply and temperature"
    setplot const
    break
  end
  let ratio = amp/target
  echo "drive gain $gainstr: $&amp V at tp-tn for $&target V"
  if (ratio ge 0.985) & (ratio le 1.005)
    let const.matched = 1
    break
  end
  set ratiostr = "$&ratio"
  setplot const
  let gain = gain*0.995/$ratiostr
  destroy all
end
if const.matched eq 0
  echo "the drive amplitude was not matched, no figures"
end
if const.matched gt 0
let tank_amp_v = amp
echo "tank_amp_v = $&tank_amp_v"

let vcc = v(vdd)[0]
let vh  = 0.5*vcc
let v20 = 0.2*vcc
let v80 = 0.8*vcc

* taps over the D2 window, for the log only
let i0 = 56*100
let i1 = 88*100 - 1
let ntap = i1 - i0
let x  = v(d2)[i0,i1] gt vh
let n2 = floor(mean((x[1,ntap] - x[0,ntap-1]) gt 0.5)*ntap + 0.5)
let x  = v(d4)[i0,i1] gt vh
let n4 = floor(mean((x[1,ntap] - x[0,ntap-1]) gt 0.5)*ntap + 0.5)
let x  = v(d8)[i0,i1] gt vh
let n8 = floor(mean((x[1,ntap] - x[0,ntap-1]) gt 0.5)*ntap + 0.5)
echo "tap rises from 56 to 88 tank periods: D2 $&n2, D4 $&n4, D8 $&n8 (16, 8, 4 expected)"

* ----------------------------------------------------------------------------
* CLKOUT crossings from 8 tank periods
* ----------------------------------------------------------------------------
* Crossings are interpolated on the linearized run. Each pulse that starts
* inside a tap window must reach 0.8 VDD (high) or 0.2 VDD (low).
* Windows: D8 8 to 16, D4 32 to 40, D2 56 to 88 tank periods.
let w      = v(clkout)[8*100,92*100-1]
let tw     = time[8*100,92*100-1]
let nw     = length(w)
let rises  = vector(64)*0 - 1
let falls  = vector(64)*0 - 1
let nrise  = 0
let nfall  = 0
let full   = 1
let tprev  = 0
let ext    = w[0]
let i = 1
while i lt nw
  let up   = w[i] gt vh
  let last = w[i-1] gt vh
  if up ne last
    let tc = tw[i-1] + (vh - w[i-1])/(w[i] - w[i-1])*tstep
    let inwin = (tprev lt 16*per) | ((tprev ge 32*per) & (tprev lt 40*per)) | ((tprev ge 56*per) & (tprev lt 88*per))
    if (tprev gt 0) & inwin
      if last
        let full = full & (ext gt v80)
      else
        let full = full & (ext lt v20)
      end
    end
    if up
      if nrise lt 64
        let rises[nrise] = tc
      end
      let nrise = nrise + 1
    else
      if nfall lt 64
        let falls[nfall] = tc
      end
      let nfall = nfall + 1
    end
    let tprev = tc
    let ext = w[i]
  end
  if up
    if w[i] gt ext
      let ext = w[i]
    end
  else
    if w[i] lt ext
      let ext = w[i]
    end
  end
  let i = i + 1
end

* rises in each window
let nr8 = floor(mean((rises ge 8*per) & (rises lt 16*per))*64 + 0.5)
let nr4 = floor(mean((rises ge 32*per) & (rises lt 40*per))*64 + 0.5)
let nr2 = floor(mean((rises ge 56*per) & (rises lt 88*per))*64 + 0.5)
let k0  = floor(mean((rises ge 0) & (rises lt 56*per))*64 + 0.5)
echo "rises D8 $&nr8 of 1, D4 $&nr4 of 2, D2 $&nr2 of 16, full swing $&full"
let ok = full & (nrise le 64) & (nfall le 64) & (nr8 eq 1) & (nr4 eq 2) & (nr2 eq 16)

* ----------------------------------------------------------------------------
* Worst single D2 cycle over the whole FB period
* ----------------------------------------------------------------------------
* The 16 D2 cycles start at the window's rises, which follow the k0 rises
* before it. The rise after the window closes the last one.
if ok
  let worst = 50
  let okcycle = 1
  let k = 0
  while k lt 16
    let r0 = rises[k0+k]
    let r1 = rises[k0+k+1]
    let f0 = vecmin(falls + 1e3*(falls le r0))
    if (r1 le r0) | (r1 gt r0 + 3*per) | (f0 le r0) | (f0 ge r1)
      let okcycle = 0
    else
      let duty = 100*(f0 - r0)/(r1 - r0)
      if abs(duty - 50) gt abs(worst - 50)
        let worst = duty
      end
    end
    let k = k + 1
  end
  if okcycle
    let duty_pct = worst
    echo "duty_pct = $&duty_pct"

    * D2 path delays, each from the last CK falling edge before the edge
    let rl  = rises[k0+15]
    let fl  = vecmin(falls + 1e3*(falls le rl))
    let tr0 = rl - per
    let tf0 = fl - per
    meas tran tckr when v(xdiv.ck)=$&vh fall=1 td=$&tr0
    meas tran tckf when v(xdiv.ck)=$&vh fall=1 td=$&tf0
    let d2_rise_ps = (rl - tckr)*1e12
    let d2_fall_ps = (fl - tckf)*1e12
    echo "d2_rise_ps = $&d2_rise_ps"
    echo "d2_fall_ps = $&d2_fall_ps"
  else
    echo "a D2 cycle has no clean rise and fall, no duty cycle"
  end
else
  echo "CLKOUT missed its edge count or swing on a tap, no duty cycle"
end
end
.endc
.end
