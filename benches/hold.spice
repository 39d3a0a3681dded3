hold VCTRL drift under HOLD with FB off frequency
* ============================================================================
* hold.spice          VCTRL drift while HOLD is asserted, FB 5 % off REF
* ============================================================================
* A second vhold with nothing on its VCTRL pin gives the hold value at the
* corner, and drift is measured against it.

.param holdv = {0.4792*vdd}

* supply and bias
VDD   vdd    0      {vdd}
Xbias vdd    ibcp   ibamp  ibvco  ibbuf  vdd  0  bias
XMvco ibvco  ibvco  0      0      sg13_lv_nmos  w=10u  l=1u
XMbuf ibbuf  ibbuf  0      0      sg13_lv_nmos  w=2u   l=1u

* clocks, 200 MHz and 210 MHz, 40 ps edges through a source resistance
VREF  refs   0      PULSE(0 {vdd} 1n 40p 40p 2.46n   5n)
VFB   fbs    0      PULSE(0 {vdd} 2n 40p 40p 2.341n  4.762n)
RREF  refs   ref    500
RFB   fbs    fb     500
VHOLD hold   0      {vdd}

* detector, pump, filter and hold
Xpfd  ref    fb     hold   up     upb    dn    dnb   vdd  0  pfd
VC0   icp0   0      {vdd}
VC1   icp1   0      {vdd}
Xcp   up     upb    dn     dnb    vctrl  icp0  icp1  ibcp ibamp vdd 0 cp
Xlpf  vctrl  0      lpf
Xhold vctrl  hold   vdd    0      vhold
Xref  vref   hold   vdd    0      vhold
Cref  vref   0      10f
.ic v(vctrl)={holdv} v(xlpf.nc1)={holdv}

.control
set num_threads=1
tran 10p 801n 0 100p
let drift = (v(vctrl) - v(vref))*1000
meas tran dmax max drift from=1n to=801n
meas tran dmin min drift from=1n to=801n
meas tran hold_v avg v(vref) from=1n to=801n
meas tran up_max max v(up) from=1n to=801n
meas tran dn_max max v(dn) from=1n to=801n
if abs(dmax) > abs(dmin)
  let worst = dmax
else
  let worst = dmin
end
echo hold_value_v = $&hold_v
echo drift_mv = $&worst
.endc
.end
