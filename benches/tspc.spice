tspc: divider chain range on a frequency grid, and self-oscillation
* ============================================================================
* tspc.spice          divider chain input range and self-oscillation
* ============================================================================
.param fin      = 6.4g
.param level    = 0
.param ck_extra = 0

vdd    vdd    0  {vdd}

* ----------------------------------------------------------------------------
* Divider chain driven as from the tank
* ----------------------------------------------------------------------------
.include $ROOT/benches/tank_drive.spice
cwtp   tp     0  6f
cwtn   tn     0  6f

* chain and its loads as in the pll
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

* extra load on the buffer outputs, in fF, for the margin search
cxck   xdiv.ck  0  {ck_extra*1e-15}
cxckb  xdiv.ckb 0  {ck_extra*1e-15}

* ----------------------------------------------------------------------------
* First stage alone with its clock held at a DC level
* ----------------------------------------------------------------------------
* Loaded as inside divchain: the second stage, the first inverter of the
* D2 tap driver and the q1 wire.
vlev   levs   0  {level*vdd}
rlev   levs   ckself 400
cwlev  ckself 0  3f
xself  ckself qself vdd 0                 tspc_div2
xnext  qself  qnext vdd 0                 tspc_div2
xtapp  tapb   qself vdd vdd sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
xtapn  tapb   qself 0   0   sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
cwself qself  0  2f

* ----------------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------------
* Every run starts from the operating point with the latches and TSPC stages
* held at one consistent state, every divider output high and D2 selected.
* With them free the operating point can fail, because the buffer holds CK
* and CKB at mid-rail before the tank moves, and the lone first stage with
* its clock at mid-rail got none at slow. The stack nodes are left free.
.ic v(xdiv.xdiv1.n1)={vdd}  v(xdiv.xdiv1.n2)={vdd}  v(xdiv.xdiv1.qb)=0  v(xdiv.q1)={vdd}
.ic v(xdiv.xdiv2.n1)=0      v(xdiv.xdiv2.n2)={vdd}  v(xdiv.xdiv2.qb)=0  v(d4)={vdd}
.ic v(xdiv.xdiv3.n1)=0      v(xdiv.xdiv3.n2)={vdd}  v(xdiv.xdiv3.qb)=0  v(d8)={vdd}
.ic v(xdiv.d2b)=0           v(d2)={vdd}
.ic v(xmux.c0)=0            v(xmux.c0b)={vdd}       v(xmux.c1)=0        v(xmux.c1b)={vdd}
.ic v(xmux.co)={vdd}        v(xmux.cob)=0
.ic v(xmux.e2)={vdd}        v(xmux.e2b)=0           v(xmux.e4)=0        v(xmux.e4b)={vdd}
.ic v(xmux.e8)=0            v(xmux.e8b)={vdd}       v(xmux.eo)={vdd}    v(xmux.eob)=0
.ic v(xdiv4.xfirst.m)=0     v(xdiv4.xfirst.mb)={vdd}   v(xdiv4.xfirst.s)=0         v(xdiv4.xfirst.sb)={vdd}
.ic v(xdiv4.xsecond.m)=0    v(xdiv4.xsecond.mb)={vdd}  v(xdiv4.xsecond.s)={vdd}    v(xdiv4.xsecond.sb)=0
.ic v(xself.n1)={vdd}       v(xself.n2)={vdd}       v(xself.qb)=0       v(qself)={vdd}
.ic v(xnext.n1)=0           v(xnext.n2)={vdd}       v(xnext.qb)=0       v(qnext)={vdd}

.option noinit
.control
set num_threads=1

* ============================================================================
* Frequency grid
* ============================================================================
* The grid is walked outward from 6.4 GHz, first up and then down (the 0
* marks the turn), and each side stops at its first point that does not
* divide. The lower side is run only where 6.4 GHz divides. The grid is
* fine from 5.8 to 7.0 GHz only. A point runs at 50 steps an input period
* from the held state, settles for 8 input periods and then judges one D8
* period placed by the next D8 rising edge.
* Note that a start with every node at 0 V (uic) leaves the buffer's
* coupling capacitors empty, and its self-bias then drifts for more than
* 8 ns at slow. Judged 8 ns after such a start, 7.0 GHz with 60 fF failed a
* D2 edge at slow, and it divides after 200 periods from either start.

