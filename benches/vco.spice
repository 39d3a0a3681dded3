vco bands across the VCTRL window, settling and supply pushing
* ============================================================================
* vco.spice           oscillator bands, settling and pushing
* ============================================================================

* ----------------------------------------------------------------------------
* Sweep settings
* ----------------------------------------------------------------------------
* A run holds VCTRL at vc0 to t_initial and steps it through vc1 to vc4,
* each held for t_step. Runs that step the band code hold slot 0 with code
* c0 to t_slot, then each further slot for t_band, with VCTRL back at vc0
* from the start of a slot. Runs of one band set t_slot and t_band past
* their end.
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0
.param vc0=0.35 vc1=0.35 vc2=0.35 vc3=0.35 vc4=0.35
.param t_initial=45n t_step=5n t_rise=1n t_edge=100p
.param t_slot=1 t_band=2
.param v_push=0 t_up=1 t_down=2
.param settling=1

* ----------------------------------------------------------------------------
* Supplies of the oscillator, its bias and the buffer
* ----------------------------------------------------------------------------
* Each source has 0.1 ohm of source resistance, so a pushing step reaches
* the cells through a real supply. The pushing run steps all three by
* +v_push at t_up and to -v_push at t_down, with 100 ps edges.
vddv   vsupv  0      pwl(0 0 {t_rise} {vdd} {t_up} {vdd} {t_up+100p} {vdd+v_push}
+                        {t_down} {vdd+v_push} {t_down+100p} {vdd-v_push})
vdda   vsupa  0      pwl(0 0 {t_rise} {vdd} {t_up} {vdd} {t_up+100p} {vdd+v_push}
+                        {t_down} {vdd+v_push} {t_down+100p} {vdd-v_push})
vddb   vsupb  0      pwl(0 0 {t_rise} {vdd} {t_up} {vdd} {t_up+100p} {vdd+v_push}
+                        {t_down} {vdd+v_push} {t_down+100p} {vdd-v_push})
rsupv  vsupv  vddv   0.1
rsupa  vsupa  vdda   0.1
rsupb  vsupb  vddb   0.1

* ----------------------------------------------------------------------------
* Bias, control and band code
* ----------------------------------------------------------------------------
xbias  vdda ibcp ibamp ibvcos ibbuf vdda 0  bias
vibv   ibvcos ibvco  0

* sources stand in for the other consumers' diode-connected NMOS
vibcp  ibcp   0      0.5
viba   ibamp  0      0.5
vibb   ibbuf  0      0.5

* VCTRL levels in series, each level a pulse that ends with its slot
vctl0  vctl1  0      {vc0}
vctl1  vctl2  vctl1  pulse(0 {vc1-vc0} {t_initial} {t_edge} {t_edge}
+                        {max(t_slot-t_initial-t_edge, t_edge)} {t_band})
vctl2  vctl3  vctl2  pulse(0 {vc2-vc1} {t_initial+t_step} {t_edge} {t_edge}
+                        {max(t_slot-t_initial-t_step-t_edge, t_edge)} {t_band})
vctl3  vctl4  vctl3  pulse(0 {vc3-vc2} {t_initial+2*t_step} {t_edge} {t_edge}
+                        {max(t_slot-t_initial-2*t_step-t_edge, t_edge)} {t_band})
vctl4  vctls  vctl4  pulse(0 {vc4-vc3} {t_initial+3*t_step} {t_edge} {t_edge}
+                        {max(t_slot-t_initial-3*t_step-t_edge, t_edge)} {t_band})
rctl   vctls  vctrl  1k
cfilt  vctrl  0      0.4p    ; loop filter C2

