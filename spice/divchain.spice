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
* q1 rises one TSPC stage sooner than it falls. The weak pull-down of the
* first inverter delays the rising edge of D2 to win back part of that skew,
* and the second inverter restores the edge.
XML1  d2b   q1    VDD  VDD  sg13_lv_pmos  w=1.0u  l=0.13u  ng=1
XML2  d2b   q1    VSS  VSS  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1   ; weak on purpose
XML3  D2    d2b   VDD  VDD  sg13_lv_pmos  w=3.0u  l=0.13u  ng=4
XML4  D2    d2b   VSS  VSS  sg13_lv_nmos  w=1.5u  l=0.13u  ng=2

* wire loads
cwck   ck   VSS  3f
cwckb  ckb  VSS  3f
cwq1   q1   VSS  2f
cwd4   D4   VSS  2f

.ends
