* ============================================================================
* vhold.spice         holds VCTRL at mid-window during the band search
* ============================================================================
.subckt vhold VCTRL HOLD VDD VSS

* divider, 0.479 VDD
XR1   VDD    tap   VSS  rppd          w=1u    l=57u   b=0
XR2   tap    VSS   VSS  rppd          w=1u    l=52.4u b=0

* switch, gate at 0 V leaves it far below threshold when off
XM1   VCTRL  HOLD  tap  VSS  sg13_lv_nmos  w=4u    l=0.13u

.ends
