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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Bands 0 to 7 at five VCTRL points
* ----------------------------------------------------------------------------
let freq   = vector(40)
let amp    = vector(40)
let ivdd   = vector(40)
let ibuf   = vector(40)
let ibias  = vector(40)
let ckhigh = vector(40)
let cklow  = vector(40)
let n = 0

foreach code 0 1 2 3 4 5 6 7
  foreach vc 0.35 0.4625 0.575 0.6875 0.8
    alterparam band = $code
    alterparam vctl = $vc
    reset
    tran 1p 4n 0 3.125p

    meas tran tstart when v(tp)=v(tn) rise=1  td=1.5n
    meas tran tstop  when v(tp)=v(tn) rise=11 td=1.5n
    let vdiff = v(tp) - v(tn)
    meas tran vmax max vdiff from=1.5n to=4n
    meas tran vmin min vdiff from=1.5n to=4n
    meas tran icore avg i(vddv) from=1.5n to=4n
    meas tran ibufs avg i(vddb) from=1.5n to=4n
    meas tran ibv avg i(vibv) from=1.5n to=4n
    meas tran ckmax max v(ck) from=1.5n to=4n
    meas tran ckmin min v(ck) from=1.5n to=4n
    let fnow = 10/(tstop - tstart)/1e9
    let anow = (vmax - vmin)/2
    set fstr = "$&fnow"
    set astr = "$&anow"
    set istr = "$&icore"
    set bstr = "$&ibufs"
    set vstr = "$&ibv"
    set hstr = "$&ckmax"
    set lstr = "$&ckmin"

    setplot const
    let freq[n] = $fstr
    let amp[n]  = $astr
    let ivdd[n] = -1000*$istr
    let ibuf[n] = -1000*$bstr
    let ibias[n] = 1e6*$vstr
    let ckhigh[n] = $hstr
    let cklow[n] = $lstr
    let n = n + 1
    destroy all
  end
end

* ----------------------------------------------------------------------------
* Band edges and adjacent pairs
* ----------------------------------------------------------------------------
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

* ----------------------------------------------------------------------------
* Band nearest 6.4 GHz at mid-window
* ----------------------------------------------------------------------------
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
let slope = 1000*(freq[mid-1,mid+2] - freq[mid-2,mid+1])/0.1125
let kvco_min_mhz_v = vecmin(slope)
let kvco_max_mhz_v = vecmax(slope)
let f_mid_ghz = freq[mid]
let vco_ma = ivdd[mid]
let vcobuf_ma = ibuf[mid]
let amp_diff_v = amp[mid]
let ibvco_ua = ibias[mid]
let amp_min_v = vecmin(amp)
let ck_high_min_v = vecmin(ckhigh)
let ck_low_max_v = vecmax(cklow)

print freq
print f_low_ghz f_high_ghz overlap_pct dcv_dcu_min
print kvco_band kvco_mhz_v kvco_min_mhz_v kvco_max_mhz_v f_mid_ghz
print vco_ma vcobuf_ma ibvco_ua amp_diff_v amp_min_v
print ck_high_min_v ck_low_max_v
.endc

.end
