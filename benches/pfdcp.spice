pfdcp static phase error of detector, pump and filter
* ============================================================================
* pfdcp.spice         static phase error with the loop's drivers and loads
* ============================================================================
* FB runs 40 ps a cycle slower than REF, so the two compared cycles of a run
* see FB about 20 ps ahead and 20 ps behind. The zero of the pump charge per
* cycle on the line through those two cycles is the static phase error,
* positive when FB lags REF. Phase is read at the 50 % crossings of the
* detector's REF and FB pins, as in the closed loop.
*
* A capacitor stands in for the running oscillator on VCTRL. It takes the
* VCTRL load of the vctrl bench (tank running, band 3) at the corner and at
* the VCTRL of the case, from the table in the control section, and a corner
* that the table does not hold gets no figures. At tt, mid-window and ICP
* code 1 the running tank gave 5.9 ps where a 998 fF stand-in gave 4.6 ps
* (slow 1.8 and 1.2 ps at 909 fF), and that case alone took about 40 % of
* the bench's CPU time.
*
* div4 starts from a set state, so FB first rises near 2.5 ns in every run.
* The detector flops take about 1 ns to precharge after HOLD falls, and the
* pump output carries a few tenths of a uA meanwhile. The first quiet window
* therefore starts 1 ns after HOLD falls and is shorter than its pulse
* window, and its charge is scaled up to the pulse window's length.

.param vpre  = 0.575
.param cvar  = 1084f
.param edge  = 30p
.param ra    = 100n
.param rb    = 105n
.param thold = 0.3n

* supply and bias
VDD   vdd    0      {vdd}
Xbias vdd    ibcp   ibamp  ibvco  ibbuf  vdd  0  bias
XMvco ibvco  ibvco  0      0      sg13_lv_nmos  w=6u   l=0.4u
XMbuf ibbuf  ibbuf  0      0      sg13_lv_nmos  w=2u   l=1u
cwibcp  ibcp  0     4f
cwibamp ibamp 0     4f
cwibvco ibvco 0     6f

* REF, 30 ps edges through 200 ohm, loaded by the CLK100 divider
VREF  refs   0      PWL(0 0 {ra} 0 {ra+edge} {vdd} {ra+2.5n} {vdd} {ra+2.5n+edge} 0
+                   {rb} 0 {rb+edge} {vdd} {rb+2.5n} {vdd} {rb+2.5n+edge} 0)
RREF  refs   ref    200
Xdref ref    clk100 vdd    0      div2

* FB from div4, 1.26 ns D8 as from the last TSPC stage
VD8   d8s    0      PULSE(0 {vdd} 0.2n 40p 40p 590p 1.26n)
RD8   d8s    d8     500
cwd8  d8     0      6f
Xdiv4 d8     fb     vdd    0      div4
Xdfb  fb     fbh    vdd    0      div2
cwfb  fb     0      6f

* HOLD clears both flops until before the first quiet window
VHOLD hold   0      PWL(0 {vdd} {thold} {vdd} {thold+40p} 0)

* detector, pump, filter and hold switch
Xpfd  ref    fb     hold   up     upb    dn     dnb    vdd  0  pfd
cwup  up     0      2f
cwupb upb    0      2f
cwdn  dn     0      2f
cwdnb dnb    0      2f
VC0   icp0   0      0
VC1   icp1   0      0
Xcp   up     upb    dn     dnb    pout   icp0   icp1   ibcp ibamp vdd 0 cp
Vam   pout   vctrl  0
Xlpf  vctrl  0      lpf
Xvh   vctrl  0      vdd    0      vhold
cwvctrl vctrl 0     8f
Cvar  vctrl  0      {cvar}

* phase flag on UP and DN, as in the pll
* It is placed last, so the other devices draw the same mismatch as before
* it was added.
Xflag up     dn     hold   phok   vdd    0      phflag
cwphok phok  0      4f
cphok phok   0      10f

* corner markers, read back for the load table
Vkmos kmos   0      {sg13g2_lv_nmos_ctl}
Vkres kres   0      {rsh_rppd}
Vkcap kcap   0      {cap_cpara}
Bktmp ktemp  0      v=temper