* ============================================================================
* CK margin and low drive
* ============================================================================
* The same loop then runs the margin search and the low drive. A negative
* token starts a section: -1 walks the extra CK and CKB loads at 7.0 GHz,
* -2 at 6.4 GHz, and -3 runs each listed frequency at 0.8 of the table's
* amplitude with no extra load. Each walk stops at its first load that does
* not divide, and 6.4 GHz skips the loads above the last one that divided at
* 7.0 GHz because only the smaller margin is printed. The first load of a
* walk takes the grid's own run at that frequency where there is one.
echo "tspc grid GHz: 1 2.5 4 5 5.4 5.8 6 6.4 6.6 6.8 7 7.5 8.5 10 12"
echo "tspc margin fF: 0 10 20 30 40 60"
let stopped     = 0
let unknown     = 0
let gain        = 1.097
let gain_centre = gain
let gain_high   = 0
let fprev       = 6.4
let tank_amp    = 0
let amp_low     = 0.985
let amp_high    = 1.005
let mode        = 0
let walk_stop   = 0
let high_margin = -1
let drive       = 1
let low_count   = 0
let low_failed  = 0
let grid_low    = -1
let grid_high   = -1

foreach token 6.4e9 6.6e9 6.8e9 7.0e9 7.5e9 8.5e9 10e9 12e9 0 6.0e9 5.8e9 5.4e9 5.0e9 4.0e9 2.5e9 1.0e9 -1 0 10 20 30 40 60 -2 0 10 20 30 40 60 -3 6.4e9 7.0e9

  * section markers
  if $token lt 0
    let const.mode      = abs($token)
    let const.walk_stop = const.unknown
    let const.drive     = 1
    if const.mode eq 1
      let const.gain = const.gain_centre*(0.996 + 0.0141*7.0)/(0.996 + 0.0141*6.4)
      if const.gain_high gt 0
        let const.gain = const.gain_high
      end
    end
    if const.mode eq 2
      let const.gain = const.gain_centre
    end
    if const.mode eq 3
      let const.drive = 0.8
    end
    continue
  end
  if (const.mode eq 0) & ($token eq 0)
    let const.stopped = const.unknown | (const.grid_low ne 0)
    let const.gain    = const.gain_centre
    let const.fprev   = 6.4
    continue
  end
  if (const.mode eq 0) & const.stopped
    continue
  end
  if ((const.mode eq 1) | (const.mode eq 2)) & const.walk_stop
    continue
  end
  if (const.mode eq 2) & ($token gt const.high_margin)
    continue
  end
  if const.mode eq 3
    if const.unknown | const.low_failed
      continue
    end
    let const.gain = 0.8*const.gain_centre
    if $token eq 7.0e9
      let const.gain = 0.8*const.gain_centre*(0.996 + 0.0141*7.0)/(0.996 + 0.0141*6.4)
      if const.gain_high gt 0
        let const.gain = 0.8*const.gain_high
      end
    end
  end

  * frequency and extra load of this run
  set fpoint = $token
  let load   = 0
  let grid_state = -1
  if const.mode eq 1
    set fpoint = 7.0e9
    let load   = $token
    let grid_state = const.grid_high
  end
  if const.mode eq 2
    set fpoint = 6.4e9
    let load   = $token
    let grid_state = const.grid_low
  end
  set loadstr = "$&load"
  let fghz = $fpoint/1e9
  set fghzstr = "$&fghz"

  * first gain from the last point's, moved along the slope seen at tt
  if mode eq 0
    let gain  = gain*(0.996 + 0.0141*fghz)/(0.996 + 0.0141*fprev)
    let fprev = fghz
  end

  * tank drive gain, rescaled until tp-tn holds the table's amplitude
  * The amplitude must lie from 1.5 % below to 0.5 % above it, on the side
  * that makes division harder, within three runs. A point whose amplitude
  * is still off is undecided. A matched run recentres the gain for the next.
  * The rescaled run is reached through the else branch, because continue
  * inside this while goes on with the next foreach point.
  let tries   = 0
  let state   = 2

  * the grid's own run at this frequency stands for the first load
  if (load eq 0) & (grid_state ge 0)
    let state = grid_state
    let tries = 3
  end
  while tries lt 3
    set gainstr = "$&const.gain"
    alterparam fin = $fpoint
    alterparam tank_gain = $gainstr
    alterparam level = 0
    alterparam ck_extra = $loadstr
    reset
    let per    = 1/$fpoint
    let settle = 8
    let tstep = per/50
    let tstop = (settle + 18)*per
    set settlestr = "$&settle"
    set tstepstr = "$&tstep"
    set tstopstr = "$&tstop"
    setplot const
    let tries = tries + 1
    tran $tstepstr $tstopstr 0 $tstepstr

    * a run that stops early leaves the point undecided
    let tlast = time[length(time)-1]
    if tlast lt 0.999*$tstopstr
      echo "point $fpoint Hz: run stopped at $&tlast s"
      destroy all
      break
    end
    linearize v(d2) v(d4) v(d8) v(vdd) v(tp) v(tn) v(tank_target) v(tank_known)
    let vsup = v(vdd)[0]
    let n0   = 50*$settlestr
    let nx   = length(v(d8)) - 1 - n0

    * drive amplitude after the settling time
    let target = const.drive*v(tank_target)[0]
    let vd     = v(tp)[n0,n0+nx] - v(tn)[n0,n0+nx]
    let amp    = (vecmax(vd) - vecmin(vd))/2
    if v(tank_known)[0] lt 0.5
      echo "the tank table holds no amplitude for this process, supply and temperature, so the grid is not run"
      set ampstr = "0"
      setplot const
      let unknown = 1
      let stopped = 1
      destroy all
      break
    end
    let ratio = amp/target
    echo "point $fpoint Hz: drive gain $gainstr, $&amp V at tp-tn for $&target V"
    set ampstr = "$&amp"
    set ratiostr = "$&ratio"
    if (ratio lt const.amp_low) | (ratio gt const.amp_high)
      setplot const
      let gain = gain*0.995/$ratiostr
      destroy all
    else

      * window of one D8 period, from half an input period after the 1st D8
      * rise through mid-supply to as long after the 2nd. The offset keeps the
      * window's ends off the D8 edges, which at low frequency cross 50 % and
      * 80 % within one sample.
      let idx = vector(nx)
      let big = 10*nx
      let x  = v(d8)[n0,n0+nx]
      let md = x gt 0.5*vsup
      let rm = (md[1,nx] - md[0,nx-1]) lt 0.5
      let e1 = vecmin(idx + big*rm)
      let e2 = vecmin(idx + big*(rm | (idx le e1)))
      let inside = (idx gt e1 + 25) & (idx le e2 + 25)
      let span   = (e2 - e1)/50

      * full-swing edges: rises through 80 % and falls through 20 % of the
      * supply, counted between uniform samples inside the window
      foreach tap d2 d4 d8
        let x  = v($tap)[n0,n0+nx]
        let hi = x gt 0.8*vsup
        let lo = x lt 0.2*vsup
        let rh = (hi[1,nx] - hi[0,nx-1]) gt 0.5
        let rl = (lo[1,nx] - lo[0,nx-1]) gt 0.5
        let rise_$tap = mean(rh & inside)*nx
        let fall_$tap = mean(rl & inside)*nx
      end
      let ok = (e2 lt big) & (abs(span - 8) lt 0.5)
      let ok = ok & (rise_d2 eq 4) & (fall_d2 eq 4)
      let ok = ok & (rise_d4 eq 2) & (fall_d4 eq 2)
      let ok = ok & (rise_d8 eq 1) & (fall_d8 eq 1)
      echo "point $fpoint Hz: window $&span periods, rises $&rise_d2 $&rise_d4 $&rise_d8, falls $&fall_d2 $&fall_d4 $&fall_d8, divides $&ok"
      set okstr = "$&ok"
      setplot const
      let state   = 1 - $okstr
      let gain    = gain*0.995/$ratiostr
      destroy all
      break
    end
  end

  * record, and stop this side at its first point that does not divide
  setplot const
  set statestr = "undecided"
  if state eq 0
    set statestr = "divides"
  end
  if state eq 1
    set statestr = "fails"
  end
  if mode eq 0
    echo "tspc point $fghzstr GHz: $statestr"
    if $fpoint eq 6.4e9
      let gain_centre = gain
      let fprev       = 6.4
      if state lt 2
        let tank_amp = $ampstr
      end
    end
    if $fpoint eq 6.4e9
      let grid_low = state
    end
    if $fpoint eq 7.0e9
      let grid_high = state
      if state eq 0
        let gain_high = gain
      end
    end
    if state gt 0
      let stopped = 1
    end
  end
  if (mode eq 1) | (mode eq 2)
    echo "tspc margin $fghzstr GHz $loadstr fF: $statestr"
    if (mode eq 1) & (state eq 0)
      let high_margin = load
    end
    if state gt 0
      let walk_stop = 1
    end
  end
  if mode eq 3
    echo "tspc low drive $fghzstr GHz: $statestr"
    if state eq 0
      let low_count = low_count + 1
    else
      let low_failed = 1
    end
  end
