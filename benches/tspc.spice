tspc: divider chain range, driven as from the tank
* ============================================================================
* tspc.spice          divider chain input range and self-oscillation
* ============================================================================
* The tank is a differential sine through 400 ohm a side at the least tank
* amplitude over the corners (0.82 V peak differential at the slow corner).
.param fin  = 6.4g
.param amp  = 0.41
.param vcm  = 0.72
.param vhold = 0.6

vdd    vdd    0  {vdd}

* tank source
vtp    tankp  0  sin({vcm} {amp} {fin} 0 0 0)
vtn    tankn  0  sin({vcm} {amp} {fin} 0 0 180)
rtp    tankp  tp 400
rtn    tankn  tn 400
cwtp   tp     0  6f
cwtn   tn     0  6f

* divider chain and its loads as in the pll
xdiv   tp tn d2 d4 d8 vdd 0               divchain
xmux   d2 d4 d8 sel0 sel1 oe clkout vdd 0 outmux
xdiv4  d8 fb vdd 0                        div4
cwd2   d2     0  4f
cwd4   d4     0  4f
cwd8   d8     0  6f
cwfb   fb     0  6f
cout   clkout 0  100f
vsel0  sel0   0  0
vsel1  sel1   0  0
voe    oe     0  {vdd}

* first stage alone, clock held at a DC level, for the self-oscillation
vhold  ckhold 0  {vhold}
xself  ckhold qself vdd 0                 tspc_div2
cself  qself  0  8f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* One run per frequency: 8 settling periods, then a window of 64 periods
* in which D2, D4 and D8 must show exactly 32, 16 and 8 full rising edges.
* ----------------------------------------------------------------------------
let f      = 6.4e9
let fpass  = 0
let ffail  = 9e9
let state  = 0
let k      = 0
let nbis   = 0
let lo     = 0
let hi     = 0
let fmin   = 0
let fmax   = 0
let fself  = 0
let vlev   = 0.5

* Vectors made before the first analysis live in the const plot. Every
* update names that plot, because a plain let after a run makes a copy in
* the run's own plot that the next run no longer sees.
while const.state lt 9
  alterparam fin = $&const.f
  reset
  let per   = 1/const.f
  let tstep = per/50
  let tstop = 72*per
  tran $&tstep $&tstop 0 $&tstep
  linearize v(d2) v(d4) v(d8) v(vdd)
  let vh  = 0.5*v(vdd)[0]
  let n0  = 8*50
  let n1  = 72*50
  let x2  = v(d2)[n0,n1] gt vh
  let x4  = v(d4)[n0,n1] gt vh
  let x8  = v(d8)[n0,n1] gt vh
  let nx  = length(x2)
  let r2  = x2[1,nx-1] - x2[0,nx-2]
  let r4  = x4[1,nx-1] - x4[0,nx-2]
  let r8  = x8[1,nx-1] - x8[0,nx-2]
  let c2  = mean(r2 gt 0.5)*length(r2)
  let c4  = mean(r4 gt 0.5)*length(r4)
  let c8  = mean(r8 gt 0.5)*length(r8)
  let full = (vecmax(v(d2)[n0,n1]) gt 1.6*vh) & (vecmin(v(d2)[n0,n1]) lt 0.4*vh)
  let full = full & (vecmax(v(d4)[n0,n1]) gt 1.6*vh) & (vecmin(v(d4)[n0,n1]) lt 0.4*vh)
  let full = full & (vecmax(v(d8)[n0,n1]) gt 1.6*vh) & (vecmin(v(d8)[n0,n1]) lt 0.4*vh)
  let ok = full & (c2 eq 32) & (c4 eq 16) & (c8 eq 8)
  echo "point $&const.f Hz: edges $&c2 $&c4 $&c8 full $&full ok $&ok"

  * find a working start, stepping down from 6.4 GHz
  if const.state eq 0
    if ok
      let const.fpass = const.f
      let const.state = 1
      let const.f = 4e9
    else
      let const.ffail = const.f
      let const.k = const.k + 1
      let const.f = 6.4e9 - 0.8e9*const.k
      if const.k gt 3
        let const.state = 9
      end
    end
    continue
  end

  * low edge: 4.0 GHz, then three bisections
  if const.state eq 1
    if ok
      let const.fmin = const.f
      let const.state = 3
    else
      let const.lo = const.f
      let const.hi = const.fpass
      let const.nbis = 0
      let const.state = 2
      let const.f = (const.lo + const.hi)/2
      continue
    end
  end
  if const.state eq 2
    if ok
      let const.hi = const.f
    else
      let const.lo = const.f
    end
    let const.nbis = const.nbis + 1
    let const.f = (const.lo + const.hi)/2
    if const.nbis ge 3
      let const.fmin = const.hi
      let const.state = 3
    else
      continue
    end
  end

  * high edge: the known failure above the start, else 9.0 GHz
  if const.state eq 3
    if const.ffail lt 9e9
      let const.lo = const.fpass
      let const.hi = const.ffail
      let const.nbis = 0
      let const.state = 4
      let const.f = (const.lo + const.hi)/2
    else
      let const.f = 9e9
      let const.state = 6
    end
    continue
  end
  if const.state eq 6
    if ok
      let const.fmax = const.f
      let const.state = 9
    else
      let const.lo = const.fpass
      let const.hi = const.f
      let const.nbis = 0
      let const.state = 4
      let const.f = (const.lo + const.hi)/2
    end
    continue
  end
  if const.state eq 4
    if ok
      let const.lo = const.f
    else
      let const.hi = const.f
    end
    let const.nbis = const.nbis + 1
    let const.f = (const.lo + const.hi)/2
    if const.nbis ge 3
      let const.fmax = const.lo
      let const.state = 9
    end
  end
end

* no working start leaves an empty range
if const.fpass eq 0
  let const.fmin = 9e9
  let const.fmax = 4e9
end

* ----------------------------------------------------------------------------
* Self-oscillation: the first stage's clock is held at DC levels across the
* switching region, and the fastest full-swing oscillation is taken (input
* referred, twice the Q frequency). A stage that does not oscillate at any
* level prints zero.
* ----------------------------------------------------------------------------
alterparam amp = 0
while const.vlev lt 0.81
  alterparam vhold = $&const.vlev
  reset
  tran 5p 2n 0 5p uic
  linearize v(qself) v(vdd)
  let vh  = 0.5*v(vdd)[0]
  let q   = v(qself)[200,400]
  let xq  = q gt vh
  let rq  = xq[1,200] - xq[0,199]
  let cq  = mean(rq gt 0.5)*length(rq)
  let swing = (vecmax(q) gt 1.6*vh) & (vecmin(q) lt 0.4*vh)
  if swing & (cq ge 2)
    let fq = 2*cq/1e-9
    if fq gt const.fself
      let const.fself = fq
    end
  end
  let const.vlev = const.vlev + 0.05
end

let f_min_ghz = const.fmin/1e9
let f_max_ghz = const.fmax/1e9
let self_ghz  = const.fself/1e9
echo "f_min_ghz = $&f_min_ghz"
echo "f_max_ghz = $&f_max_ghz"
echo "self_ghz = $&self_ghz"
.endc
.end
