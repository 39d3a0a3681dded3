pfdcp static phase error of detector, pump and filter
* ============================================================================
* pfdcp.spice         static phase error with the loop's drivers and loads
* ============================================================================
* FB runs 40 ps a cycle slower than REF, so two successive cycles see FB
* about 20 ps ahead and 20 ps behind. The zero of the pump charge per cycle
* on the line through those two cycles is the static phase error, positive
* when FB lags REF. Phase is read at the 50 % crossings of the detector's
* REF and FB pins, as in the closed loop.
*
* The running oscillator loads VCTRL in the nominal case (mid-window, ICP
* code 1) only, because it triples the run time. The other cases disconnect
* it, stop its tail current and put Cvar, the varactor load from the vctrl
* bench at tt, in its place. The nominal case compares edges four FB cycles
* later than the others, because VCTRL moves by tens of mV while the tank
* amplitude builds up, which moved its error by 10 to 15 ps.
*
* FB can settle in any of four divider phases. div4's outputs are set by
* .ic, and a first run with REF held low finds the FB edges.

.param vpre  = 0.575
.param cvar  = 742f
.param rlink = 1e12
.param kick  = 0
.param edge  = 30p
.param r0    = 100n
.param r1    = 105n
.param r2    = 110n
.param thold = 50n

* supply and bias
VDD   vdd    0      {vdd}
Xbias vdd    ibcp   ibamp  ibvco  ibbuf  vdd  0  bias
XMbuf ibbuf  ibbuf  0      0      sg13_lv_nmos  w=2u   l=1u
cwibcp  ibcp  0     4f
cwibamp ibamp 0     4f
cwibvco ibvco 0     6f

* REF, 30 ps edges through 200 ohm, loaded by the CLK100 divider
VREF  refs   0      PWL(0 0 {r0} 0 {r0+edge} {vdd} {r0+2.5n} {vdd} {r0+2.5n+edge} 0
+                   {r1} 0 {r1+edge} {vdd} {r1+2.5n} {vdd} {r1+2.5n+edge} 0
+                   {r2} 0 {r2+edge} {vdd} {r2+2.5n} {vdd} {r2+2.5n+edge} 0)
RREF  refs   ref    200
Xdref ref    clk100 vdd    0      div2

* FB from div4, 1.26 ns D8 as from the last TSPC stage
VD8   d8s    0      PULSE(0 {vdd} 0.2n 40p 40p 590p 1.26n)
RD8   d8s    d8     500
cwd8  d8     0      6f
Xdiv4 d8     fb     vdd    0      div4
Xdfb  fb     fbh    vdd    0      div2
cwfb  fb     0      6f

* HOLD clears both flops until just before the first compared edges
VHOLD hold   0      PWL(0 {vdd} {thold} {vdd} {thold+40p} 0)

* detector, pump, filter and hold switch
Xpfd  ref    fb     hold   up     upb    dn     dnb    vdd  0  pfd
cwup  up     0      2f
cwupb upb    0      2f
cwdn  dn     0      2f
cwdnb dnb    0      2f
VC0   icp0   0      {vdd}
VC1   icp1   0      0
Xcp   up     upb    dn     dnb    pout   icp0   icp1   ibcp ibamp vdd 0 cp
Vam   pout   vctrl  0
Xlpf  vctrl  0      lpf
Xvh   vctrl  0      vdd    0      vhold
cwvctrl vctrl 0     8f

* oscillator, band 3, loaded by the divider's buffer and first stage
Rlink vctrl  vvco   {rlink}
Cvar  vctrl  0      {cvar}
Xvco  tp     tn     vvco   vdd    vdd    0      ibvco  vdd  0  vco
Xcoil tp     tn     0      coil
Xvbuf tp     tn     ck     ckb    vdd    0      vcobuf
Xtspc ck     d2     vdd    0      tspc_div2
cwtp  tp     0      6f
cwtn  tn     0      6f
VOFF  off    0      {vdd}
XMoff ibvco  off    0      0      sg13_lv_nmos  w=10u  l=0.13u   ; takes the tail bias

.ic v(fb)=0 v(xdiv4.half)=0 v(vctrl)={vpre} v(xlpf.nc1)={vpre} v(vvco)={vpre}
+   v(tp)={vdd/2+kick} v(tn)={vdd/2-kick}

.control
set num_threads=1
set ok = 1

* ----------------------------------------------------------------------------
* FB edges, REF held low
* ----------------------------------------------------------------------------
reset
tran 10p 12.5n 0 10p
let fbn = v(fb)/v(vdd)
let f0 = -1
let f1 = -1
meas tran f0 when fbn=0.5 rise=1 from=1.5n
meas tran f1 when fbn=0.5 rise=2 from=1.5n
if abs(f1 - f0 - 5.04e-9) > 20e-12
  set ok = 0
end
set fbfirst = "$&f0"
set worst = 0
set nominal = 0
set resetw = 0
set es = 0
set slopes = 0
set flead = 0
set fblead = "$&f0"

