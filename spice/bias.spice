* ============================================================================
* bias.spice          beta-multiplier master bias with start-up
* ============================================================================
.subckt bias EN IBCP IBAMP IBVCO IBBUF VDD VSS

* core, 10 uA a branch
XM1   nb     nb   VSS  VSS  sg13_lv_nmos  w=2u     l=1u
XM2   pg     nb   ns   VSS  sg13_lv_nmos  w=8u     l=1u          ; K = 4
XR1   ns     VSS  VSS       rppd          w=0.5u   l=23u   b=0   ; 12 kohm sets 10 uA at tt
XM3   nb     pg   VDD  VDD  sg13_lv_pmos  w=4u     l=1u
XM4   pg     pg   VDD  VDD  sg13_lv_pmos  w=4u     l=1u

* outputs
XM5   IBCP   pg   VDD  VDD  sg13_lv_pmos  w=4u     l=1u
XM6   IBAMP  pg   VDD  VDD  sg13_lv_pmos  w=4u     l=1u
XM7   IBVCO  pg   VDD  VDD  sg13_lv_pmos  w=20u    l=1u    ng=5  ; 50 uA
XM8   IBBUF  pg   VDD  VDD  sg13_lv_pmos  w=4u     l=1u

* enable
XM9   pg     EN   VDD  VDD  sg13_lv_pmos  w=1u     l=0.13u       ; EN low lifts pg and cuts every output

* start-up
* sd sits high while nb is low and sinks current from pg until the core
* conducts. The pull-up draws well under 1 uA once nb has risen.
XM10  sd     VSS  VDD  VDD  sg13_lv_pmos  w=0.15u  l=10u
XM11  sd     nb   VSS  VSS  sg13_lv_nmos  w=1u     l=0.5u
XM12  pg     sd   se   VSS  sg13_lv_nmos  w=0.5u   l=0.5u
XM13  se     EN   VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u       ; no start-up while EN is low

.ends
