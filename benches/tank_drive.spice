* ============================================================================
* tank_drive.spice    tank source for the divider chain benches
* ============================================================================
* Drives tp and tn as the tank does near 6.4 GHz. The including deck sets
* .param fin, and may scale the source with tank_gain until the amplitude
* it measures at tp-tn matches v(tank_target).

* ----------------------------------------------------------------------------
* Least tank amplitude near 6.4 GHz
* ----------------------------------------------------------------------------
* Peak differential volts at tp-tn in the vco bench at commit 0336435
* (buffer and first divider loaded, points timed at 4 ns), least over the
* band points between 6.24 and 6.56 GHz, cut to four places. Each row is
* one condition of signoff sim signoff/anchorclock.toml vco -j 1 with the
* options given, whose crossings run with settling=0. The corner
* is read from the kit's corner parameters: sg13g2_lv_nmos_ctl for the
* devices (tt 1.2080, ss 0.4939, ff 1.4310), rsh_rppd and cap_carea for the
* passives. A condition not in the table gives tank_known 0 and a zero
* target, so the including bench must print no figure there.
.param tank_mos = {abs(sg13g2_lv_nmos_ctl - 1.2080) < 0.0005 ? 0 :
+                  abs(sg13g2_lv_nmos_ctl - 0.4939) < 0.0005 ? 1 :
+                  abs(sg13g2_lv_nmos_ctl - 1.4310) < 0.0005 ? 2 : -1}
.param tank_res = {abs(rsh_rppd - 260) < 0.5 ? 0 : abs(rsh_rppd - 286) < 0.5 ? 1 :
+                  abs(rsh_rppd - 234) < 0.5 ? 2 : -1}
.param tank_cap = {abs(cap_carea - 1.50e-15) < 1e-18 ? 0 : abs(cap_carea - 1.65e-15) < 1e-18 ? 1 :
+                  abs(cap_carea - 1.35e-15) < 1e-18 ? 2 : -1}
.param tank_corner = {tank_mos == tank_res && tank_mos == tank_cap ? tank_mos : -1}

*   corner  vdd    temp   amplitude   options
*   tt      1.20     27   0.9752      --corner tt
*   tt      1.14    -40   0.8895      --corner tt --at temp=-40 --at vdd=1.14
*   tt      1.14    125   0.9549      --corner tt --at temp=125 --at vdd=1.14
*   ss      1.14    125   0.9349      --corner slow
*   ss      1.14    -40   0.8708      --corner slow --at temp=-40
*   ff      1.26    -40   0.9543      --corner fast
*   ff      1.14    -40   0.9135      --corner fast --at temp=-40 --at vdd=1.14
*   ff      1.14    125   0.9588      --corner fast --at temp=125 --at vdd=1.14

btabl  tank_target 0  v = 0
+      + 0.9752*({tank_corner} == 0)*(abs({vdd} - 1.20) < 0.001)*(abs(temper - (  27)) < 0.01)
+      + 0.8895*({tank_corner} == 0)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + 0.9549*({tank_corner} == 0)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( 125)) < 0.01)
+      + 0.9349*({tank_corner} == 1)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( 125)) < 0.01)
+      + 0.8708*({tank_corner} == 1)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + 0.9543*({tank_corner} == 2)*(abs({vdd} - 1.26) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + 0.9135*({tank_corner} == 2)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + 0.9588*({tank_corner} == 2)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( 125)) < 0.01)
btabk  tank_known  0  v = 0
+      + ({tank_corner} == 0)*(abs({vdd} - 1.20) < 0.001)*(abs(temper - (  27)) < 0.01)
+      + ({tank_corner} == 0)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + ({tank_corner} == 0)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( 125)) < 0.01)
+      + ({tank_corner} == 1)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( 125)) < 0.01)
+      + ({tank_corner} == 1)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + ({tank_corner} == 2)*(abs({vdd} - 1.26) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + ({tank_corner} == 2)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( -40)) < 0.01)
+      + ({tank_corner} == 2)*(abs({vdd} - 1.14) < 0.001)*(abs(temper - ( 125)) < 0.01)
rtabl  tank_target 0  1meg
rtabk  tank_known  0  1meg

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* 100 ohm a side keeps the buffer's nonlinear input current from bending the
* sine much. The 400 ohm used before lost 28 % of the amplitude at 6.4 GHz
* at slow. The sine starts at zero phase, so tp and tn sit at tank_vcm at a
* bench's operating point and the buffer starts at its own trip point.
.param tank_vcm  = 0.72
.param tank_r    = 100
.param tank_gain = 1

btp    tankp  0  v = {tank_vcm} + 0.5*{tank_gain}*v(tank_target)*sin({2*pi*fin}*time)
btn    tankn  0  v = {tank_vcm} - 0.5*{tank_gain}*v(tank_target)*sin({2*pi*fin}*time)
rtp    tankp  tp {tank_r}
rtn    tankn  tn {tank_r}
