* ============================================================================
* lpf.spice           loop filter, R and C1 in series, C2 shunt
* ============================================================================
.subckt lpf VCTRL VSS

XR1   VCTRL  nc1  VSS  rppd      w=1u    l=34.17u b=0  ; 8.85 kohm

* C1, 24 pF in four plates, each under the kit's 8 pF cmim limit
* The varactors load VCTRL with up to 1.36 pF, so C1 of 24 pF keeps C1/C2
* at 16 or more with the zero at 0.75 MHz.
XC1a  nc1    VSS       cap_cmim  w=63.2u l=63.2u
XC1b  nc1    VSS       cap_cmim  w=63.2u l=63.2u
XC1c  nc1    VSS       cap_cmim  w=63.2u l=63.2u
XC1d  nc1    VSS       cap_cmim  w=63.2u l=63.2u

XC2   VCTRL  VSS       cap_cmim  w=9.95u l=9.95u       ; 0.15 pF, the varactors add 0.79 to 1.36 pF

.ends
