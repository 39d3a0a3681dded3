vctrl: capacitance on the VCTRL node across the window
* ============================================================================
* vctrl.spice        VCTRL node load, oscillator running
* ============================================================================
* VCTRL is ramped by 20 mV from a source through a 0 V ammeter while the tank
* runs. The charge is read at the same tank phase before and after the ramp,
* because the varactors' own ripple charge is many times the charge sought.
* The ramp waits 60 ns, because the varactor gate bias pushes charge through
* VCTRL for several of its 7 ns time constants after the tank starts.

.param vstart=0.35 vstep=0.02

* supplies and static controls
vdd   vdd  0 {vdd}
ven   en   0 {vdd}
vb0   b0   0 {vdd}
vb1   b1   0 {vdd}
vb2   b2   0 0
vicp0 icp0 0 {vdd}
vicp1 icp1 0 {vdd}

* pump idle, hold off
xbias en ibcp ibamp ibvco ibbuf vdd 0 bias
xcp   0 vdd 0 vdd vctrl icp0 icp1 ibcp ibamp vdd 0 cp
xvh   vctrl 0 vdd 0 vhold

* oscillator and its load
xvco  tp tn vctrl b0 b1 b2 ibvco vdd 0 vco
xcoil tp tn 0 coil
xbuf  tp tn ck ckb vdd 0 vcobuf
xtspc ck d2 vdd 0 tspc_div2
cwvctrl vctrl 0 8f
cwtp    tp    0 6f
cwtn    tn    0 6f

* ramp through the ammeter
vramp src  0 pwl(0 {vstart} 60n {vstart} 62n {vstart+vstep})
vam   src  vctrl 0

.ic v(tp)={vdd/2+0.1} v(tn)={vdd/2-0.1}

.control
set num_threads=1

* The mid point steps across 0.575 V, as the model bench does.
foreach point 0.35 0.575 0.80
  if $point = 0.35
    alterparam vstart=0.35
    alterparam vstep=0.02
    let dv = 0.02
  end
  if $point = 0.575
    alterparam vstart=0.565
    alterparam vstep=0.02
    let dv = 0.02
  end
  if $point = 0.80
    alterparam vstart=0.80
    alterparam vstep=-0.02
    let dv = -0.02
  end
  reset
  tran 3.125p 64n 0 3.125p
  let q = integ(i(vam))
  let vd = v(tp) - v(tn)
  meas tran ta when vd=0 rise=last from=58.5n to=60n
  meas tran tb when vd=0 rise=last from=62.5n to=64n
  meas tran qa find q at=ta
  meas tran qb find q at=tb
  let cload = (qb - qa) / dv * 1e15
  if $point = 0.35
    set clow = "$&cload"
  end
  if $point = 0.575
    set cmid = "$&cload"
  end
  if $point = 0.80
    set chigh = "$&cload"
  end
end

* a load outside 0.1 to 5 pF means the node had not settled
if $clow > 100
  if $clow < 5000
    echo "cload_low_ff = $clow"
  end
end
if $cmid > 100
  if $cmid < 5000
    echo "cload_mid_ff = $cmid"
  end
end
if $chigh > 100
  if $chigh < 5000
    echo "cload_high_ff = $chigh"
  end
end
.endc
.end