.func bit0(c) {c-2*floor(c/2)}
.func bit1(c) {floor(c/2)-2*floor(c/4)}
.func bit2(c) {floor(c/4)}
vb0    b0s    0      pwl(0 0 {t_rise} {vdd*bit0(c0)}
+                        {t_slot} {vdd*bit0(c0)} {t_slot+t_edge} {vdd*bit0(c1)}
+                        {t_slot+1*t_band} {vdd*bit0(c1)} {t_slot+1*t_band+t_edge} {vdd*bit0(c2)}
+                        {t_slot+2*t_band} {vdd*bit0(c2)} {t_slot+2*t_band+t_edge} {vdd*bit0(c3)}
+                        {t_slot+3*t_band} {vdd*bit0(c3)} {t_slot+3*t_band+t_edge} {vdd*bit0(c4)}
+                        {t_slot+4*t_band} {vdd*bit0(c4)} {t_slot+4*t_band+t_edge} {vdd*bit0(c5)}
+                        {t_slot+5*t_band} {vdd*bit0(c5)} {t_slot+5*t_band+t_edge} {vdd*bit0(c6)}
+                        {t_slot+6*t_band} {vdd*bit0(c6)} {t_slot+6*t_band+t_edge} {vdd*bit0(c7)})
vb1    b1s    0      pwl(0 0 {t_rise} {vdd*bit1(c0)}
+                        {t_slot} {vdd*bit1(c0)} {t_slot+t_edge} {vdd*bit1(c1)}
+                        {t_slot+1*t_band} {vdd*bit1(c1)} {t_slot+1*t_band+t_edge} {vdd*bit1(c2)}
+                        {t_slot+2*t_band} {vdd*bit1(c2)} {t_slot+2*t_band+t_edge} {vdd*bit1(c3)}
+                        {t_slot+3*t_band} {vdd*bit1(c3)} {t_slot+3*t_band+t_edge} {vdd*bit1(c4)}
+                        {t_slot+4*t_band} {vdd*bit1(c4)} {t_slot+4*t_band+t_edge} {vdd*bit1(c5)}
+                        {t_slot+5*t_band} {vdd*bit1(c5)} {t_slot+5*t_band+t_edge} {vdd*bit1(c6)}
+                        {t_slot+6*t_band} {vdd*bit1(c6)} {t_slot+6*t_band+t_edge} {vdd*bit1(c7)})
vb2    b2s    0      pwl(0 0 {t_rise} {vdd*bit2(c0)}
+                        {t_slot} {vdd*bit2(c0)} {t_slot+t_edge} {vdd*bit2(c1)}
+                        {t_slot+1*t_band} {vdd*bit2(c1)} {t_slot+1*t_band+t_edge} {vdd*bit2(c2)}
+                        {t_slot+2*t_band} {vdd*bit2(c2)} {t_slot+2*t_band+t_edge} {vdd*bit2(c3)}
+                        {t_slot+3*t_band} {vdd*bit2(c3)} {t_slot+3*t_band+t_edge} {vdd*bit2(c4)}
+                        {t_slot+4*t_band} {vdd*bit2(c4)} {t_slot+4*t_band+t_edge} {vdd*bit2(c5)}
+                        {t_slot+5*t_band} {vdd*bit2(c5)} {t_slot+5*t_band+t_edge} {vdd*bit2(c6)}
+                        {t_slot+6*t_band} {vdd*bit2(c6)} {t_slot+6*t_band+t_edge} {vdd*bit2(c7)})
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
xbuf   tp tn ck ckb vddb 0  vcobuf
cwck   ck     0      5f
cwckb  ckb    0      5f

* first divider on CK, and an inverter of the retiming latch's clock load
* on CKB
vddd   vddd   0      pwl(0 0 {t_rise} {vdd})
xdiv   ck d2 vddd 0  tspc_div2
cwd2   d2     0      3f
xlp    lckb   ckb    vddd   vddd  sg13_lv_pmos  w=2u    l=0.13u
xln    lckb   ckb    0      0     sg13_lv_nmos  w=1.5u  l=0.13u

* start-up kick
* Every run starts unpowered, with the supplies, EN and the band bits rising
* from zero over t_rise, and kicks the tank 200 ps after that. The bias then
* comes up by itself, and the tank swings once its tail current is there.
ikick  tn     tp     pulse(0 2m {t_rise+200p} 10p 10p 20p 1)

