* ============================================================================
* pfd.spice           tristate phase-frequency detector, TSPC flops
* ============================================================================
.subckt pfd REF FB HOLD UP UPB DN DNB VDD VSS

* reference flop
* ar is precharged while REF is low and cleared by rst. UPB is the flop's
* dynamic node and floats high while REF is low after a reset, for at most
* half a reference period. It drives the pump's OUT switch directly, so that
* switch closes one inverter delay before the dummy switch opens.
XM1   ur     rst   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XM2   ar     REF   ur   VDD  sg13_lv_pmos  w=1u    l=0.13u
XM3   ar     rst   VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u
XM4   UPB    ar    VDD  VDD  sg13_lv_pmos  w=8u    l=0.13u   ; sharp edge on the pump switch

* XM5 and XM6 set how fast UPB falls, which trims the net pump charge in
* lock (narrower is later). They are sized for the 130 uA pump switches.
XM5   UPB    REF   mr   VSS  sg13_lv_nmos  w=4.6u  l=0.13u
XM6   mr     ar    VSS  VSS  sg13_lv_nmos  w=4.6u  l=0.13u
XM7   UP     UPB   VDD  VDD  sg13_lv_pmos  w=6u    l=0.13u
XM8   UP     UPB   VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u

* feedback flop
XM9   uf     rst   VDD  VDD  sg13_lv_pmos  w=1u    l=0.13u
XM10  af     FB    uf   VDD  sg13_lv_pmos  w=1u    l=0.13u
XM11  af     rst   VSS  VSS  sg13_lv_nmos  w=2u    l=0.13u
XM12  bf     af    VDD  VDD  sg13_lv_pmos  w=8u    l=0.13u
XM13  bf     FB    mf   VSS  sg13_lv_nmos  w=4u    l=0.13u
XM14  mf     af    VSS  VSS  sg13_lv_nmos  w=4u    l=0.13u
XM15  DN     bf    VDD  VDD  sg13_lv_pmos  w=8u    l=0.13u   ; sharp edge on the pump switch
XM16  DN     bf    VSS  VSS  sg13_lv_nmos  w=4u    l=0.13u
XM17  DNB    DN    VDD  VDD  sg13_lv_pmos  w=6u    l=0.13u   ; DNB lags DN, so the OUT switch closes first
XM18  DNB    DN    VSS  VSS  sg13_lv_nmos  w=3u    l=0.13u

* reset, rstb = not (UP and DN or HOLD)
XM19  pa     UP    VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u
XM20  pa     DN    VDD  VDD  sg13_lv_pmos  w=2u    l=0.13u
XM21  rstb   HOLD  pa   VDD  sg13_lv_pmos  w=2u    l=0.13u
XM22  rstb   UP    na   VSS  sg13_lv_nmos  w=2.5u  l=0.13u
XM23  na     DN    VSS  VSS  sg13_lv_nmos  w=2.5u  l=0.13u
XM24  rstb   HOLD  VSS  VSS  sg13_lv_nmos  w=0.5u  l=0.13u

* reset driver
XM25  rst    rstb  VDD  VDD  sg13_lv_pmos  w=4.6u  l=0.13u
XM26  rst    rstb  VSS  VSS  sg13_lv_nmos  w=2.5u  l=0.13u

.ends
