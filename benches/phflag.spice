phflag phase-lock flag against the detector's phase error
* ============================================================================
* phflag.spice        flag threshold and per-cycle verdicts
* ============================================================================
* The offset of a cycle is FB less REF at the sources, positive when FB is
* late. The threshold runs read it back at the detector's pins, where the
* loop's phase error is read.
*
* Every run starts with HOLD asserted, so PHOK starts low. A threshold run
* has two compared cycles. The first, at zero offset, must raise PHOK, and
* the second, at the offset under test, leaves PHOK high or clears it.

.param edge = 30p
.param t1   = 1.5n
.param o1   = 73p
.param o2   = 73p
.param o3   = 73p
.param o4   = -73p
.param o5   = -73p
.param o6   = -73p
.param o7   = 300p
.param o8   = -73p
.param o9   = -300p
.param o10  = 73p

* supply and bias
VDD   vdd    0      {vdd}
Xbias vdd    ibcp   ibamp  ibvco  ibbuf  vdd  0  bias
XMvco ibvco  ibvco  0      0      sg13_lv_nmos  w=6u   l=0.4u
XMbuf ibbuf  ibbuf  0      0      sg13_lv_nmos  w=2u   l=1u
cwibcp  ibcp  0     4f
cwibamp ibamp 0     4f
cwibvco ibvco 0     6f

* REF, 30 ps edges through 200 ohm, loaded by the CLK100 divider
VREF  refs   0      PULSE(0 {vdd} {t1-edge/2} {edge} {edge} {2.5n-edge} 5n)
RREF  refs   ref    200
Xdref ref    clk100 vdd    0      div2

* FB, each cycle moved by its own offset, loaded by the FBH divider
VFB   fbs    0      PWL(0 0
+      {t1+o1-edge/2} 0 {t1+o1+edge/2} {vdd} {t1+o1+2.5n-edge/2} {vdd} {t1+o1+2.5n+edge/2} 0
+      {t1+5n+o2-edge/2} 0 {t1+5n+o2+edge/2} {vdd} {t1+5n+o2+2.5n-edge/2} {vdd} {t1+5n+o2+2.5n+edge/2} 0
+      {t1+10n+o3-edge/2} 0 {t1+10n+o3+edge/2} {vdd} {t1+10n+o3+2.5n-edge/2} {vdd} {t1+10n+o3+2.5n+edge/2} 0
+      {t1+15n+o4-edge/2} 0 {t1+15n+o4+edge/2} {vdd} {t1+15n+o4+2.5n-edge/2} {vdd} {t1+15n+o4+2.5n+edge/2} 0
+      {t1+20n+o5-edge/2} 0 {t1+20n+o5+edge/2} {vdd} {t1+20n+o5+2.5n-edge/2} {vdd} {t1+20n+o5+2.5n+edge/2} 0
+      {t1+25n+o6-edge/2} 0 {t1+25n+o6+edge/2} {vdd} {t1+25n+o6+2.5n-edge/2} {vdd} {t1+25n+o6+2.5n+edge/2} 0
+      {t1+30n+o7-edge/2} 0 {t1+30n+o7+edge/2} {vdd} {t1+30n+o7+2.5n-edge/2} {vdd} {t1+30n+o7+2.5n+edge/2} 0
+      {t1+35n+o8-edge/2} 0 {t1+35n+o8+edge/2} {vdd} {t1+35n+o8+2.5n-edge/2} {vdd} {t1+35n+o8+2.5n+edge/2} 0
+      {t1+40n+o9-edge/2} 0 {t1+40n+o9+edge/2} {vdd} {t1+40n+o9+2.5n-edge/2} {vdd} {t1+40n+o9+2.5n+edge/2} 0
+      {t1+45n+o10-edge/2} 0 {t1+45n+o10+edge/2} {vdd} {t1+45n+o10+2.5n-edge/2} {vdd} {t1+45n+o10+2.5n+edge/2} 0)
RFB   fbs    fb     200
Xdfb  fb     fbh    vdd    0      div2
cwfb  fb     0      6f

* HOLD from the logic, released 1.2 ns before the first REF edge and
* asserted again after the verdict run's last cycle
VHOLD holds  0      PWL(0 {vdd} 0.3n {vdd} 0.34n 0 48.2n 0 48.24n {vdd})
RHOLD holds  hold   500

* detector, pump, filter and hold switch as in the pll
Xpfd  ref    fb     hold   up     upb    dn     dnb    vdd  0  pfd
cwup  up     0      2f
cwupb upb    0      2f
cwdn  dn     0      2f
cwdnb dnb    0      2f
VC0   icp0   0      {vdd}
VC1   icp1   0      0
Xcp   up     upb    dn     dnb    vctrl  icp0   icp1   ibcp ibamp vdd 0 cp
Xlpf  vctrl  0      lpf
Xvh   vctrl  hold   vdd    0      vhold
cwvctrl vctrl 0     8f
Cvar  vctrl  0      1p     ; varactors near mid-window

* flag, loaded by its wire and the logic
Xflag up     dn     hold   phok   vdd    0      phflag
cwphok phok  0      4f
cphok phok   0      10f

.ic v(vctrl)=0.575 v(xlpf.nc1)=0.575

.control
set num_threads=1
set ok = 1

