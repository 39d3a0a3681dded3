* ============================================================================
* cpamp.spice         unity-gain buffer for the pump's dummy branch
* ============================================================================
.subckt cpamp INP OUT IB VDD VSS

* bias
XM1   IB     IB    VSS  VSS  sg13_lv_nmos  w=2u    l=1u
XM2   tail   IB    VSS  VSS  sg13_lv_nmos  w=8u    l=1u    ng=2   ; 40 uA

* input stage
* The pair runs near weak inversion, so its gate-source drop leaves the
* tail in saturation with INP at 0.35 V at ss, -40 C. Short gates keep its
* load on VCTRL small.
XM3   d1     OUT   tail VSS  sg13_lv_nmos  w=10u   l=0.5u  ng=2
XM4   o1     INP   tail VSS  sg13_lv_nmos  w=10u   l=0.5u  ng=2
XM5   d1     d1    VDD  VDD  sg13_lv_pmos  w=18u   l=0.5u  ng=2
XM6   o1     d1    VDD  VDD  sg13_lv_pmos  w=18u   l=0.5u  ng=2

* output stage
* XM7 has the current density of XM6 at 150 uA plus the nominal pump current,
* so o1 rests near d1 while both pump sources go to the dummy node. Its width
* keeps it saturated with OUT at 0.80 V and 1.14 V while it carries the 150 uA
* sink and twice the top code's pump current.
XM7   OUT    o1    VDD  VDD  sg13_lv_pmos  w=240u  l=0.5u  ng=24
XM8   OUT    IB    VSS  VSS  sg13_lv_nmos  w=30u   l=1u    ng=6   ; 150 uA

* compensation, zero moved into the left half plane
XR1   o1     oz    VSS  rppd          w=1u    l=5u    b=0     ; 1.4 kohm
XC1   oz     OUT        cap_cmim      w=14u   l=14u           ; 0.29 pF

.ends