* run temperature, read back by the drift check
btemp  tsense 0      v=temper

* settling flag and supply setting, read back before the runs start
vsetl  setl   0      {settling}
rsetl  setl   0      1meg
vnom   nom    0      {vdd}
rnom   nom    0      1meg

.save v(tp) v(tn) v(ck) v(vddv) v(tsense) v(setl) v(nom) i(vddv) i(vddb) i(vibv)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Every point is timed over the whole tank cycles in the t_window before its
* timing. The band run powers up once and steps the band code through all
* eight bands in Gray order, so each step switches one bank and the other
* banks' nodes stay put. In each band VCTRL is held at 0.35 V to the first
* timing and then stepped through the other grid points, each held for
* t_step. The first band is timed from t_initial. The bias comes up slowly
* from power-up, and at ss, 125 C and 1.14 V the tank of band 7 swings only
* from about 36 ns, so the first point is timed at 45 ns. Each later band is
* stepped in, with VCTRL back at 0.35 V, t_band_settle before its first
* timing. With 5 ns there, the 0.35 V point read 25 to 180 MHz high at tt
* and the next point 3 to 5 MHz high, while the varactor gates and the
* switch nodes recovered, so each band gets 20 ns. Each pushing step is
* timed t_push after the step.
let t_initial     = 45n
let t_step        = 5n
let t_band_settle = 20n
let t_window      = 2n
let t_hold        = 200n      ; end of the held settling runs
let t_push    = 30n           ; pushing step to its timing
let v_push    = 30m           ; supply step either side of VDD

* ----------------------------------------------------------------------------
* Point acceptance
* ----------------------------------------------------------------------------
* A timing counts only when the tank amplitude in the second half of its
* window is above the floor and within the settling tolerance of the first
* half, and CK rises through 0.8 VDD and falls through 0.2 VDD exactly once a
* tank cycle over the timed cycles. Band points that fail keep the marker
* and add to dead_points. Signed figures use the larger marker none.
let marker    = -1
let none      = 1e9
let amp_floor = 0.4           ; V, differential peak
let settle    = 0.05          ; second half against the first
let hold_frac = 0.479         ; vhold tap, fraction of VDD

* ----------------------------------------------------------------------------
* Condition
* ----------------------------------------------------------------------------
* A 2 ps run of the unpowered circuit reads the settling flag, the supply
* setting and the temperature. The rows' crossings (settling = 0) run the
* drift points in place of the settling and pushing runs. The hot crossing
* only picks the bands either side of 6.4 GHz, so its bands stop at the
* grid point above the hold point.
let want_settle = 1
let vdd_set     = 1.2
let t_run       = 27
tran 1p 2p
let const.want_settle = v(setl)[0]
let const.vdd_set     = v(nom)[0]
let const.t_run       = v(tsense)[0]
setplot const
destroy all

let grid  = vector(5)*0.1125 + 0.35
let first_point = 0
let top   = 4
if want_settle < 0.5 and t_run > 42.5
  let top   = floor((hold_frac*vdd_set - 0.35)/0.1125) + 1
  let first_point = top - 1
