outmux_runt: narrowest CLKOUT pulse while OE and SEL step across a D8 period
* ============================================================================
* outmux_runt.spice   narrowest CLKOUT pulse under OE and SEL steps
* ============================================================================
* D2 is selected and enabled from the start, and 24 to 32 tank periods give
* the steady pulse width. OE then steps every 14.0625 tank periods, so its 16
* falls and 16 rises land at 32 phases of D8, and at 32 phases of D2 that
* are 1/16 of a tank period apart. SEL then steps every 24.5 tank periods
* (3 1/16 D8 periods), so 16 steps land at 16 phases of D8, and the taps
* cycle D2, D4, D8, D2, D8, D4, which takes every change of tap. Each step
* comes from a logic flop, 50 ps edges through 1 kohm.
.param fin  = 6.4g
.param per  = {1/fin}

vdd    vdd    0  {vdd}

* tank drive
.include $ROOT/benches/tank_drive.spice
cwtp   tp     0  6f
cwtn   tn     0  6f

* output enable steps, off at the even steps
voes   oes    0  pwl(0 {vdd}
+ {32.0000*per}   {vdd}  {32.0000*per+50p}   0       {46.0625*per}   0       {46.0625*per+50p}   {vdd}
+ {60.1250*per}   {vdd}  {60.1250*per+50p}   0       {74.1875*per}   0       {74.1875*per+50p}   {vdd}
+ {88.2500*per}   {vdd}  {88.2500*per+50p}   0       {102.3125*per}  0       {102.3125*per+50p}  {vdd}
+ {116.3750*per}  {vdd}  {116.3750*per+50p}  0       {130.4375*per}  0       {130.4375*per+50p}  {vdd}
+ {144.5000*per}  {vdd}  {144.5000*per+50p}  0       {158.5625*per}  0       {158.5625*per+50p}  {vdd}
+ {172.6250*per}  {vdd}  {172.6250*per+50p}  0       {186.6875*per}  0       {186.6875*per+50p}  {vdd}
+ {200.7500*per}  {vdd}  {200.7500*per+50p}  0       {214.8125*per}  0       {214.8125*per+50p}  {vdd}
+ {228.8750*per}  {vdd}  {228.8750*per+50p}  0       {242.9375*per}  0       {242.9375*per+50p}  {vdd}
+ {257.0000*per}  {vdd}  {257.0000*per+50p}  0       {271.0625*per}  0       {271.0625*per+50p}  {vdd}
+ {285.1250*per}  {vdd}  {285.1250*per+50p}  0       {299.1875*per}  0       {299.1875*per+50p}  {vdd}
+ {313.2500*per}  {vdd}  {313.2500*per+50p}  0       {327.3125*per}  0       {327.3125*per+50p}  {vdd}
+ {341.3750*per}  {vdd}  {341.3750*per+50p}  0       {355.4375*per}  0       {355.4375*per+50p}  {vdd}
+ {369.5000*per}  {vdd}  {369.5000*per+50p}  0       {383.5625*per}  0       {383.5625*per+50p}  {vdd}
+ {397.6250*per}  {vdd}  {397.6250*per+50p}  0       {411.6875*per}  0       {411.6875*per+50p}  {vdd}
+ {425.7500*per}  {vdd}  {425.7500*per+50p}  0       {439.8125*per}  0       {439.8125*per+50p}  {vdd}
+ {453.8750*per}  {vdd}  {453.8750*per+50p}  0       {467.9375*per}  0       {467.9375*per+50p}  {vdd})
roe    oes    oe    1k
cwoe   oe     0  2f

