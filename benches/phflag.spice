phflag phase-lock flag against the detector's phase error
* ============================================================================
* phflag.spice        flag threshold and per-cycle verdicts
* ============================================================================
* The offset of a cycle is FB less REF at the sources, positive when FB is
* late. The threshold runs read it back at the detector's pins, where the
* loop's phase error is read.
*
* The verdict run starts with HOLD asserted, so PHOK starts low. A threshold
* run starts from the settled lock state instead, with HOLD low and PHOK
* held high by .ic, and has one compared cycle at the offset under test,
* which leaves PHOK high or clears it.

.param edge  = 30p
.param t1    = 1.5n
.param o1    = 73p
.param o2    = 73p
.param o3    = 73p
.param o4    = -73p
.param o5    = -73p
.param o6    = -73p
.param o7    = 300p
.param o8    = -73p
.param o9    = -300p
.param o10   = 73p
.param lock  = 0
.param upbic = {vdd}
.param bfic  = {vdd}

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
* asserted again after the verdict run's last cycle, low from the start in
* a threshold run
VHOLD holds  0      PWL(0 {vdd*(1-lock)} 0.3n {vdd*(1-lock)} 0.34n 0 48.2n 0 48.24n {vdd})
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

* settled state
* Under HOLD the operating point takes these values anyway. A threshold run
* starts as the locked loop stands just before a REF edge: PHOK high, each
* divider one edge on, and the detector flops' dynamic nodes at the levels
* that the verdict run reads before its second cycle. The last falling edges
* lift those nodes above VDD. Started at VDD with both dividers one edge
* behind, the late threshold read one search step higher in 5 of 12 samples
* at tt.
.ic v(vctrl)=0.575     v(xlpf.nc1)=0.575
.ic v(xflag.s)={vdd*(1-lock)}   v(upb)={upbic}   v(xpfd.bf)={bfic}
.ic v(xdref.m)={vdd*lock}  v(xdref.mb)={vdd*(1-lock)}  v(xdref.s)={vdd*(1-lock)}  v(xdref.sb)={vdd*lock}  v(clk100)={vdd*(1-lock)}
.ic v(xdfb.m)={vdd*lock}   v(xdfb.mb)={vdd*(1-lock)}   v(xdfb.s)={vdd*(1-lock)}   v(xdfb.sb)={vdd*lock}   v(fbh)={vdd*(1-lock)}

.control
set num_threads=1
set ok = 1

* ----------------------------------------------------------------------------
* Verdict run, ten cycles
* ----------------------------------------------------------------------------
* Offsets by cycle: +73 three times, -73 three times, +300, -73, -300, +73.
* Each 300 ps cycle must clear PHOK for its whole cycle, and the 73 ps cycle
* after it must raise PHOK again. HOLD then rises at 48.2 ns and must clear
* PHOK within 1 ns. These offsets sit far from the threshold, so this run
* takes steps of up to 100 ps. A threshold search with 100 ps steps read at
* most 5.4 ps above one with 5 ps steps (tt, three samples).
tran 10p 50n 0 100p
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
* Threshold, bisection on a grid of 128 steps from 73 to 300 ps
* ----------------------------------------------------------------------------
* Seven halvings of the whole grid give the late threshold to one step. The
* early search starts on the 16 steps that hold the late result and moves
* 16 steps at a time while it ends on an untested bound. Neither 73 nor
* 300 ps is run, so a search that ends there gives no threshold.
*
* Each run has one compared cycle. Its earlier edge comes 100 ps after the
* start, as the second cycle does after the verdict run reads the dynamic
* nodes. Runs take 10 ps steps, which read within one search step of 5 ps
* steps, and so does a start at 50 or 200 ps. PHOK must stay high until the
* later edge and is read 0.7 ns after it, the shortest wait of the
* two-cycle runs that this search replaced (at 300 ps).
let upbic = 0
let bfic = 0
meas tran upbic find v(upb) at=6.4n
meas tran bfic find v(xpfd.bf) at=6.4n
echo dynamic nodes before the second cycle: UPB $&upbic V, FB flop $&bfic V
alterparam upbic = $&upbic
alterparam bfic = $&bfic
alterparam lock = 1
reset

