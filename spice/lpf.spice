* ============================================================================
* lpf.spice           loop filter, R and C1 in series, C2 shunt
* ============================================================================
.subckt lpf VCTRL VSS

XR1   VCTRL  nc1  VSS  rppd      w=1u    l=67.8u b=0   ; 17.5 kohm
XC1   nc1    VSS       cap_cmim  w=78u   l=78u         ; 9.1 pF
XC2   VCTRL  VSS       cap_cmim  w=16.5u l=16.5u       ; 0.41 pF, about 0.2 pF more sits on VCTRL

.ends
