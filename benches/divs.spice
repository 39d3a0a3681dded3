divs: static dividers, edge count and swing at 800 and 200 MHz
* ============================================================================
* divs.spice          static dividers, edge count, swing and FB edge
* ============================================================================
* D8 stands in for the last TSPC stage, whose output inverter is about
* 300 ohm, with 30 ps edges. REF has 40 ps edges through 500 ohm as in the
* detector bench.
.param fd8  = 800meg
.param fref = 200meg

vdd    vdd    0  {vdd}

* ----------------------------------------------------------------------------
* Clock sources
* ----------------------------------------------------------------------------
vd8    d8s    0  pulse(0 {vdd} 0.2n 30p 30p {0.5/fd8-30p}  {1/fd8})
rd8    d8s    d8 300
vref   refs   0  pulse(0 {vdd} 0.3n 40p 40p {0.5/fref-40p} {1/fref})
rref   refs   ref 500

* ----------------------------------------------------------------------------
* Dividers and their next stages as in the pll
* ----------------------------------------------------------------------------
xdiv4   d8   fb     vdd 0  div4
xdivfb  fb   fbh    vdd 0  div2
xdivref ref  clk100 vdd 0  div2
xpfd    ref  fb hold up upb dn dnb vdd 0  pfd
vhold   hold 0  0
cwd8    d8     0  6f
cwfb    fb     0  6f
cwref   ref    0  4f

* logic clock inputs and their wires
cfbh    fbh    0  5f
cclk100 clk100 0  5f

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Run, 10 ns to settle, then a 40 ns window
* ----------------------------------------------------------------------------
* The run starts cold (uic) so every latch takes its own state. Each output
* must show exactly its expected rising edges in the window at the middle
* level, at 0.8 VDD rising and at 0.2 VDD falling.
tran 5p 50n 0 5p uic
linearize v(fb) v(fbh) v(clk100) v(vdd)

let vcc = v(vdd)[0]
let n0  = 10e-9/5e-12
let n1  = 50e-9/5e-12
let fbw = v(fb)[n0,n1]
let fhw = v(fbh)[n0,n1]
let ckw = v(clk100)[n0,n1]
let nx  = length(fbw)

* edge counts at three levels
let x   = fbw gt 0.5*vcc
let fbmid  = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)
let x   = fbw gt 0.8*vcc
let fbhigh = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)
let x   = fbw lt 0.2*vcc
let fblow  = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)

let x   = fhw gt 0.5*vcc
let fhmid  = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)
let x   = fhw gt 0.8*vcc
let fhhigh = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)
let x   = fhw lt 0.2*vcc
let fhlow  = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)

let x   = ckw gt 0.5*vcc
let ckmid  = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)
let x   = ckw gt 0.8*vcc
let ckhigh = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)
let x   = ckw lt 0.2*vcc
let cklow  = floor(mean((x[1,nx-1] - x[0,nx-2]) gt 0.5)*(nx-1) + 0.5)

echo "fb edges $&fbmid $&fbhigh $&fblow, fbh $&fhmid $&fhhigh $&fhlow, clk100 $&ckmid $&ckhigh $&cklow"
let fbok = (fbmid eq 8) & (fbhigh eq 8) & (fblow eq 8)
let fhok = (fhmid eq 4) & (fhhigh eq 4) & (fhlow eq 4)
let ckok = (ckmid eq 4) & (ckhigh eq 4) & (cklow eq 4)

* ----------------------------------------------------------------------------
* Figures, only for outputs that divided
* ----------------------------------------------------------------------------
let vmid = 0.5*vcc
let v20  = 0.2*vcc
let v80  = 0.8*vcc
if fbok
  meas tran fbfirst when v(fb)=$&vmid rise=1 td=10n
  meas tran fblast  when v(fb)=$&vmid rise=8 td=10n
  let tedge = fbfirst - 0.5e-9
  meas tran fb20    when v(fb)=$&v20  rise=1 td=$&tedge
  meas tran fb80    when v(fb)=$&v80  rise=1 td=$&fb20
  let div4_mhz   = 7/(fblast - fbfirst)/1e6
  let fb_rise_ps = (fb80 - fb20)*1e12
  echo "div4_mhz = $&div4_mhz"
  echo "fb_rise_ps = $&fb_rise_ps"
end
if ckok
  meas tran ckfirst when v(clk100)=$&vmid rise=1 td=10n
  meas tran cklast  when v(clk100)=$&vmid rise=4 td=10n
  let div2_mhz = 3/(cklast - ckfirst)/1e6
  echo "div2_mhz = $&div2_mhz"
end
if fhok
  meas tran fhfirst when v(fbh)=$&vmid rise=1 td=10n
  meas tran fhlast  when v(fbh)=$&vmid rise=4 td=10n
  let fbh_mhz = 3/(fhlast - fhfirst)/1e6
  echo "fbh_mhz = $&fbh_mhz"
end
.endc
.end