* ----------------------------------------------------------------------------
* Static phase error, three points and three codes
* ----------------------------------------------------------------------------
* A case whose divider settles in another phase than the first run's is run
* again with REF moved onto its FB edges.
foreach point 0.35 0.575 0.80
  foreach code 0 1 3
    set osc = 0
    if $point = 0.575
      if $code = 1
        set osc = 1
      end
    end
    set fbcase = $fbfirst
    if $osc = 1
      let later = $fbfirst + 20.16e-9
      set fbcase = "$&later"
    end
    set placed = 0
    foreach attempt 1 2
      if $placed = 0

        * REF pin crossings land about 15 ps after the source edge starts
        let tr0 = $fbcase + 45e-12
        let tr1 = tr0 + 5e-9
        let tr2 = tr0 + 10e-9
        let th = $fbcase - 0.5e-9
        let tstop = tr2 + 1.4e-9
        set tr0 = "$&tr0"
        set tr1 = "$&tr1"
        set tr2 = "$&tr2"
        set th = "$&th"
        set tstop = "$&tstop"
        alterparam vpre = $point
        alterparam r0 = $tr0
        alterparam r1 = $tr1
        alterparam r2 = $tr2
        alterparam thold = $th
        alterparam rlink = 1e12
        alterparam kick = 0
        if $point = 0.35
          alterparam cvar = 649f
        end
        if $point = 0.575
          alterparam cvar = 742f
        end
        if $point = 0.80
          alterparam cvar = 834f
        end
        if $osc = 1
          alterparam rlink = 1m
          alterparam cvar = 1a
          alterparam kick = 0.1
        end
        reset
        if $osc = 1
          alter VOFF dc = 0
        end
        if $code = 0
          alter VC0 dc = 0
          alter VC1 dc = 0
        end
        if $code = 1
          alter VC0 dc = {vdd}
          alter VC1 dc = 0
        end
        if $code = 3
          alter VC0 dc = {vdd}
          alter VC1 dc = {vdd}
        end
        if $osc = 1
          tran 5p $tstop 0 5p
        else
          tran 10p $tstop 0 10p
        end

        * divider phase check
        let fbn = v(fb)/v(vdd)
        let look = $tr1 - 2.6e-9
        let fx = -1
        meas tran fx when fbn=0.5 rise=1 from=$&look
        let moved = fx - ($fbcase + 5.04e-9)
        if abs(moved) < 20e-12
          set placed = 1
        else
          let fnew = $fbcase + moved
          if fnew < 1.5e-9
            let fnew = fnew + 5.04e-9
          end
          set fbcase = "$&fnew"
        end
      end
    end
    if $placed = 0
      set ok = 0
    end
    if $point = 0.575
      if $code = 3
        set fblead = $fbcase
      end
    end

    * edges
    let a1 = $tr1 - 1e-9
    let a2 = $tr2 - 1e-9
    let refn = v(ref)/v(vdd)
    let ref1 = -1
    let ref2 = -1
    let fb1 = 1
    let fb2 = 1
    meas tran ref1 when refn=0.5 rise=1 from=$&a1
    meas tran ref2 when refn=0.5 rise=1 from=$&a2
    meas tran fb1 when fbn=0.5 rise=1 from=$&a1
    meas tran fb2 when fbn=0.5 rise=1 from=$&a2
    let d1 = fb1 - ref1
    let d2 = fb2 - ref2
    if abs(d1 + 20e-12) > 20e-12
      set ok = 0
    end
    if abs(d2 - 20e-12) > 20e-12
      set ok = 0
    end

    * charge per cycle
    * Each pulse window is preceded by an equal quiet window, whose charge is
    * taken off. It carries the current into the pump's own output capacitance
    * while VCTRL relaxes. While the tank runs, the window edges sit on its
    * zero crossings, so the varactors' ripple charge cancels.
    let p10 = $tr1 - 1.9e-9
    let p11 = $tr1 - 0.4e-9
    let p12 = $tr1 + 1.1e-9
    let p20 = $tr2 - 1.9e-9
    let p21 = $tr2 - 0.4e-9
    let p22 = $tr2 + 1.1e-9
    if $osc = 1
      let vd = v(tp) - v(tn)
      meas tran p10 when vd=0 rise=1 from=$&p10
      meas tran p11 when vd=0 rise=1 from=$&p11
      meas tran p12 when vd=0 rise=1 from=$&p12
      meas tran p20 when vd=0 rise=1 from=$&p20
      meas tran p21 when vd=0 rise=1 from=$&p21
      meas tran p22 when vd=0 rise=1 from=$&p22
    end
    let k1 = 0
    let k2 = 0
    let c1 = 0
    let c2 = 0
    meas tran k1 integ i(Vam) from=$&p10 to=$&p11
    meas tran c1 integ i(Vam) from=$&p11 to=$&p12
    meas tran k2 integ i(Vam) from=$&p20 to=$&p21
    meas tran c2 integ i(Vam) from=$&p21 to=$&p22
    let q1 = c1 - k1*(p12 - p11)/(p11 - p10)
    let q2 = c2 - k2*(p22 - p21)/(p21 - p20)
    let slope = (q2 - q1)/(d2 - d1)
    if slope < 20e-6
      set ok = 0
      let slope = 1
    end
    if slope > 500e-6
      set ok = 0
    end
    let err = (d1 - q1/slope)*1e12
    echo point $point code $code d1 $&d1 d2 $&d2 q1 $&q1 q2 $&q2 slope $&slope error_ps $&err
    if abs(err) > abs($worst)
      set worst = "$&err"
    end

    if $osc = 1
      set nominal = "$&err"
      let upn = v(up)/v(vdd)
      let dnn = v(dn)/v(vdd)
      let wup = 0
      let wdn = 0
      meas tran wup trig upn val=0.5 rise=1 from=$&a1 targ upn val=0.5 fall=1 from=$&a1
      meas tran wdn trig dnn val=0.5 rise=1 from=$&a1 targ dnn val=0.5 fall=1 from=$&a1
      let rw = min(wup, wdn)*1e12
      set resetw = "$&rw"
    end
    if $point = 0.575
      if $code = 3
        let ez = d1 - q1/slope
        set es = "$&ez"
        set slopes = "$&slope"
      end
    end
  end
