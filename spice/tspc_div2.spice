* ============================================================================
* tspc_div2.spice     TSPC divide-by-2 with buffered output
* ============================================================================
.subckt tspc_div2 CK Q VDD VSS

* input stage, follows qb while CK is low
XM1   a    qb   VDD  VDD  sg13_lv_pmos  w=2.4u  l=0.13u  ng=3   ; two-PMOS stack, must reach n1 in half a period at ss
XM2   n1   CK   a    VDD  sg13_lv_pmos  w=2.2u  l=0.13u  ng=3
XM3   n1   qb   VSS  VSS  sg13_lv_nmos  w=1.0u  l=0.13u  ng=1

* precharge stage
XM4   n2   CK   VDD  VDD  sg13_lv_pmos  w=2.0u  l=0.13u  ng=2   ; n2 must be fully precharged before CK rises
XM5   n2   n1   b    VSS  sg13_lv_nmos  w=2.4u  l=0.13u  ng=3
XM6   b    CK   VSS  VSS  sg13_lv_nmos  w=2.8u  l=0.13u  ng=3

* output stage, evaluates while CK is high
XM7   qb   n2   VDD  VDD  sg13_lv_pmos  w=3.0u  l=0.13u  ng=4   ; sets the qb rise, the slow path
XM8   qb   CK   c    VSS  sg13_lv_nmos  w=2.0u  l=0.13u  ng=2
XM9   c    n2   VSS  VSS  sg13_lv_nmos  w=2.4u  l=0.13u  ng=3

* output buffer, drives the next stage clock and the D2 driver
* qb rises one gate later than it falls after CK rises, so Q stays high
* longer than low. The buffer is skewed towards a fast fall to even out Q
* (68 to 60 % high at 7 GHz, ss, 125 C) and leave the D2 tap a plain pair.
XM10  Q    qb   VDD  VDD  sg13_lv_pmos  w=2.4u  l=0.13u  ng=3
XM11  Q    qb   VSS  VSS  sg13_lv_nmos  w=5.4u  l=0.13u  ng=6

.ends
