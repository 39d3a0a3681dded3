pfdcp static phase error of detector, pump and filter
* ============================================================================
* pfdcp.spice         static phase error at three VCTRL points and three codes
* ============================================================================
* FB runs 40 ps a cycle slower than REF, so the second and third reference
* cycles see FB 20 ps ahead and 20 ps behind. The zero of the pump charge
* per cycle on the line through those two cycles is the static phase error,
* positive when FB lags REF. Cvar stands in for the oscillator's load on
* VCTRL as the vctrl bench measured it at the window ends (interpolated at
* mid-window), because the ripple on VCTRL moves the error.

.param vpre = 0.575
.param tper = 5n
.param tstep = 40p
.param cvar  = 0.905p

* supply and bias
VDD   vdd    0      {vdd}
Xbias vdd    ibcp   ibamp  ibvco  ibbuf  vdd  0  bias
XMvco ibvco  ibvco  0      0      sg13_lv_nmos  w=10u  l=1u
XMbuf ibbuf  ibbuf  0      0      sg13_lv_nmos  w=2u   l=1u

* clocks, 40 ps edges through a source resistance
VREF  refs   0      PULSE(0 {vdd} 1n              40p 40p {tper/2-40p} {tper})
VFB   fbs    0      PULSE(0 {vdd} {1n-1.5*tstep}  40p 40p {tper/2-40p} {tper+tstep})
RREF  refs   ref    500
RFB   fbs    fb     500

* HOLD clears both flops before the first edge. Without it UPB starts half-way
* and the first pulse throws VCTRL and the dummy node off for several cycles.
VHOLD hold   0      PWL(0 {vdd} 0.4n {vdd} 0.44n 0)

* detector, pump and filter
Xpfd  ref    fb     hold   up     upb    dn    dnb   vdd  0  pfd
VC0   icp0   0      {vdd}
VC1   icp1   0      0
Xcp   up     upb    dn     dnb    pout   icp0  icp1  ibcp ibamp vdd 0 cp
Vam   pout   vctrl  0
Xlpf  vctrl  0      lpf

* oscillator load
Cvar  vctrl  0      {cvar}
.ic v(vctrl)={vpre} v(xlpf.nc1)={vpre}

.control
set num_threads=1
let worst = 0
let resetw = 0
foreach point 0.35 0.575 0.80
  foreach code 0 1 3
    alterparam vpre = $point
    if $point = 0.35
      alterparam cvar = 1.251p
    end
    if $point = 0.575
      alterparam cvar = 0.905p
    end
    if $point = 0.80
      alterparam cvar = 0.559p
    end
    reset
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
    * 10 ps steps, because at 25 ps the charge per cycle was off by up to 25 ps
    tran 5p 13.5n 0 10p
    meas tran q1 integ i(Vam) from=3.5n to=8.5n
    meas tran q2 integ i(Vam) from=8.5n to=13.5n
    let d1 = -20e-12
    let d2 = 20e-12
    let err = (d1 - q1*(d2-d1)/(q2-q1))*1e12
    echo point $point code $code q1 $&q1 q2 $&q2 error_ps $&err
    if abs(err) > abs(worst)
      let worst = err
    end
    if $point = 0.575
      if $code = 1
        meas tran wup trig v(up) val=0.6 rise=2 targ v(up) val=0.6 fall=2
        meas tran wdn trig v(dn) val=0.6 rise=2 targ v(dn) val=0.6 fall=2
        let resetw = min(wup, wdn)*1e12
      end
    end
  end
end
echo reset_pulse_ps = $&resetw
echo phase_error_ps = $&worst
.endc
.end
