* ============================================================================
* vco.spice           LC tank oscillator core, varactors and band bank
* ============================================================================
.subckt vco TP TN VCTRL B0 B1 B2 IBVCO VDD VSS

* tail mirror
* The ratio is 56 rather than 50 because the tail dips into triode on each
* half cycle. It gives about 2.6 mA at tt.
XMB   IBVCO IBVCO VSS   VSS  sg13_lv_nmos  w=6u    l=0.4u  ng=1
XMT   tail  IBVCO VSS   VSS  sg13_lv_nmos  w=336u  l=0.4u  ng=56

* cross-coupled pairs
XMN1  TP    TN    tail  VSS  sg13_lv_nmos  w=60u   l=0.13u ng=30
XMN2  TN    TP    tail  VSS  sg13_lv_nmos  w=60u   l=0.13u ng=30
XMP1  TP    TN    VDD   VDD  sg13_lv_pmos  w=112u  l=0.13u ng=56
XMP2  TN    TP    VDD   VDD  sg13_lv_pmos  w=112u  l=0.13u ng=56

* varactors
* Gates are AC-coupled and biased near 1 V by a divider from VDD to the
* tank. Straight on the tank they would sit at its 0.7 V common mode and
* stop tuning above VCTRL = 0.6 V at ss, -40 C. The divider's tank leg is in
* parallel with the coupling capacitor, so it costs no Q.
* The rf model puts about 40 ohm of gate resistance on every instance
* whatever its fingers, so each varactor is 22 cells in parallel (m=22).
XCC1  TP    gp    cap_cmim  w=30u  l=30u                         ; 1.35 pF, 5x the varactor
XCC2  TN    gn    cap_cmim  w=30u  l=30u
XRG1  gp    VDD   VSS  rppd  w=0.5u  l=6u   b=1                  ; 6.6 kohm
XRG2  gn    VDD   VSS  rppd  w=0.5u  l=6u   b=1
XRT1  gp    TP    VSS  rppd  w=0.5u  l=11u  b=1                  ; 11.7 kohm
XRT2  gn    TN    VSS  rppd  w=0.5u  l=11u  b=1
XMV1  VCTRL gp    VCTRL VSS  sg13_lv_nmos  w=10u   l=0.2u  ng=5  m=22 rfmode=1
XMV2  VCTRL gn    VCTRL VSS  sg13_lv_nmos  w=10u   l=0.2u  ng=5  m=22 rfmode=1

* fixed tank capacitance
XCF   TP    TN    cap_cmim  w=5.8u  l=5.8u

* band bank, binary
* A pull-down on each switch sets its channel at VSS when on. Without it
* gate leakage floats the switch nodes up to 1.1 V and the switch stays off.
XC0P  TP    n0p   cap_cmim  w=6.95u  l=6.95u
XC0N  TN    n0n   cap_cmim  w=6.95u  l=6.95u
XMS0  n0p   B0    n0n   VSS  sg13_lv_nmos  w=20u   l=0.13u ng=10
XMD0  n0p   B0    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1

XC1P  TP    n1p   cap_cmim  w=9.8u   l=9.8u
XC1N  TN    n1n   cap_cmim  w=9.8u   l=9.8u
XMS1  n1p   B1    n1n   VSS  sg13_lv_nmos  w=40u   l=0.13u ng=20
XMD1  n1p   B1    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1

XC2P  TP    n2p   cap_cmim  w=13.9u  l=13.9u
XC2N  TN    n2n   cap_cmim  w=13.9u  l=13.9u
XMS2  n2p   B2    n2n   VSS  sg13_lv_nmos  w=80u   l=0.13u ng=40
XMD2  n2p   B2    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1

.ends
