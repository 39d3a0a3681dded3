outmux_runt: narrowest CLKOUT pulse while OE and SEL step across a D8 period
* ============================================================================
* outmux_runt.spice   narrowest CLKOUT pulse under OE and SEL steps
* ============================================================================
* D2 is selected and enabled from the start. From 64 tank periods OE steps
* every 14.0625 tank periods, so its 16 falls and 16 rises land at 32 phases
* of D8, and at 32 phases of D2 that are 1/16 of a tank period apart. SEL
* then steps every 24.5 tank periods (3 1/16 D8 periods), so 16 steps land
* at 16 phases of D8, and the taps cycle D2, D4, D8, D2, D8, D4, which takes
* every change of tap. Each step comes from a logic flop, 50 ps edges
* through 1 kohm.
.param fin  = 6.4g
.param per  = {1/fin}

vdd    vdd    0  {vdd}

* tank drive
.include $ROOT/benches/tank_drive.spice
cwtp   tp     0  6f
cwtn   tn     0  6f

* output enable steps, off at the even steps
voes   oes    0  pwl(0 {vdd}
+ {64.0000*per}   {vdd}  {64.0000*per+50p}   0       {78.0625*per}   0       {78.0625*per+50p}   {vdd}
+ {92.1250*per}   {vdd}  {92.1250*per+50p}   0       {106.1875*per}  0       {106.1875*per+50p}  {vdd}
+ {120.2500*per}  {vdd}  {120.2500*per+50p}  0       {134.3125*per}  0       {134.3125*per+50p}  {vdd}
+ {148.3750*per}  {vdd}  {148.3750*per+50p}  0       {162.4375*per}  0       {162.4375*per+50p}  {vdd}
+ {176.5000*per}  {vdd}  {176.5000*per+50p}  0       {190.5625*per}  0       {190.5625*per+50p}  {vdd}
+ {204.6250*per}  {vdd}  {204.6250*per+50p}  0       {218.6875*per}  0       {218.6875*per+50p}  {vdd}
+ {232.7500*per}  {vdd}  {232.7500*per+50p}  0       {246.8125*per}  0       {246.8125*per+50p}  {vdd}
+ {260.8750*per}  {vdd}  {260.8750*per+50p}  0       {274.9375*per}  0       {274.9375*per+50p}  {vdd}
+ {289.0000*per}  {vdd}  {289.0000*per+50p}  0       {303.0625*per}  0       {303.0625*per+50p}  {vdd}
+ {317.1250*per}  {vdd}  {317.1250*per+50p}  0       {331.1875*per}  0       {331.1875*per+50p}  {vdd}
+ {345.2500*per}  {vdd}  {345.2500*per+50p}  0       {359.3125*per}  0       {359.3125*per+50p}  {vdd}
+ {373.3750*per}  {vdd}  {373.3750*per+50p}  0       {387.4375*per}  0       {387.4375*per+50p}  {vdd}
+ {401.5000*per}  {vdd}  {401.5000*per+50p}  0       {415.5625*per}  0       {415.5625*per+50p}  {vdd}
+ {429.6250*per}  {vdd}  {429.6250*per+50p}  0       {443.6875*per}  0       {443.6875*per+50p}  {vdd}
+ {457.7500*per}  {vdd}  {457.7500*per+50p}  0       {471.8125*per}  0       {471.8125*per+50p}  {vdd}
+ {485.8750*per}  {vdd}  {485.8750*per+50p}  0       {499.9375*per}  0       {499.9375*per+50p}  {vdd})
roe    oes    oe    1k
cwoe   oe     0  2f

* select steps from 520 periods, taps D4 D8 D2 D8 D4 D2 D4 D8 D2 D8 D4 D2 D4 D8 D2 D8
vsel0  sel0s  0  pwl(0 0
+ {520.0*per}  0      {520.0*per+50p}  {vdd}  {544.5*per}  {vdd}  {544.5*per+50p}  0
+ {618.0*per}  0      {618.0*per+50p}  {vdd}  {642.5*per}  {vdd}  {642.5*per+50p}  0
+ {667.0*per}  0      {667.0*per+50p}  {vdd}  {691.5*per}  {vdd}  {691.5*per+50p}  0
+ {765.0*per}  0      {765.0*per+50p}  {vdd}  {789.5*per}  {vdd}  {789.5*per+50p}  0
+ {814.0*per}  0      {814.0*per+50p}  {vdd}  {838.5*per}  {vdd}  {838.5*per+50p}  0)
vsel1  sel1s  0  pwl(0 0
+ {544.5*per}  0      {544.5*per+50p}  {vdd}  {569.0*per}  {vdd}  {569.0*per+50p}  0
+ {593.5*per}  0      {593.5*per+50p}  {vdd}  {618.0*per}  {vdd}  {618.0*per+50p}  0
+ {691.5*per}  0      {691.5*per+50p}  {vdd}  {716.0*per}  {vdd}  {716.0*per+50p}  0
+ {740.5*per}  0      {740.5*per+50p}  {vdd}  {765.0*per}  {vdd}  {765.0*per+50p}  0
+ {838.5*per}  0      {838.5*per+50p}  {vdd}  {863.0*per}  {vdd}  {863.0*per+50p}  0
+ {887.5*per}  0      {887.5*per+50p}  {vdd})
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

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* Every run starts from the operating point with the latches and TSPC stages
* held at one consistent state, every divider output high, D2 selected and
* OE on, because it can fail with them free while the buffer holds CK and CKB
* at mid-rail. The stack nodes are left free.
.ic v(xdiv.xdiv1.n1)={vdd}  v(xdiv.xdiv1.n2)={vdd}  v(xdiv.xdiv1.qb)=0  v(xdiv.q1)={vdd}
.ic v(xdiv.xdiv2.n1)=0      v(xdiv.xdiv2.n2)={vdd}  v(xdiv.xdiv2.qb)=0  v(d4)={vdd}
.ic v(xdiv.xdiv3.n1)=0      v(xdiv.xdiv3.n2)={vdd}  v(xdiv.xdiv3.qb)=0  v(d8)={vdd}
.ic v(xdiv.d2b)=0           v(d2)={vdd}
.ic v(xmux.c0)=0            v(xmux.c0b)={vdd}       v(xmux.c1)=0        v(xmux.c1b)={vdd}
.ic v(xmux.co)={vdd}        v(xmux.cob)=0
.ic v(xmux.e2)={vdd}        v(xmux.e2b)=0           v(xmux.e4)=0        v(xmux.e4b)={vdd}
.ic v(xmux.e8)=0            v(xmux.e8b)={vdd}       v(xmux.eo)={vdd}    v(xmux.eob)=0
.ic v(xdiv4.xfirst.m)=0     v(xdiv4.xfirst.mb)={vdd}   v(xdiv4.xfirst.s)=0         v(xdiv4.xfirst.sb)={vdd}
.ic v(xdiv4.xsecond.m)=0    v(xdiv4.xsecond.mb)={vdd}  v(xdiv4.xsecond.s)={vdd}    v(xdiv4.xsecond.sb)=0

