* ============================================================================
* cpamp.spice         unity-gain buffer for the pump's dummy branch
* ============================================================================
.subckt cpamp INP OUT IB VDD VSS

* bias
XM1   IB     IB    VSS  VSS  sg13_lv_nmos  w=2u    l=1u
XM2   tail   IB    VSS  VSS  sg13_lv_nmos  w=2u    l=1u

* input stage
* The pair's gate-source drop keeps it in saturation with INP anywhere from
* 0.35 to 0.80 V at the slow corner.
XM3   d1     OUT   tail VSS  sg13_lv_nmos  w=8u    l=1u
XM4   o1     INP   tail VSS  sg13_lv_nmos  w=8u    l=1u
XM5   d1     d1    VDD  VDD  sg13_lv_pmos  w=8u    l=1u
XM6   o1     d1    VDD  VDD  sg13_lv_pmos  w=8u    l=1u

* output stage, current density of the load so o1 rests at the mirror voltage
XM7   OUT    o1    VDD  VDD  sg13_lv_pmos  w=80u   l=0.5u  ng=10
XM8   OUT    IB    VSS  VSS  sg13_lv_nmos  w=20u   l=1u    ng=4  ; 100 uA sink
XC1   o1     OUT        cap_cmim  w=14u   l=14u

.ends