end

* ============================================================================
* Self-oscillation of the first stage
* ============================================================================
* A 3 ns run at each level finds where the stage toggles most often with
* full swing, and that level is then run for 12 ns. The frequency is the
* mean period of Q between its first and last rise in the last 10 ns,
* referred to the input (twice the Q frequency).
alterparam tank_gain = 0
let best_level = 0
let best_count = 0
foreach fraction 0.5 0.55 0.6 0.65
  alterparam level = $fraction
  reset
  setplot const
  tran 10p 3n 0 10p
  linearize v(qself) v(vdd)
  let x  = v(qself)[100,300]
  let hi = x gt 0.8*v(vdd)[0]
  let lo = x lt 0.2*v(vdd)[0]
  let rh = hi[1,200] - hi[0,199]
  let rl = lo[1,200] - lo[0,199]
  let nr = mean(rh gt 0.5)*200
  let nf = mean(rl gt 0.5)*200
  let score = nr + nf
  echo "level $fraction vdd: full rises $&nr falls $&nf"
  if score gt const.best_count
    set countstr = "$&score"
    setplot const
    let best_count = $countstr
    let best_level = $fraction
  end
  destroy all
end

let self_found = 0
let self_freq = 0
if best_count ge 2
  set lvstr = "$&const.best_level"
  alterparam level = $lvstr
  reset
  setplot const
  tran 10p 12n 0 10p
  linearize v(qself) v(vdd)
  let vmid = 0.5*v(vdd)[0]
  let x   = v(qself)[200,1200]
  let idx = vector(1000)
  let hi  = x gt 0.8*v(vdd)[0]
  let lo  = x lt 0.2*v(vdd)[0]
  let md  = x gt vmid
  let rh  = (hi[1,1000] - hi[0,999]) gt 0.5
  let rl  = (lo[1,1000] - lo[0,999]) gt 0.5
  let rm  = (md[1,1000] - md[0,999]) gt 0.5
  let nm  = mean(rm)*1000
  let e1  = vecmin(idx + 10000*(rm lt 0.5))
  let en  = vecmax(idx*rm)
  let inside = (idx gt e1) & (idx le en)
  let nr  = mean(rh & inside)*1000
  let nf  = mean(rl & inside)*1000
  if (nr eq nm - 1) & (nf eq nm - 1) & (nm ge 3)
    let fq = (nm - 1)/(time[200+en+1] - time[200+e1+1])
    echo "level $lvstr vdd: $&nm rises in 10 ns, Q at $&fq Hz"
    set fqstr = "$&fq"
    setplot const
    let self_freq  = 2*$fqstr
    let self_found = 1
  end
  destroy all
end

* ============================================================================
* Figures
* ============================================================================
* tspc_range.py prints the ends of the unbroken run of dividing points that
* holds 6.4 GHz from the tspc point lines, and nothing where 6.4 GHz does
* not divide. A run that reaches the end of the grid prints that end, marked
* as the grid's end: a bound on the safe side, not an edge. It also prints
* ck_margin_ff from the tspc margin lines, and nothing where 0 fF fails.
* low_drive_ok is printed only when both frequencies divide at 0.8 of the
* amplitude.
if tank_amp gt 0
  echo "tank_amp_v = $&tank_amp"
end
if low_count eq 2
  echo "low_drive_ok = 1"
end
if self_found
  let self_ghz = self_freq/1e9
  echo "self_ghz = $&self_ghz"
end
.endc
.end