end

* ----------------------------------------------------------------------------
* FB leading by 300 ps and 1 ns, then one cycle at the lock point
* ----------------------------------------------------------------------------
* The next cycle's charge is read on the line of the static case at
* mid-window and code 3 and printed as the phase error that gives it.
foreach ahead 300e-12 1e-9
  set fbcase = $fblead
  set placed = 0
  foreach attempt 1 2
    if $placed = 0
      let tl0 = $fbcase + $ahead - 15e-12
      let tl1 = $fbcase + 5.04e-9 - ($es) - 15e-12
      let tl2 = $fbcase + 10.08e-9 - ($es) - 15e-12
      let th = $fbcase - 0.5e-9
      let tend = tl1 + 1.2e-9
      set tl0 = "$&tl0"
      set tl1 = "$&tl1"
      set tl2 = "$&tl2"
      set th = "$&th"
      set tend = "$&tend"
      alterparam vpre = 0.575
      alterparam cvar = 742f
      alterparam rlink = 1e12
      alterparam kick = 0
      alterparam r0 = $tl0
      alterparam r1 = $tl1
      alterparam r2 = $tl2
      alterparam thold = $th
      reset
      alter VC0 dc = {vdd}
      alter VC1 dc = {vdd}
      tran 10p $tend 0 10p

      let fbn = v(fb)/v(vdd)
      let look = $tl1 - 2.6e-9
      let fx = -1
      meas tran fx when fbn=0.5 rise=1 from=$&look
      let moved = fx - ($fbcase + 5.04e-9)
      if abs(moved) < 20e-12
        set placed = 1
      else
        let fnew = $fbcase + moved
        if fnew < 1.5e-9
          let fnew = fnew + 5.04e-9
        end
        set fbcase = "$&fnew"
      end
    end
  end
  if $placed = 0
    set ok = 0
  end

  let aa0 = $tl0 - 1.5e-9
  let aa1 = $tl1 - 1e-9
  let refn = v(ref)/v(vdd)
  let ref0 = -1
  let ref1 = -1
  let fb0 = 1
  let fb1 = 1
  meas tran ref0 when refn=0.5 rise=1 from=$&aa0
  meas tran fb0 when fbn=0.5 rise=1 from=$&aa0
  meas tran ref1 when refn=0.5 rise=1 from=$&aa1
  meas tran fb1 when fbn=0.5 rise=1 from=$&aa1
  let d0 = fb0 - ref0
  let dn = fb1 - ref1
  if abs(d0 + $ahead) > 20e-12
    set ok = 0
  end
  if abs(dn - ($es)) > 20e-12
    set ok = 0
  end
  let pn0 = $tl1 - 1.9e-9
  let pn1 = $tl1 - 0.4e-9
  let pn2 = $tl1 + 1.1e-9
  let kn = 0
  let cn = 0
  meas tran kn integ i(Vam) from=$&pn0 to=$&pn1
  meas tran cn integ i(Vam) from=$&pn1 to=$&pn2
  let qn = cn - kn*(pn2 - pn1)/(pn1 - pn0)
  let dumoff = (v(xcp.dum) - v(vctrl))*1000
  let dx = 0
  meas tran dx find dumoff at=$tl1
  let equiv = ($es + qn/$slopes - (dn - ($es)))*1e12
  echo ahead $ahead d0 $&d0 dnext $&dn qnext $&qn dummy_mv $&dx error_ps $&equiv
  if abs(equiv) > abs($flead)
    set flead = "$&equiv"
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $ok = 1
  echo reset_pulse_ps = $resetw
  echo nominal_error_ps = $nominal
  echo phase_error_ps = $worst
  echo lead_error_ps = $flead
else
  echo no figures: an edge or a charge was not where the bench expects it
end
.endc
.end