* select steps from 488 periods, taps D4 D8 D2 D8 D4 D2 D4 D8 D2 D8 D4 D2 D4 D8 D2 D8
vsel0  sel0s  0  pwl(0 0
+ {488.0*per}  0      {488.0*per+50p}  {vdd}  {512.5*per}  {vdd}  {512.5*per+50p}  0
+ {586.0*per}  0      {586.0*per+50p}  {vdd}  {610.5*per}  {vdd}  {610.5*per+50p}  0
+ {635.0*per}  0      {635.0*per+50p}  {vdd}  {659.5*per}  {vdd}  {659.5*per+50p}  0
+ {733.0*per}  0      {733.0*per+50p}  {vdd}  {757.5*per}  {vdd}  {757.5*per+50p}  0
+ {782.0*per}  0      {782.0*per+50p}  {vdd}  {806.5*per}  {vdd}  {806.5*per+50p}  0)
vsel1  sel1s  0  pwl(0 0
+ {512.5*per}  0      {512.5*per+50p}  {vdd}  {537.0*per}  {vdd}  {537.0*per+50p}  0
+ {561.5*per}  0      {561.5*per+50p}  {vdd}  {586.0*per}  {vdd}  {586.0*per+50p}  0
+ {659.5*per}  0      {659.5*per+50p}  {vdd}  {684.0*per}  {vdd}  {684.0*per+50p}  0
+ {708.5*per}  0      {708.5*per+50p}  {vdd}  {733.0*per}  {vdd}  {733.0*per+50p}  0
+ {806.5*per}  0      {806.5*per+50p}  {vdd}  {831.0*per}  {vdd}  {831.0*per+50p}  0
+ {855.5*per}  0      {855.5*per+50p}  {vdd})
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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Drive gain
* ----------------------------------------------------------------------------
* Short runs rescale the tank drive until tp-tn holds from 1.5 % below to
* 0.5 % above the table's amplitude from 24 tank periods on, three at most.
let per     = 1/6.4e9
let tstep   = per/50
let tcal    = 40*per
let tstop   = 880*per
let gain    = 1.085
let tries   = 0
let matched = 0
while tries lt 3
  set gainstr = "$&const.gain"
  alterparam tank_gain = $gainstr
  reset
  setplot const
  let tries = tries + 1
  tran $&tstep $&tcal 0 $&tstep uic
  linearize v(tp) v(tn) v(tank_target) v(tank_known)
  let vd     = v(tp)[24*50,40*50-1] - v(tn)[24*50,40*50-1]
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
    setplot const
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

* ----------------------------------------------------------------------------
* Run, 50 steps a tank period, cold start
* ----------------------------------------------------------------------------
destroy all
tran $&tstep $&tstop 0 $&tstep uic
linearize v(clkout) v(vdd) v(tp) v(tn) v(tank_target)

let vd     = v(tp)[24*50,880*50-1] - v(tn)[24*50,880*50-1]
let amp    = (vecmax(vd) - vecmin(vd))/2
let ampok  = (amp ge 0.985*v(tank_target)[0]) & (amp le 1.005*v(tank_target)[0])
echo "tp-tn $&amp V over the run"

let vcc = v(vdd)[0]
let vh  = 0.5*vcc
let v20 = 0.2*vcc
let v80 = 0.8*vcc

* steady D2 from 24 periods, OE steps from 32, SEL steps from 488
let toe  = 32*per
let tsel = 488*per

* ----------------------------------------------------------------------------
* Pulses between successive mid-level crossings
* ----------------------------------------------------------------------------
* Crossings are interpolated on the linearized run. Every pulse after the
* first crossing must reach 0.8 VDD (high) or 0.2 VDD (low), and is counted
* in the part of the run where it ends. A gap longer than 1.5 D8 half
* periods in the SEL part, also at the end of the run, means CLKOUT stopped.
let w      = v(clkout)[24*50,880*50-1]
let tw     = time[24*50,880*50-1]
let nw     = length(w)
let rises  = vector(1000)*0 - 1
let nrise  = 0
let fullst = 1
let fulloe = 1
let fullse = 1
let narst  = 1
let naroe  = 1
let narse  = 1
let widest = 0
let tprev  = 0
let ext    = w[0]
let i = 1
while i lt nw
  let up   = w[i] gt vh
  let last = w[i-1] gt vh
  if up ne last
    let tc = tw[i-1] + (vh - w[i-1])/(w[i] - w[i-1])*tstep
    if tprev gt 0
      if last
        let swing = ext gt v80
      else
        let swing = ext lt v20
      end
      let width = tc - tprev
      if tc lt toe
        let fullst = fullst & swing
        if width lt narst
          let narst = width
        end
      else
        if tc lt tsel
          let fulloe = fulloe & swing
          if width lt naroe
            let naroe = width
          end
        else
          let fullse = fullse & swing
          if width lt narse
            let narse = width
          end
          if width gt widest
            let widest = width
          end
        end
      end
    end
    if up
      if nrise lt 1000
        let rises[nrise] = tc
      end
      let nrise = nrise + 1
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
if tstop - tprev gt widest
  let widest = tstop - tprev