* ----------------------------------------------------------------------------
* Verdict run, ten cycles
* ----------------------------------------------------------------------------
* Offsets by cycle: +73 three times, -73 three times, +300, -73, -300, +73.
* Each 300 ps cycle must clear PHOK for its whole cycle, and the 73 ps cycle
* after it must raise PHOK again. HOLD then rises at 48.2 ns and must clear
* PHOK within 1 ns. These offsets sit far from the threshold,
* so this run takes 20 ps steps. The threshold runs keep 10 ps, which read
* within 1.3 ps of a 5 ps run at tt where 20 ps read 3 ps high.
tran 10p 50n 0 20p
let supply = v(vdd)[0]
let high = 0.9*supply
let low = 0.1*supply
set supply = "$&supply"
set high = "$&high"
set low = "$&low"

let upon = v(up) gt 0.5*$supply
let dnon = v(dn) gt 0.5*$supply
let last = length(upon) - 1
let prev = last - 1
let upstep = upon[1,$&last] - upon[0,$&prev]
let dnstep = dnon[1,$&last] - dnon[0,$&prev]
let uprises = mean(upstep gt 0)*length(upstep)
let upfalls = mean(upstep lt 0)*length(upstep)
let dnrises = mean(dnstep gt 0)*length(dnstep)
let dnfalls = mean(dnstep lt 0)*length(dnstep)
echo verdict run: UP $&uprises rises $&upfalls falls, DN $&dnrises rises $&dnfalls falls
if abs(uprises - 10) > 0.5 or abs(upfalls - 10) > 0.5 or abs(dnrises - 10) > 0.5 or abs(dnfalls - 10) > 0.5
  set ok = 0
  echo the verdict run did not give exactly one UP and one DN pulse a cycle
end

set holds = 0
set clears = 0
set cleared = 0
if $ok = 1
  let keep = 0
  let sets = 0
  let clearlate = 0
  let clearearly = 0
  let endlevel = 0
  let heldlevel = 0
  meas tran keep min v(phok) from=2.5n to=31.5n
  meas tran clearlate max v(phok) from=32.5n to=36.5n
  meas tran sets min v(phok) from=37.5n to=41.5n
  meas tran clearearly max v(phok) from=42.5n to=46.4n
  meas tran endlevel min v(phok) from=47.5n to=48.2n
  meas tran heldlevel max v(phok) from=49.2n to=50n
  if keep > $high and sets > $high and endlevel > $high
    set holds = 1
  end
  if clearlate < $low and clearearly < $low
    set clears = 1
  end
  if heldlevel < $low
    set cleared = 1
  end
  echo verdict run: PHOK lowest $&keep V over the 73 ps cycles, highest $&clearlate and $&clearearly V after 300 ps
end

* ----------------------------------------------------------------------------
* Threshold, seven halvings of 73 to 300 ps for each sign
* ----------------------------------------------------------------------------
set late = 0
set early = 0
foreach sign 1 -1
  set lo = 73e-12
  set hi = 300e-12
  set lopin = 0
  set hipin = 0
  foreach step 1 2 3 4 5 6 7
    if $ok = 1
      let offset = $sign*0.5*($lo + $hi)
      set offset = "$&offset"
      alterparam o1 = 0
      alterparam o2 = $offset
      reset
      tran 10p 7.6n 0 10p

      let upon = v(up) gt 0.5*$supply
      let dnon = v(dn) gt 0.5*$supply
      let last = length(upon) - 1
      let prev = last - 1
      let upstep = upon[1,$&last] - upon[0,$&prev]
      let dnstep = dnon[1,$&last] - dnon[0,$&prev]
      let uprises = mean(upstep gt 0)*length(upstep)
      let upfalls = mean(upstep lt 0)*length(upstep)
      let dnrises = mean(dnstep gt 0)*length(dnstep)
      let dnfalls = mean(dnstep lt 0)*length(dnstep)
      if abs(uprises - 2) > 0.5 or abs(upfalls - 2) > 0.5 or abs(dnrises - 2) > 0.5 or abs(dnfalls - 2) > 0.5
        set ok = 0
        echo offset $offset: UP $&uprises rises $&upfalls falls, DN $&dnrises rises $&dnfalls falls, two each expected
      end

      let refn = v(ref)/$supply
      let fbn = v(fb)/$supply
      let tref = 0
      let tfb = 0
      let before = 0
      let after = 0
      meas tran tref when refn=0.5 rise=1 from=5.9n
      meas tran tfb when fbn=0.5 rise=1 from=5.9n
      meas tran before find v(phok) at=6.4n
      meas tran after find v(phok) at=7.5n
      let pin = abs(tfb - tref)
      let mid = abs($offset)
      if before < $high
        set ok = 0
        echo offset $offset: the zero-offset cycle left PHOK at $&before V
      end
      * PHOK still between the rails counts as cleared. It happens within
      * about a picosecond of the threshold, where the flop is metastable.
      if after > $high
        set lo = "$&mid"
        set lopin = "$&pin"
      else
        set hi = "$&mid"
        set hipin = "$&pin"
        if after > $low
          echo offset $offset: PHOK unresolved at $&after V
        end
      end
      echo offset $offset at the pins $&pin PHOK $&after
    end
  end

  * a bracket still on a bound of the search gives no threshold
  if $lopin > 0 and $hipin > 0
    let found = 0.5*($lopin + $hipin)*1e12
    if $sign = 1
      set late = "$&found"
    else
      set early = "$&found"
    end
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
if $ok = 1
  echo flag_at_73ps = $holds
  echo flag_at_300ps = $clears
  echo flag_under_hold = $cleared
  if $late > 0 and $early > 0
    echo threshold_late_ps = $late
    echo threshold_early_ps = $early
    if $late < $early
      echo threshold_ps = $late
    else
      echo threshold_ps = $early
    end
  else
    echo no threshold: a search ended on its bound
  end
else
  echo no figures: a run did not give clean detector pulses or a settled PHOK
end
.endc
.end