* div4 state with D8 low, so FB rises on the second D8 fall
.ic v(xdiv4.xfirst.m)={vdd}  v(xdiv4.xfirst.mb)=0  v(xdiv4.xfirst.s)=0
+   v(xdiv4.xfirst.sb)={vdd} v(xdiv4.half)=0
+   v(xdiv4.xsecond.m)={vdd} v(xdiv4.xsecond.mb)=0 v(xdiv4.xsecond.s)=0
+   v(xdiv4.xsecond.sb)={vdd} v(xdiv4.qd)=0 v(xdiv4.qdb)={vdd} v(fb)=0
+   v(vctrl)={vpre} v(xlpf.nc1)={vpre}

.control
set num_threads=1
set ok = 1

* ----------------------------------------------------------------------------
* VCTRL load table
* ----------------------------------------------------------------------------
* One column per condition: model corner (NMOS ctl, rppd sheet, cap_cmim
* scale), supply and temperature, then the load in fF at 0.35, 0.575 and
* 0.80 V. Each column is one signoff sim run of the vctrl bench at that
* condition (ss cold is slow at -40 C, ff hot is fast at 125 C and 1.14 V).
*                      tt       slow     fast     ss cold  ff hot
compose tmos   values  1.2080   0.4939   1.4310   0.4939   1.4310
compose tres   values  260.0    286.0    234.0    286.0    234.0
compose tcap   values  1.0      1.1      0.9      1.1      0.9
compose tvdd   values  1.20     1.14     1.26     1.14     1.14
compose ttemp  values  27       125      (-40)    (-40)    125
compose tlow   values  1283     1225     1360     1221     1297
compose tmid   values  1084     1015     1167     982      1082
compose thigh  values  841      790      947      772      846

* ----------------------------------------------------------------------------
* FB edge and corner, REF held low
* ----------------------------------------------------------------------------
reset
tran 10p 3.5n 0 10p
let fbn = v(fb)/v(vdd)
let f0 = -1
meas tran f0 when fbn=0.5 rise=1 from=1.5n
set fbcase = "$&f0"
let supply = v(vdd)[0]
set supply = "$&supply"

let entry = -1
let column = 0
while column < length(tmos)
  let hit = 1
  if abs(v(kmos)[0] - tmos[column]) > 1e-3
    let hit = 0
  end
  if abs(v(kres)[0] - tres[column]) > 0.5
    let hit = 0
  end
  if abs(v(kcap)[0] - tcap[column]) > 1e-3
    let hit = 0
  end
  if abs(supply - tvdd[column]) > 1e-3
    let hit = 0
  end
  if abs(v(ktemp)[0] - ttemp[column]) > 0.1
    let hit = 0
  end
  if hit = 1
    let entry = column
  end
  let column = column + 1
end
set entry = "$&entry"
if $entry < 0
  set ok = 0
  echo the load table holds no column for this corner
end

* ICP codes
* Code 2 lay between codes 1 and 3 at every point in the runs that had it,
* so it is left out. A code outside 0 to 3 fails the bench before the cases.
set codes = ( 0 1 3 )
foreach code $codes
  let bit1 = floor($code/2)
  let bit0 = $code - 2*bit1
  set handled = 1
  if $code < 0
    set handled = 0
  end
  if $code > 3
    set handled = 0
  end
  if abs(bit0 - 0.5) <> 0.5
    set handled = 0
  end
  if $handled = 0
    set ok = 0
    echo ICP code $code is not handled
  end
end

set worst = 0
set nominal = 0
set resetw = 0
set es = 0
set slopes = 0
set flead = 0