end
echo "rises $&nrise, full swing steady $&fullst OE $&fulloe SEL $&fullse, widest SEL gap $&widest s"
echo "narrowest pulse steady $&narst s, OE part $&naroe s, SEL part $&narse s"
let okst = fullst & (nrise gt 0) & (nrise le 1000) & ampok
let okoe = fulloe & okst
let okse = fullse & okst & (widest lt 6*per)

* ----------------------------------------------------------------------------
* OE steps
* ----------------------------------------------------------------------------
* OE is applied between 3 and 12 tank periods after its edge, and the next
* step acts no sooner than 3 periods after its own edge. So 13 to 17 periods
* after a rise hold exactly two D2 rises, and 13 periods after a fall to 3
* periods after the next rise hold no rise, with CLKOUT below 0.2 VDD.
let vclk = v(clkout)
let k = 0
while k lt 32
  let te = (32 + k*14.0625)*per
  let ws = te + 13*per
  if k - 2*floor(k/2)
    let we = ws + 4*per
    let ex = 2
  else
    let we = te + 17.0625*per
    let ex = 0
    let top = vecmax(vclk[floor(ws/tstep),floor(we/tstep)])
    if top ge v20
      echo "OE step $&k: CLKOUT reaches $&top V while off"
      let okoe = 0
    end
  end
  let cnt = floor(mean((rises ge ws) & (rises lt we))*length(rises) + 0.5)
  if cnt ne ex
    echo "OE step $&k: $&cnt rises in its window, expected $&ex"
    let okoe = 0
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* SEL steps
* ----------------------------------------------------------------------------
* Each tap is applied within 1.5 D8 periods of its SEL edge, so one D8
* period from 14 tank periods after the edge must show the tap's rate.
let expect = vector(16)
let expect[0]  = 2
let expect[1]  = 1
let expect[2]  = 4
let expect[3]  = 1
let expect[4]  = 2
let expect[5]  = 4
let expect[6]  = 2
let expect[7]  = 1
let expect[8]  = 4
let expect[9]  = 1
let expect[10] = 2
let expect[11] = 4
let expect[12] = 2
let expect[13] = 1
let expect[14] = 4
let expect[15] = 1
let k = 0
while k lt 16
  let ws  = (488 + k*24.5 + 14)*per
  let we  = ws + 8*per
  let cnt = floor(mean((rises ge ws) & (rises lt we))*length(rises) + 0.5)
  let ex  = expect[k]
  if cnt ne ex
    echo "SEL step $&k: $&cnt rises in its window, expected $&ex"
    let okse = 0
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if ampok
  let tank_amp_v = amp
  echo "tank_amp_v = $&tank_amp_v"
else
  echo "tp-tn left the table's amplitude during the run, no figures"
end
if okst
  let outmux_steady_ps = narst*1e12
  echo "outmux_steady_ps = $&outmux_steady_ps"
else
  echo "CLKOUT missed a full swing before the first step, no steady pulse width"
end
if okoe
  let outmux_oe_ps = naroe*1e12
  echo "outmux_oe_ps = $&outmux_oe_ps"
else
  echo "OE steps missed a rate, a stop or a full swing, no OE pulse width"
end
if okse
  let outmux_sel_ps = narse*1e12
  echo "outmux_sel_ps = $&outmux_sel_ps"
else
  echo "SEL steps missed a rate or a full swing or CLKOUT stopped, no SEL pulse width"
end
if okoe & okse
  let outmux_runt_ps = narse*1e12
  if naroe lt narse
    let outmux_runt_ps = naroe*1e12
  end
  echo "outmux_runt_ps = $&outmux_runt_ps"
end
end
.endc
.end
