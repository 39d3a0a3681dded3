outmux_runt: narrowest CLKOUT pulse while SEL steps across a D8 period
* ============================================================================
* outmux_runt.spice   narrowest CLKOUT pulse under SEL steps
* ============================================================================
* SEL steps every 24.5 tank periods (3 1/16 D8 periods), so 16 steps land at
* 16 phases of D8, and the taps cycle D2, D4, D8, D2, D8, D4, which takes
* every change of tap. Each step comes from a logic flop, 50 ps edges
* through 1 kohm. The tank source is as in the divbuf bench.
.param fin  = 6.4g
.param amp  = 0.41
.param vcm  = 0.72
.param per  = {1/fin}

vdd    vdd    0  {vdd}

* tank source
vtp    tankp  0  sin({vcm} {amp} {fin} 0 0 0)
vtn    tankn  0  sin({vcm} {amp} {fin} 0 0 180)
rtp    tankp  tp 400
rtn    tankn  tn 400
cwtp   tp     0  6f
cwtn   tn     0  6f

* select steps, taps D4 D8 D2 D8 D4 D2 D4 D8 D2 D8 D4 D2 D4 D8 D2 D8
vsel0  sel0s  0  pwl(0 0
+ {24.0*per}  0      {24.0*per+50p}  {vdd}  {48.5*per}  {vdd}  {48.5*per+50p}  0
+ {122.0*per} 0      {122.0*per+50p} {vdd}  {146.5*per} {vdd}  {146.5*per+50p} 0
+ {171.0*per} 0      {171.0*per+50p} {vdd}  {195.5*per} {vdd}  {195.5*per+50p} 0
+ {269.0*per} 0      {269.0*per+50p} {vdd}  {293.5*per} {vdd}  {293.5*per+50p} 0
+ {318.0*per} 0      {318.0*per+50p} {vdd}  {342.5*per} {vdd}  {342.5*per+50p} 0)
vsel1  sel1s  0  pwl(0 0
+ {48.5*per}  0      {48.5*per+50p}  {vdd}  {73.0*per}  {vdd}  {73.0*per+50p}  0
+ {97.5*per}  0      {97.5*per+50p}  {vdd}  {122.0*per} {vdd}  {122.0*per+50p} 0
+ {195.5*per} 0      {195.5*per+50p} {vdd}  {220.0*per} {vdd}  {220.0*per+50p} 0
+ {244.5*per} 0      {244.5*per+50p} {vdd}  {269.0*per} {vdd}  {269.0*per+50p} 0
+ {342.5*per} 0      {342.5*per+50p} {vdd}  {367.0*per} {vdd}  {367.0*per+50p} 0
+ {391.5*per} 0      {391.5*per+50p} {vdd})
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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Run, 50 steps a tank period, cold start
* ----------------------------------------------------------------------------
let per   = 1/6.4e9
let tstep = per/50
let tstop = 416*per
tran $&tstep $&tstop 0 $&tstep uic
linearize v(clkout) v(vdd)

let vcc = v(vdd)[0]
let vh  = 0.5*vcc
let v20 = 0.2*vcc
let v80 = 0.8*vcc

* ----------------------------------------------------------------------------
* Pulses between successive mid-level crossings
* ----------------------------------------------------------------------------
* Crossings are interpolated on the linearized run. Every pulse after the
* first crossing must reach 0.8 VDD (high) or 0.2 VDD (low). A gap longer
* than 1.5 D8 half periods, also at the end of the run, means CLKOUT stopped.
let w      = v(clkout)[24*50,416*50-1]
let tw     = time[24*50,416*50-1]
let nw     = length(w)
let rises  = vector(500)*0 - 1
let nrise  = 0
let full   = 1
let narrow = 1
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
        let full = full & (ext gt v80)
      else
        let full = full & (ext lt v20)
      end
      let width = tc - tprev
      if width lt narrow
        let narrow = width
      end
      if width gt widest
        let widest = width
      end
    end
    if up
      if nrise lt 500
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
echo "rises $&nrise, full swing $&full, widest gap $&widest s"
let ok = full & (nrise gt 0) & (nrise le 500) & (widest lt 6*per)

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
  let ws  = (24 + k*24.5 + 14)*per
  let we  = ws + 8*per
  let cnt = floor(mean((rises ge ws) & (rises lt we))*length(rises) + 0.5)
  let ex  = expect[k]
  if cnt ne ex
    echo "step $&k: $&cnt rises in its window, expected $&ex"
    let ok = 0
  end
  let k = k + 1
end

if ok
  let outmux_runt_ps = narrow*1e12
  echo "outmux_runt_ps = $&outmux_runt_ps"
else
  echo "CLKOUT stopped, missed a rate or a full swing, no pulse width"
end
.endc
.end
