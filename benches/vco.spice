vco bands across the VCTRL window
* ============================================================================
* vco.spice           oscillator bands across the VCTRL window
* ============================================================================

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
.param band=0 vctl=0.575

* ----------------------------------------------------------------------------
* Bias, control and band code
* ----------------------------------------------------------------------------
vddv   vddv   0      {vdd}
vdda   vdda   0      {vdd}
xbias  vdda ibcp ibamp ibvcos ibbuf vdda 0  bias
vibv   ibvcos ibvco  0

* sources stand in for the other consumers' diode-connected NMOS
vibcp  ibcp   0      0.5
viba   ibamp  0      0.5
vibb   ibbuf  0      0.5

vctl   vctls  0      {vctl}
rctl   vctls  vctrl  1k
cfilt  vctrl  0      0.4p    ; loop filter C2

vb0    b0s    0      {vdd*(band-2*floor(band/2))}
vb1    b1s    0      {vdd*(floor(band/2)-2*floor(band/4))}
vb2    b2s    0      {vdd*floor(band/4)}
rb0    b0s    b0     1k
rb1    b1s    b1     1k
rb2    b2s    b2     1k

* ----------------------------------------------------------------------------
* Oscillator and coil
* ----------------------------------------------------------------------------
xvco   tp tn vctrl b0 b1 b2 ibvco vddv 0  vco
xcoil  tp tn 0  coil
cwtp   tp     0      8f
cwtn   tn     0      8f

* ----------------------------------------------------------------------------
* Buffer and its loads
* ----------------------------------------------------------------------------
vddb   vddb   0      {vdd}
xbuf   tp tn ck ckb vddb 0  vcobuf
cwck   ck     0      5f
cwckb  ckb    0      5f

* first divider on CK, and an inverter of the retiming latch's clock load
* on CKB
vddd   vddd   0      {vdd}
xdiv   ck d2 vddd 0  tspc_div2
cwd2   d2     0      3f
xlp    lckb   ckb    vddd   vddd  sg13_lv_pmos  w=2u    l=0.13u
xln    lckb   ckb    0      0     sg13_lv_nmos  w=1.5u  l=0.13u

* start-up kick
* A current pulse leaves the varactor coupling capacitors at their DC
* charge. An .ic kick moves it, and it then settles with a 6 ns time
* constant, well past the measurement window.
ikick  tn     tp     pulse(0 2m 10p 10p 10p 20p 1)

* run temperature, read back by the drift check
btemp  tsense 0      v=temper

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Point acceptance
* ----------------------------------------------------------------------------
* A point counts only when the tank amplitude in the last window is above
* the floor and within the settling tolerance of the window before, and CK
* rises through 0.8 VDD and falls through 0.2 VDD exactly once a tank cycle
* over the timed cycles. Other points keep the marker and add to
* dead_points.
let marker    = -1
let amp_floor = 0.4          ; V, differential peak
let settle    = 0.05         ; last window against the one before
let t_early   = 2.5n
let t_late    = 3.25n
let t_end     = 4n
let hold_frac = 0.479        ; vhold tap, fraction of VDD

* ----------------------------------------------------------------------------
* Bands 0 to 7 at five VCTRL points, then two drift points
* ----------------------------------------------------------------------------
* Points 0 to 39 step VCTRL fastest. Points 40 and 41 run at the other
* temperature extreme: the band just below 6.4 GHz at the hold point at
* 0.80 V, and the band just above it at 0.35 V.
let freq   = vector(40)*0 + marker
let amp    = vector(40)*0 + marker
let ivdd   = vector(40)*0 + marker
let ibuf   = vector(40)*0 + marker
let ibias  = vector(40)*0 + marker
let ckhigh = vector(40)*0 + marker
let cklow  = vector(40)*0 + marker
let fdrift = vector(2)*0 + marker
let fhold  = vector(8)*0 + marker
let n = 0
let dead_points = 0
let t_run  = 27
let supply = 1.2
let below  = -1
let above  = -1

foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41

  * band chosen here, from the hold-point frequencies
  if n > 39.5 and n < 40.5
    if dead_points > 0.5
      break
    end
    let hold = hold_frac*supply
    let seg = floor((hold - 0.35)/0.1125)
    let frac = (hold - 0.35)/0.1125 - seg
    foreach k 0 1 2 3 4 5 6 7
      let i = 5*$k + seg
      let fhold[$k] = freq[i] + frac*(freq[i+1] - freq[i])
    end
    foreach k 7 6 5 4 3 2 1 0
      if fhold[$k] < 6.4
        let below = $k
      end
    end
    let above = below - 1
    if above < -0.5
      break
    end
    let t_other = 125
    if t_run > 42.5
      let t_other = -40
    end
  end

  if n < 40
    let code = floor(n/5)
    let vc = 0.35 + 0.1125*(n - 5*code)
  else
    let code = below
    let vc = 0.8
    if n > 40.5
      let code = above
      let vc = 0.35
    end
  end
  alterparam band = $&code
  alterparam vctl = $&vc
  reset

  * reset restores the deck's temperature, so the drift points set theirs after it
  if n > 39.5
    option temp=$&t_other
  end
  tran 1p $&const.t_end 0 3.125p

  * amplitude in two windows
  let vdiff = v(tp) - v(tn)
  meas tran hi_early max vdiff from=$&const.t_early to=$&const.t_late
  meas tran lo_early min vdiff from=$&const.t_early to=$&const.t_late
  meas tran hi_late  max vdiff from=$&const.t_late  to=$&const.t_end
  meas tran lo_late  min vdiff from=$&const.t_late  to=$&const.t_end
  let a_early = (hi_early - lo_early)/2
  let a_late  = (hi_late - lo_late)/2

  * supply, temperature, currents and CK levels
  meas tran vsup  avg v(vddv)   from=$&const.t_late to=$&const.t_end
  meas tran tnow  avg v(tsense) from=$&const.t_late to=$&const.t_end
  meas tran icore avg i(vddv)   from=$&const.t_early to=$&const.t_end
  meas tran ibufs avg i(vddb)   from=$&const.t_early to=$&const.t_end
  meas tran ibv   avg i(vibv)   from=$&const.t_early to=$&const.t_end
  meas tran ckmax max v(ck)     from=$&const.t_late to=$&const.t_end
  meas tran ckmin min v(ck)     from=$&const.t_late to=$&const.t_end

  * tank rises from the samples
  * Each count is the number of sample pairs where a level is first passed.
  let np     = length(time)
  let tpair  = time[1,np-1]
  let idx    = vector(np-1)
  let big    = 10*np
  let after  = tpair ge const.t_early
  let pos    = vdiff gt 0
  let ckup   = v(ck) gt 0.8*vsup
  let ckdown = v(ck) lt 0.2*vsup
  let rises  = (pos[1,np-1] - pos[0,np-2]) gt 0.5
  let ckrise = (ckup[1,np-1] - ckup[0,np-2]) gt 0.5
  let ckfall = (ckdown[1,np-1] - ckdown[0,np-2]) gt 0.5
  let n_timed = mean(rises*after)*(np-1)

  * settled amplitude
  let good = 1
  if a_late < const.amp_floor
    let good = 0
  end
  if abs(a_late - a_early) > const.settle*a_early
    let good = 0
  end
  if n_timed < 4.5
    let good = 0
  end

  * frequency over whole cycles after t_early
  * The first crossing the sample count sees may be interpolated to just
  * before t_early, so one cycle fewer is timed than counted.
  let fnow   = const.marker
  let ftimed = const.marker
  let n_up   = const.marker
  let n_down = const.marker
  let cycles = 0
  if good > 0.5
    let last = n_timed - 1
    meas tran t_first when v(tp)=v(tn) rise=1 td=$&const.t_early
    meas tran t_last  when v(tp)=v(tn) rise=$&last td=$&const.t_early
    let cycles = last - 1
    let period = (t_last - t_first)/cycles
    let ftimed = 1/period/1e9

    * CK edges over exactly the timed cycles
    * The window is shifted to start half a cycle before a CK edge, so no
    * edge sits on its ends where one sample decides whether it counts.
    foreach edge rise fall
      let mask  = ck$edge
      let first = vecmin(idx + big*((mask & (tpair ge t_first)) lt 0.5))
      let edges = const.marker
      if first < np - 1.5
        let w_start = tpair[first] - period/2
        while w_start > t_first
          let w_start = w_start - period
        end
        let w_stop = w_start + cycles*period
        let edges  = mean(mask & (tpair ge w_start) & (tpair lt w_stop))*(np-1)
      end
      let ck_$edge = edges
    end
    let n_up   = ck_rise
    let n_down = ck_fall
    if abs(n_up - cycles) > 0.5
      let good = 0
    end
    if abs(n_down - cycles) > 0.5
      let good = 0
    end
  end
  if good > 0.5
    let fnow = ftimed
  end
  echo "point band $&const.code vctrl $&const.vc at $&tnow C: $&ftimed GHz, $&a_late V after $&a_early V, CK $&ckmin to $&ckmax V, CK rises $&n_up falls $&n_down in $&cycles cycles, counted $&good"

  set gstr = "$&good"
  set fstr = "$&fnow"
  set astr = "$&a_late"
  set istr = "$&icore"
  set bstr = "$&ibufs"
  set vstr = "$&ibv"
  set hstr = "$&ckmax"
  set lstr = "$&ckmin"
  set sstr = "$&vsup"
  set tstr = "$&tnow"

  setplot const
  if n < 40
    let supply = $sstr
    let t_run  = $tstr
    if $gstr > 0.5
      let freq[n]   = $fstr
      let amp[n]    = $astr
      let ivdd[n]   = -1000*$istr
      let ibuf[n]   = -1000*$bstr
      let ibias[n]  = 1e6*$vstr
      let ckhigh[n] = $hstr
      let cklow[n]  = $lstr
    else
      let dead_points = dead_points + 1
    end
  else
    if $gstr > 0.5
      let fdrift[n-40] = $fstr
    end
  end
  let n = n + 1
  destroy all