.option noinit
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Drive gain
* ----------------------------------------------------------------------------
* Short runs rescale the tank drive until tp-tn holds from 1.5 % below to
* 0.5 % above the table's amplitude from 4 tank periods on, three at most.
let per     = 1/6.4e9
let tstep   = per/50
let tcal    = 12*per
let tstop   = 912*per
let gain    = 1.085
let tries   = 0
let matched = 0
while tries lt 3
  set gainstr = "$&const.gain"
  alterparam tank_gain = $gainstr
  reset
  setplot const
  let tries = tries + 1
  tran $&tstep $&tcal 0 $&tstep
  linearize v(tp) v(tn) v(tank_target) v(tank_known)
  let vd     = v(tp)[4*50,12*50-1] - v(tn)[4*50,12*50-1]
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
* Run, 50 steps a tank period, from the held state
* ----------------------------------------------------------------------------
destroy all
tran $&tstep $&tstop 0 $&tstep
linearize v(clkout) v(vdd) v(tp) v(tn) v(tank_target)

let vd     = v(tp)[56*50,912*50-1] - v(tn)[56*50,912*50-1]
let amp    = (vecmax(vd) - vecmin(vd))/2
let ampok  = (amp ge 0.985*v(tank_target)[0]) & (amp le 1.005*v(tank_target)[0])
echo "tp-tn $&amp V over the run"

let vcc = v(vdd)[0]
let vh  = 0.5*vcc
let v20 = 0.2*vcc
let v80 = 0.8*vcc

* D2 alone from 56 periods, OE steps from 64, SEL steps from 520. Nothing
* is judged before 8.75 ns, because at slow the D2 duty cycle still drifts
* for about 5 ns after the start while the tank buffer's self-bias settles.
let tsel = 520*per

* ----------------------------------------------------------------------------
* Pulses between successive mid-level crossings
* ----------------------------------------------------------------------------
* Crossings are interpolated on the linearized run. Every pulse after the
* first crossing must reach 0.8 VDD (high) or 0.2 VDD (low), and is counted
* in the part of the run where it ends. Before the SEL steps, a high pulse
* next to a low one longer than 3 tank periods (OE off) borders an OE step,
* and the others give the steady width. A gap longer than 1.5 D8 half
* periods in the SEL part, also at the end of the run, means CLKOUT stopped.
let w      = v(clkout)[56*50,912*50-1]
let tw     = time[56*50,912*50-1]
let nw     = length(w)
let rises  = vector(1000)*0 - 1
let nrise  = 0
let fulloe = 1
let fullse = 1
let narst  = 1
let naredg = 1
let naroe  = 1
let narse  = 1
let widest = 0
let held   = 0
let heldlong = 0
let lowlong  = 0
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
      if tc lt tsel
        let fulloe = fulloe & swing
        if width lt naroe
          let naroe = width
        end
        if last
          let held     = width
          let heldlong = lowlong
        else
          let lowlong = width gt 3*per
          if held gt 0
            if heldlong | lowlong
              if held lt naredg
                let naredg = held
              end
            else
              if held lt narst
                let narst = held
              end
            end
          end
          if (lowlong eq 0) & (width lt narst)
            let narst = width
          end
          let held = 0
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
echo "rises $&nrise, full swing OE part $&fulloe SEL part $&fullse, widest SEL gap $&widest s"
echo "narrowest pulse steady $&narst s, next to OE steps $&naredg s, SEL part $&narse s"
let okrun = (nrise gt 0) & (nrise le 1000) & ampok
let okoe  = fulloe & okrun & (narst lt 1) & (naredg lt 1)
let okse  = fullse & okrun & (widest lt 6*per)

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
  let te = (64 + k*14.0625)*per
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
  let ws  = (520 + k*24.5 + 14)*per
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
if okoe
  let outmux_steady_ps  = narst*1e12
  let outmux_oe_edge_ps = naredg*1e12
  let outmux_oe_ps      = naroe*1e12
  echo "outmux_steady_ps = $&outmux_steady_ps"
  echo "outmux_oe_edge_ps = $&outmux_oe_edge_ps"
  echo "outmux_oe_ps = $&outmux_oe_ps"
else
  echo "OE steps missed a rate, a stop or a full swing, no OE or steady pulse width"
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
