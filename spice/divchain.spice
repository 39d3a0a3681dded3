* ============================================================================
* divchain.spice      tank buffer, three TSPC dividers, tap driver
* ============================================================================
.subckt divchain INP INN D2 D4 D8 VDD VSS

* tank buffer
xbuf   INP INN ck ckb VDD VSS  vcobuf

* divider chain, 3.2, 1.6 and 0.8 GHz
xdiv1  ck  q1  VDD VSS  tspc_div2
xdiv2  q1  D4  VDD VSS  tspc_div2
xdiv3  D4  D8  VDD VSS  tspc_div2

* ----------------------------------------------------------------------------
* D2 tap driver
* ----------------------------------------------------------------------------
* A plain inverter pair. The weak pull-down used before to even out the
* duty cycle left D2 short of 20 % of the supply above 6.4 GHz at ss, 125 C,
* so the first stage's output buffer now carries that skew.
XML1  d2b   q1    VDD  VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2
XML2  d2b   q1    VSS  VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1
XML3  D2    d2b   VDD  VDD  sg13_lv_pmos  w=3.0u  l=0.13u  ng=4
XML4  D2    d2b   VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=2

* wire loads
cwck   ck   VSS  3f
cwckb  ckb  VSS  3f
cwq1   q1   VSS  2f
cwd4   D4   VSS  2f

.ends