end

print freq
print dead_points

* ----------------------------------------------------------------------------
* Figures, only with every point counted
* ----------------------------------------------------------------------------
if dead_points < 0.5

  * band edges and adjacent pairs
  let f_low_ghz  = vecmin(freq)
  let f_high_ghz = vecmax(freq)
  let cap = 1/(freq*freq)
  let overlap_pct = 1000
  let dcv_dcu_min = 1000

  foreach k 0 1 2 3 4 5 6
    let lo = 5*$k
    let hi = lo + 4
    let fast_lo = vecmin(freq[lo,hi])
    let fast_hi = vecmax(freq[lo,hi])
    let slow_lo = vecmin(freq[lo+5,hi+5])
    let slow_hi = vecmax(freq[lo+5,hi+5])
    let span = fast_hi - fast_lo
    if slow_hi - slow_lo < span
      let span = slow_hi - slow_lo
    end
    let top = fast_hi
    if slow_hi < top
      let top = slow_hi
    end
    let bottom = fast_lo
    if slow_lo > bottom
      let bottom = slow_lo
    end
    let overlap_$k = 100*(top - bottom)/span

    let swing = (cap[lo] - cap[hi] + cap[lo+5] - cap[hi+5])/2
    let step = mean(cap[lo+5,hi+5] - cap[lo,hi])
    let dcv_dcu_$k = swing/step

    print overlap_$k dcv_dcu_$k
    if overlap_$k < overlap_pct
      let overlap_pct = overlap_$k
    end
    if dcv_dcu_$k < dcv_dcu_min
      let dcv_dcu_min = dcv_dcu_$k
    end
  end
  print f_low_ghz f_high_ghz overlap_pct dcv_dcu_min

  * KVCO over the window, bands that reach 6.4 GHz
  let kvco_bands = 0
  let kvco_min_mhz_v = 1e6
  let kvco_max_mhz_v = -1e6
  foreach k 0 1 2 3 4 5 6 7
    let lo = 5*$k
    let hi = lo + 4
    if vecmin(freq[lo,hi]) <= 6.4
      if vecmax(freq[lo,hi]) >= 6.4
        let slope = 1000*(freq[lo+1,hi] - freq[lo,hi-1])/0.1125
        if vecmin(slope) < kvco_min_mhz_v
          let kvco_min_mhz_v = vecmin(slope)
        end
        if vecmax(slope) > kvco_max_mhz_v
          let kvco_max_mhz_v = vecmax(slope)
        end
        let kvco_bands = kvco_bands + 1
      end
    end
  end
  print kvco_bands
  if kvco_bands > 0.5
    print kvco_min_mhz_v kvco_max_mhz_v
  end

  * band nearest 6.4 GHz at mid-window
  let nearest = 0
  let error = 1000
  foreach k 0 1 2 3 4 5 6 7
    let mid = 5*$k + 2
    if abs(freq[mid] - 6.4) < error
      let error = abs(freq[mid] - 6.4)
      let nearest = $k
    end
  end
  let mid = 5*nearest + 2
  let kvco_band = nearest
  let kvco_mhz_v = 1000*(freq[mid+1] - freq[mid-1])/0.225
  let f_mid_ghz = freq[mid]
  let vco_ma = ivdd[mid]
  let vcobuf_ma = ibuf[mid]
  let amp_diff_v = amp[mid]
  let ibvco_ua = ibias[mid]
  let amp_min_v = vecmin(amp)
  let ck_high_min_v = vecmin(ckhigh)
  let ck_low_max_v = vecmax(cklow)
  print kvco_band kvco_mhz_v f_mid_ghz
  print vco_ma vcobuf_ma ibvco_ua amp_diff_v amp_min_v
  print ck_high_min_v ck_low_max_v
end

* ----------------------------------------------------------------------------
* Drift, bands either side of 6.4 GHz at the other temperature extreme
* ----------------------------------------------------------------------------
* The band below 6.4 GHz must still reach it at 0.80 V, and the band above
* at 0.35 V. The figure is the smaller of the two margins.
if vecmin(fdrift) > 0
  let margin_below = 1000*(fdrift[0] - 6.4)
  let margin_above = 1000*(6.4 - fdrift[1])
  let drift_margin_mhz = margin_below
  if margin_above < drift_margin_mhz
    let drift_margin_mhz = margin_above
  end
  print below above t_other margin_below margin_above
  print drift_margin_mhz
end
.endc

.end