end
let points = top - first_point + 1
compose sweep values 0 1 3 2 6 7 5 4

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------
* Run 0 is the band run. With settling wanted, runs 1 to 3 hold the band
* nearest 6.4 GHz at the hold point from its timing to t_hold: at 0.35 V
* from the start, at the hold point stepped there through the grid points
* below it, and at 0.80 V after the whole sweep. Each of these runs powers
* up in that band alone, so its timing point is its own and not the one of
* the band run, and the figure compares the frequency at that timing with
* the frequency at t_hold in the same run. Run 2 then steps the supplies
* for the pushing figure, timed at t_hold + t_push and t_hold + 2 t_push.
* On the crossings, run 1 gives the drift points at the other temperature
* extreme: the band just below 6.4 GHz at 0.80 V after the whole sweep,
* then the band just above it, stepped in at 0.35 V.
let freq     = vector(40)*0 + marker
let amp      = vector(40)*0 + marker
let ivdd     = vector(40)*0 + marker
let ibuf     = vector(40)*0 + marker
let ibias    = vector(40)*0 + marker
let ckhigh   = vector(40)*0 + marker
let cklow    = vector(40)*0 + marker
let fdrift   = vector(2)*0 + marker
let fhold    = vector(8)*0 + marker
let fsettle  = vector(3)*0 + none
let codes      = vector(8)*0
let levels     = vector(5)*0
let mark_at    = vector(40)*0
let mark_level = vector(40)*0
let mark_code  = vector(40)*0
let new_count  = vector(40)*0
let fmark    = vector(40)*0 + marker
let goodmark = vector(40)*0
let ampmark  = vector(40)*0 + marker
let icmark   = vector(40)*0 + marker
let ibmark   = vector(40)*0 + marker
let ivmark   = vector(40)*0 + marker
let ckhmark  = vector(40)*0 + marker
let cklmark  = vector(40)*0 + marker
let supmark  = vector(40)*0 + marker
let tmpmark  = vector(40)*0 + marker
let f_ref    = none
let f_up     = none
let f_down   = none
let dead_points = 0
let t_other = 27
let supply  = 1.2
let hold    = 0.575
let below   = -1
let above   = -1
let nearest = -1
let cycles  = 0