* ----------------------------------------------------------------------------
* Static phase error, three points and three ICP codes
* ----------------------------------------------------------------------------
if $ok = 1
  foreach point 0.35 0.575 0.80
    foreach code $codes
      let bit1 = floor($code/2)
      let bit0 = $code - 2*bit1
      let vbit0 = bit0*$supply
      let vbit1 = bit1*$supply
      set vbit0 = "$&vbit0"
      set vbit1 = "$&vbit1"
      let cload = 0
      if $point = 0.35
        let cload = tlow[$entry]*1e-15
      end
      if $point = 0.575
        let cload = tmid[$entry]*1e-15
      end
      if $point = 0.80
        let cload = thigh[$entry]*1e-15
      end
      if cload = 0
        set ok = 0
        let cload = 1e-15
      end
      set cload = "$&cload"

      let tr1 = $fbcase + 5e-12
      let tr2 = tr1 + 5e-9
      let tstop = tr2 + 1.15e-9
      set tr1 = "$&tr1"
      set tr2 = "$&tr2"
      set tstop = "$&tstop"
      alterparam vpre = $point
      alterparam cvar = $cload
      alterparam ra = $tr1
      alterparam rb = $tr2
      reset
      alter VC0 dc = $vbit0
      alter VC1 dc = $vbit1
      tran 10p $tstop 0 10p

      * edges
      let a1 = $tr1 - 1e-9
      let a2 = $tr2 - 1e-9
      let refn = v(ref)/v(vdd)
      let fbn = v(fb)/v(vdd)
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
      * Each pulse window is preceded by a quiet window, whose charge is
      * taken off in proportion to length. It carries the current into the
      * pump's own output capacitance while VCTRL relaxes.
      let p10 = 1.3e-9
      let p11 = $tr1 - 0.4e-9
      let p12 = $tr1 + 1.1e-9
      let p20 = $tr2 - 1.9e-9
      let p21 = $tr2 - 0.4e-9
      let p22 = $tr2 + 1.1e-9
      let k1 = 0
      let k2 = 0
      let c1 = 0
      let c2 = 0
      meas tran k1 integ i(Vam) from=$&p10 to=$&p11
      meas tran c1 integ i(Vam) from=$&p11 to=$&p12
      meas tran k2 integ i(Vam) from=$&p20 to=$&p21
      meas tran c2 integ i(Vam) from=$&p21 to=$&p22
      if p11 - p10 < 0.5e-9
        set ok = 0
      end
      let q1 = c1 - k1*(p12 - p11)/(p11 - p10)
      let q2 = c2 - k2
      let slope = (q2 - q1)/(d2 - d1)
      if slope < 20e-6
        set ok = 0
        let slope = 1
      end
      if slope > 500e-6
        set ok = 0
      end
      let err = (d1 - q1/slope)*1e12
      echo point $point code $code cload $cload d1 $&d1 d2 $&d2 q1 $&q1 q2 $&q2 slope $&slope error_ps $&err
      if abs(err) > abs($worst)
        set worst = "$&err"
      end

      if $point = 0.575
        if $code = 1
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
        if $code = 3
          let ez = d1 - q1/slope
          set es = "$&ez"
          set slopes = "$&slope"
        end
      end
    end
  end
end

* ----------------------------------------------------------------------------
* FB leading by 300 ps and 1 ns, then one cycle at the lock point
* ----------------------------------------------------------------------------
* Mid-window and code 3. The second cycle's charge is read on the static
* line of that case and printed as the phase error that gives it.
if $slopes = 0
  set ok = 0
end
if $ok = 1
  let cload = tmid[$entry]*1e-15
  set cload = "$&cload"
  foreach ahead 300e-12 1e-9
    let tl0 = $fbcase + $ahead - 15e-12
    let tl1 = $fbcase + 5.04e-9 - ($es) - 15e-12
    let tend = tl1 + 1.15e-9
    set tl0 = "$&tl0"
    set tl1 = "$&tl1"
    set tend = "$&tend"
    alterparam vpre = 0.575
    alterparam cvar = $cload
    alterparam ra = $tl0
    alterparam rb = $tl1
    reset
    alter VC0 dc = $supply
    alter VC1 dc = $supply
    tran 10p $tend 0 10p

    let aa0 = $tl0 - 1.5e-9
    let aa1 = $tl1 - 1e-9
    let refn = v(ref)/v(vdd)
    let fbn = v(fb)/v(vdd)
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
    let qn = cn - kn
    let dumoff = (v(xcp.dum) - v(vctrl))*1000
    let dx = 0
    meas tran dx find dumoff at=$tl1
    let equiv = ($es + qn/$slopes - (dn - ($es)))*1e12
    echo ahead $ahead d0 $&d0 dnext $&dn qnext $&qn dummy_mv $&dx error_ps $&equiv
    if abs(equiv) > abs($flead)
      set flead = "$&equiv"
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $resetw = 0
  set ok = 0
end
if $ok = 1
  echo reset_pulse_ps = $resetw
  echo nominal_error_ps = $nominal
  echo phase_error_ps = $worst
  echo lead_error_ps = $flead
else
  echo no figures: the corner or a code or an edge or a charge was not as the bench expects
end
.endc
.end
