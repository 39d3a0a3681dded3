divbuf: 3.2 GHz output duty cycle through the divider chain and output mux
* ============================================================================
* divbuf.spice        CLKOUT duty cycle on the D2 tap
* ============================================================================
* The tank is a differential sine through 400 ohm a side at the least tank
* amplitude over the corners (0.82 V peak differential at the slow corner).
.param fin  = 6.4g
.param amp  = 0.41
.param vcm  = 0.72

vdd    vdd    0  {vdd}

* tank source
vtp    tankp  0  sin({vcm} {amp} {fin} 0 0 0)
vtn    tankn  0  sin({vcm} {amp} {fin} 0 0 180)
rtp    tankp  tp 400
rtn    tankn  tn 400
cwtp   tp     0  6f
cwtn   tn     0  6f

* divider chain, D2 selected, output enabled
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

.control
set num_threads=1

* 200 steps a VCO period. The run starts cold (uic) because the operating
* point can fail to converge with the dividers at mid-rail. The select takes
* one D8 cycle to reach the mux, so 36 periods settle before the duty cycle
* is taken over five CLKOUT cycles.
let per   = 1/6.4e9
let tstep = per/200
let tstop = 52*per
tran $&tstep $&tstop 0 $&tstep uic

let vh = 0.5*v(vdd)[0]
let t0 = 36*per
meas tran trise1 when v(clkout)=$&vh rise=1 td=$&t0
meas tran tfall1 when v(clkout)=$&vh fall=1 td=trise1
meas tran trise9 when v(clkout)=$&vh rise=6 td=$&t0
meas tran tfall9 when v(clkout)=$&vh fall=1 td=trise9

* D2 path delays, each from the last CK falling edge (v(xdiv.ck)) before
* the CLKOUT edge
let tr0 = trise9 - per
let tf0 = tfall9 - per
meas tran tckr when v(xdiv.ck)=$&vh fall=1 td=$&tr0
meas tran tckf when v(xdiv.ck)=$&vh fall=1 td=$&tf0

let period     = (trise9 - trise1)/5
let duty_pct   = 100*((tfall1 - trise1) + (tfall9 - trise9))/(2*period)
let d2_rise_ps = (trise9 - tckr)*1e12
let d2_fall_ps = (tfall9 - tckf)*1e12
echo "duty_pct = $&duty_pct"
echo "d2_rise_ps = $&d2_rise_ps"
echo "d2_fall_ps = $&d2_fall_ps"
.endc
.end