foreach run 0 1 2 3
  let n = $run

  * bands for the drift and settling runs, from the hold-point frequencies
  if n > 0.5 and n < 1.5
    if dead_points > 0.5
      break
    end
    let hold = hold_frac*supply
    let seg  = floor((hold - 0.35)/0.1125)
    let frac = (hold - 0.35)/0.1125 - seg
    if seg + 1 > top or seg < first_point
      break
    end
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
    let error = 1000
    foreach k 0 1 2 3 4 5 6 7
      if abs(fhold[$k] - 6.4) < error
        let error = abs(fhold[$k] - 6.4)
        let nearest = $k
      end
    end
    let t_other = 125
    if t_run > 42.5
      let t_other = -40
    end
    print fhold
    print hold below above nearest
  end

  * one drift run on the crossings, three settling runs otherwise
  if n > 1.5 and want_settle < 0.5
    break
  end
  if n > 0.5 and want_settle < 0.5 and above < -0.5
    break
  end

  * band codes, VCTRL levels, timings and supply steps of this run
  let kind = 0
  if n > 0.5
    let kind = n + 3*(want_settle lt 0.5)
  end
  let mark_index = vector(40)
  let slot       = floor(mark_index/points)
  let point      = mark_index - points*slot
  let marks      = 1
  let push       = 0
  let up         = 1
  let down       = 2
  let slot_end   = 1
  let band_time  = 2
  let levels     = grid
  let mark_at    = vector(40)*0 + t_initial + t_step*(mark_index lt 5)*mark_index
  let mark_level = grid[0] + 0.1125*(mark_index lt 5)*mark_index
  let mark_code  = vector(40)*0 + nearest
  let new_count  = vector(40)*0
  let new_count[0] = 1
  let t_stop = t_hold
  if kind < 0.5
    let codes      = sweep
    let levels     = grid[first_point] + 0.1125*vector(5)*(vector(5) lt points)
    let levels     = levels + 0.1125*(points - 1)*(vector(5) ge points)
    let marks      = 8*points
    let slot_end   = t_initial + (points - 1)*t_step
    let band_time  = t_band_settle + (points - 1)*t_step
    let mark_at    = t_initial + slot*band_time + point*t_step
    let mark_level = grid[first_point] + 0.1125*point
    let new_count  = point lt 0.5
    let t_stop     = t_initial + 7*band_time + (points - 1)*t_step
  end
  if kind > 0.5 and kind < 3.5
    let codes = vector(8)*0 + nearest
    let marks = 2
  end
  if kind > 0.5 and kind < 1.5
    let levels = vector(5)*0 + 0.35
    let mark_level = vector(40)*0 + 0.35
    let mark_at[1] = t_hold
  end
  if kind > 1.5 and kind < 2.5
    let ih = floor((hold - 0.35)/0.1125) + 1
    let levels = grid*(vector(5) lt ih) + hold*(vector(5) ge ih)
    let mark_at[0] = t_initial + ih*t_step
    let mark_at[1] = t_hold
    let mark_at[2] = t_hold + t_push
    let mark_at[3] = t_hold + 2*t_push
    let mark_level = vector(40)*0 + hold
    let marks  = 4
    let push   = v_push
    let up     = t_hold
    let down   = t_hold + t_push
    let t_stop = t_hold + 2*t_push
  end
  if kind > 2.5 and kind < 3.5
    let mark_at[0] = t_initial + 4*t_step
    let mark_at[1] = t_hold
    let mark_level = vector(40)*0 + 0.8
  end
  if kind > 3.5
    let codes      = vector(8)*0 + above
    let codes[0]   = below
    let marks      = 2
    let slot_end   = t_initial + 4*t_step
    let band_time  = t_band_settle + 4*t_step
    let mark_at[0] = slot_end
    let mark_at[1] = t_initial + band_time
    let mark_level[0] = 0.8
    let mark_level[1] = 0.35
    let mark_code  = vector(40)*0 + above
    let mark_code[0] = below
    let new_count[1] = 1
    let t_stop     = t_initial + band_time
  end
  if kind < 0.5
    let mark_code = vector(40)*0
    foreach k 0 1 2 3 4 5 6 7
      let mark_code = mark_code + codes[$k]*(slot eq $k)
    end
  end
  foreach k 0 1 2 3 4 5 6 7
    let code = codes[$k]
    alterparam c$k = $&code
  end
  let l0 = levels[0]
  let l1 = levels[1]
  let l2 = levels[2]
  let l3 = levels[3]
  let l4 = levels[4]
  alterparam vc0 = $&l0
  alterparam vc1 = $&l1
  alterparam vc2 = $&l2
  alterparam vc3 = $&l3
  alterparam vc4 = $&l4
  alterparam t_initial = $&t_initial
  alterparam t_step = $&t_step
  alterparam t_slot = $&slot_end
  alterparam t_band = $&band_time
  alterparam v_push = $&push
  alterparam t_up = $&up
  alterparam t_down = $&down
  reset

  * reset restores the deck's temperature, so the drift runs set theirs after it
  if kind > 3.5
    option temp=$&t_other
  end
  tran 1p $&t_stop 0 3.125p

  * sample pairs
  let np     = length(time)
  let t0     = time[0,np-2]
  let t1     = time[1,np-1]
  let dt     = t1 - t0
  let idx    = vector(np-1)
  let big    = 10*np
  let vdiff  = v(tp) - v(tn)
  let v0     = vdiff[0,np-2]
  let v1     = vdiff[1,np-1]
  let ckv    = v(ck)
  let supv   = v(vddv)
  let tempv  = v(tsense)
  let icorev = i(vddv)
  let ibufv  = i(vddb)
  let ibiasv = i(vibv)
  let ck0    = ckv[0,np-2]
  let sup0   = supv[0,np-2]
  let temp0  = tempv[0,np-2]
  let icore0 = icorev[0,np-2]
  let ibuf0  = ibufv[0,np-2]
  let ibias0 = ibiasv[0,np-2]

  * tank rises, interpolated between samples
  * Crossing times are taken from the sample vectors and not from meas,
  * whose results keep about seven digits and so lose 0.1 ps near 200 ns.
  let rise   = (v0 lt 0) & (v1 ge 0)
  let tcross = t0 - v0*dt/(v1 - v0 + 10*(rise lt 0.5))

  foreach mark 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
    if $mark < const.marks
      * window before this timing
      let t_mark = const.mark_at[$mark]
      let v_mark = const.mark_level[$mark]
      let b_mark = const.mark_code[$mark]
      let w_begin = t_mark - const.t_window
      let w_mid   = t_mark - const.t_window/2
      let first_half  = (t0 ge w_begin) & (t0 lt w_mid)
      let second_half = (t0 ge w_mid) & (t0 lt t_mark)
      let whole = first_half + second_half

      * amplitude in both halves
      let a_early = (vecmax(v0 - 10*(first_half lt 0.5)) - vecmin(v0 + 10*(first_half lt 0.5)))/2
      let a_late  = (vecmax(v0 - 10*(second_half lt 0.5)) - vecmin(v0 + 10*(second_half lt 0.5)))/2

      * supply, temperature, currents and CK levels
      let vsup  = mean(sup0*dt*second_half)/mean(dt*second_half)
      let tnow  = mean(temp0*dt*second_half)/mean(dt*second_half)
      let icore = mean(icore0*dt*whole)/mean(dt*whole)
      let ibufs = mean(ibuf0*dt*whole)/mean(dt*whole)
      let ibv   = mean(ibias0*dt*whole)/mean(dt*whole)
      let ckmax = vecmax(ck0 - 10*(second_half lt 0.5))
      let ckmin = vecmin(ck0 + 10*(second_half lt 0.5))

      * tank rises in the window
      let inside  = rise & (tcross ge w_begin) & (tcross lt t_mark)
      let n_cross = mean(inside)*(np-1)
      if const.new_count[$mark] > 0.5
        let const.cycles = n_cross - 2
      end
      let cycles = const.cycles

      * settled amplitude
      let good = 1
      if a_late < const.amp_floor
        let good = 0
      end
      if abs(a_late - a_early) > const.settle*a_early
        let good = 0
      end
      if cycles < 3.5
        let good = 0
      end
      if n_cross < cycles + 0.5
        let good = 0
      end

      * frequency over the same number of whole cycles at every timing
      * One cycle of the window is left spare, so a later timing at a
      * slightly lower frequency still fits its cycles in the window.
      let ftimed = const.marker
      let n_up   = const.marker
      let n_down = const.marker
      if good > 0.5
        let t_first = vecmin(tcross + (inside lt 0.5))
        let rough   = (vecmax(tcross - (inside lt 0.5)) - t_first)/(n_cross - 1)
        let timed   = rise & (tcross ge t_first) & (tcross lt (t_first + (cycles + 0.5)*rough))
        let t_last  = vecmax(tcross - (timed lt 0.5))
        if abs(mean(timed)*(np-1) - cycles - 1) > 0.5
          let good = 0
        end
        if t_last > t_mark
          let good = 0
        end
        let period = (t_last - t_first)/cycles
        let ftimed = 1/period/1e9

        * CK edges over exactly the timed cycles
        * Each mask marks the sample pairs where a level is first passed. The
        * count starts half a cycle before a CK edge, so no edge sits on the
        * ends of the count, where one sample decides whether it counts.
        let ckup   = ckv gt 0.8*vsup
        let ckdown = ckv lt 0.2*vsup
        let ckrise = (ckup[1,np-1] - ckup[0,np-2]) gt 0.5
        let ckfall = (ckdown[1,np-1] - ckdown[0,np-2]) gt 0.5
        foreach edge rise fall
          let mask  = ck$edge
          let first = vecmin(idx + big*((mask & (t1 ge t_first)) lt 0.5))
          let edges = const.marker
          if first < np - 1.5
            let c_start = t1[first] - period/2
            while c_start > t_first
              let c_start = c_start - period
            end
            let c_stop = c_start + cycles*period
            let edges  = mean(mask & (t1 ge c_start) & (t1 lt c_stop))*(np-1)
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
      echo "run $&const.n mark $mark at $&t_mark s, band $&b_mark vctrl $&v_mark at $&tnow C: $&ftimed GHz, $&a_late V after $&a_early V, CK $&ckmin to $&ckmax V, CK rises $&n_up falls $&n_down in $&cycles cycles, counted $&good"

      * keep this timing
      let const.goodmark[$mark] = good
      let const.fmark[$mark]    = ftimed
      let const.ampmark[$mark]  = a_late
      let const.icmark[$mark]   = icore
      let const.ibmark[$mark]   = ibufs
      let const.ivmark[$mark]   = ibv
      let const.ckhmark[$mark]  = ckmax
      let const.cklmark[$mark]  = ckmin
      let const.supmark[$mark]  = vsup
      let const.tmpmark[$mark]  = tnow
    end
  end

  setplot const
  destroy all

  * band points
  if kind < 0.5
    let supply = supmark[0]
    foreach m 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39
      if $m < marks
        let i = 5*mark_code[$m] + first_point + point[$m]
        if goodmark[$m] > 0.5
          let freq[i]   = fmark[$m]
          let amp[i]    = ampmark[$m]
          let ivdd[i]   = -1000*icmark[$m]
          let ibuf[i]   = -1000*ibmark[$m]
          let ibias[i]  = 1e6*ivmark[$m]
          let ckhigh[i] = ckhmark[$m]
          let cklow[i]  = cklmark[$m]
        else
          let dead_points = dead_points + 1
        end
      end
    end
  end

  * settling runs, both ends counted
  if kind > 0.5 and kind < 3.5
    if goodmark[0] > 0.5 and goodmark[1] > 0.5
      let fsettle[kind-1] = 1000*(fmark[0] - fmark[1])
    end
  end

  * pushing steps
  if kind > 1.5 and kind < 2.5
    if goodmark[1] > 0.5 and goodmark[2] > 0.5 and goodmark[3] > 0.5
      let f_ref  = fmark[1]
      let f_up   = fmark[2]
      let f_down = fmark[3]
    end
  end

  * drift points
  if kind > 3.5
    foreach k 0 1
      if goodmark[$k] > 0.5
        let fdrift[$k] = fmark[$k]
      end
    end
  end
  let goodmark = goodmark*0
  let fmark    = fmark*0 + marker