* The direct Newton attempt never converges on this deck, and skipping it
* saves about 140 iterations a run. The verdict run's operating point keeps it.
option noopiter

set late = 0
set early = 0
set lateklo = -1
foreach sign 1 -1
  set klo = 0
  set khi = 128
  if $sign < 0 and $lateklo >= 0
    let bound = 16*floor($lateklo/16)
    set klo = "$&bound"
    let bound = bound + 16
    set khi = "$&bound"
  end
  set lopin = 0
  set hipin = 0
  set searching = 1
  repeat 24
    if $ok = 1 and $searching = 1

      * next grid point, or an untested bound inside the grid
      set k = -1
      if $khi - $klo > 1
        let point = floor(($klo + $khi)/2)
        set k = "$&point"
      else
        if $lopin = 0 and $klo > 0
          set k = $klo
        else
          if $hipin = 0 and $khi < 128
            set k = $khi
          end
        end
      end
      if $k < 0
        set searching = 0
      end
    end

    if $ok = 1 and $searching = 1
      let offset = $sign*(73e-12 + $k*227e-12/128)
      let refat = 100e-12 + 0.5*(abs(offset) - offset)
      let fbat = refat + offset
      let readat = refat + 0.5*(abs(offset) + offset) + 0.7e-9
      let stopat = readat + 20e-12
      set offset = "$&offset"
      set readat = "$&readat"
      set stopat = "$&stopat"

      * sources
      let refpulse = vector(7)
      let refpulse[0] = 0
      let refpulse[1] = $supply
      let refpulse[2] = refat - 15e-12
      let refpulse[3] = 30e-12
      let refpulse[4] = 30e-12
      let refpulse[5] = 2.47e-9
      let refpulse[6] = 5e-9
      let fbpwl = vector(10)
      let fbpwl[0] = 0
      let fbpwl[1] = 0
      let fbpwl[2] = fbat - 15e-12
      let fbpwl[3] = 0
      let fbpwl[4] = fbat + 15e-12
      let fbpwl[5] = $supply
      let fbpwl[6] = fbat + 2.485e-9
      let fbpwl[7] = $supply
      let fbpwl[8] = fbat + 2.515e-9
      let fbpwl[9] = 0
      alter @vref[pulse] = refpulse
      alter @vfb[pwl] = fbpwl
      tran 10p $stopat 0 10p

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
      if abs(uprises - 1) > 0.5 or abs(upfalls - 1) > 0.5 or abs(dnrises - 1) > 0.5 or abs(dnfalls - 1) > 0.5
        set ok = 0
        echo offset $offset: UP $&uprises rises $&upfalls falls, DN $&dnrises rises $&dnfalls falls, one each expected
      end

      let refn = v(ref)/$supply
      let fbn = v(fb)/$supply
      let tref = 0
      let tfb = 0
      let before = 0
      let after = 0
      meas tran tref when refn=0.5 rise=1
      meas tran tfb when fbn=0.5 rise=1
      let pin = abs(tfb - tref)
      let lateedge = 0.5*(tref + tfb + pin)
      meas tran before min v(phok) from=0 to=$&lateedge
      meas tran after find v(phok) at=$readat
      if before < $high
        set ok = 0
        echo offset $offset: PHOK fell to $&before V before the later edge
      end

      * PHOK still between the rails counts as cleared. It happens within
      * about a picosecond of the threshold, where the flop is metastable.
      if after > $high
        if $k = $khi
          let bound = $k + 16
          if bound > 128
            let bound = 128
          end
          set khi = "$&bound"
          set hipin = 0
        end
        set klo = $k
        set lopin = "$&pin"
      else
        if $k = $klo
          let bound = $k - 16
          if bound < 0
            let bound = 0
          end
          set klo = "$&bound"
          set lopin = 0
        end
        set khi = $k
        set hipin = "$&pin"
        if after > $low
          echo offset $offset: PHOK unresolved at $&after V
        end
      end
      echo offset $offset at the pins $&pin PHOK $&after
    end
  end

  * a bracket still on a bound of the grid gives no threshold
  if $lopin > 0 and $hipin > 0
    let found = 0.5*($lopin + $hipin)*1e12
    if $sign > 0
      set late = "$&found"
      set lateklo = $klo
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