end

print freq
if top > 3.5
  print dead_points
end

* ----------------------------------------------------------------------------
* Figures, only with every point counted
* ----------------------------------------------------------------------------
if dead_points < 0.5 and top > 3.5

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
  let mid_band = 0
  let error = 1000
  foreach k 0 1 2 3 4 5 6 7
    let mid = 5*$k + 2
    if abs(freq[mid] - 6.4) < error
      let error = abs(freq[mid] - 6.4)
      let mid_band = $k
    end
  end
  let mid = 5*mid_band + 2
  let kvco_band = mid_band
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

* ----------------------------------------------------------------------------
* Settling, band nearest 6.4 GHz held from its timing to t_hold
* ----------------------------------------------------------------------------
* Each run gives the frequency at its point's timing less that at t_hold,
* in MHz. The figure is the largest
* magnitude of the three, printed only when all three runs counted.
if nearest > -0.5
  let settle_band = nearest
  print settle_band
  let settle_mhz = 0
  let settle_runs = 0
  foreach k 0 1 2
    if abs(fsettle[$k]) < none/2
      let settle_runs = settle_runs + 1
      if abs(fsettle[$k]) > settle_mhz
        let settle_mhz = abs(fsettle[$k])
      end
    end
  end
  if abs(fsettle[0]) < none/2
    let settle_low_mhz = fsettle[0]
    print settle_low_mhz
  end
  if abs(fsettle[1]) < none/2
    let settle_hold_mhz = fsettle[1]
    print settle_hold_mhz
  end
  if abs(fsettle[2]) < none/2
    let settle_high_mhz = fsettle[2]
    print settle_high_mhz
  end
  if settle_runs > 2.5
    print settle_mhz
  end
end

* ----------------------------------------------------------------------------
* Pushing, supplies stepped at the hold point after t_hold
* ----------------------------------------------------------------------------
if abs(f_ref) < none/2
  let pushing_mhz_v      = 1000*(f_up - f_down)/(2*v_push)
  let pushing_up_mhz_v   = 1000*(f_up - f_ref)/v_push
  let pushing_down_mhz_v = 1000*(f_ref - f_down)/v_push
  print f_ref f_up f_down
  print pushing_mhz_v pushing_up_mhz_v pushing_down_mhz_v
end
.endc

.end
