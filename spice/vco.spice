* ============================================================================
* vco.spice           LC tank oscillator core, varactors and band bank
* ============================================================================
.subckt vco TP TN VCTRL B0 B1 B2 IBVCO VDD VSS

* tail mirror, 46:1
XMB   IBVCO IBVCO VSS   VSS  sg13_lv_nmos  w=6u    l=0.4u  ng=1
XMT   tail  IBVCO VSS   VSS  sg13_lv_nmos  w=276u  l=0.4u  ng=46

* cross-coupled pairs
XMN1  TP    hn    tail  VSS  sg13_lv_nmos  w=60u   l=0.13u ng=30
XMN2  TN    hp    tail  VSS  sg13_lv_nmos  w=60u   l=0.13u ng=30
XMP1  TP    lp2   VDD   VDD  sg13_lv_pmos  w=112u  l=0.13u ng=56
XMP2  TN    lp1   VDD   VDD  sg13_lv_pmos  w=112u  l=0.13u ng=56

* pair gate level shift
* The pair gates are AC-coupled and set by rppd dividers, NMOS gates about
* 0.15 V above the tank and PMOS gates about 0.25 V below it. With the gates
* on the tank the stack had 1.14 V for both gate drives at ss, -40 C, the
* tail fell into triode at 0.5 mA and bands 6 and 7 did not start.
XCN1  TN    hn    cap_cmim  w=18u  l=18u                         ; 0.49 pF, 5x the NMOS gate
XCN2  TP    hp    cap_cmim  w=18u  l=18u
XRN1  hn    VDD   VSS  rppd  w=0.5u  l=9.3u  b=1                 ; 10 kohm
XRN2  hp    VDD   VSS  rppd  w=0.5u  l=9.3u  b=1
XRN3  hn    TN    VSS  rppd  w=0.5u  l=4.4u  b=1                 ; 5 kohm
XRN4  hp    TP    VSS  rppd  w=0.5u  l=4.4u  b=1
XCP1  TP    lp1   cap_cmim  w=24u  l=24u                         ; 0.86 pF, 5x the PMOS gate
XCP2  TN    lp2   cap_cmim  w=24u  l=24u
XRP1  lp1   VSS   VSS  rppd  w=0.5u  l=9.3u  b=1
XRP2  lp2   VSS   VSS  rppd  w=0.5u  l=9.3u  b=1
XRP3  lp1   TP    VSS  rppd  w=0.5u  l=4.4u  b=1
XRP4  lp2   TN    VSS  rppd  w=0.5u  l=4.4u  b=1

* varactors
* The rf model puts about 40 ohm of gate resistance on every instance
* whatever its fingers, so each varactor is 22 cells in parallel (m=22).
XCC1  TP    gp    cap_cmim  w=30u  l=30u                         ; 1.35 pF, 5x the varactor
XCC2  TN    gn    cap_cmim  w=30u  l=30u
XRG1  gp    vgb   VSS  rppd  w=0.5u  l=5.4u  b=1  m=3            ; 2 kohm
XRG2  gn    vgb   VSS  rppd  w=0.5u  l=5.4u  b=1  m=3
XMV1  VCTRL gp    VCTRL VSS  sg13_lv_nmos  w=10u   l=0.2u  ng=5  m=22 rfmode=1
XMV2  VCTRL gn    VCTRL VSS  sg13_lv_nmos  w=10u   l=0.2u  ng=5  m=22 rfmode=1

* varactor gate bias
* A diode-connected replica of the varactor, its source held near mid-window
* by a divider, sets the gate bias about one threshold above 0.6 V, so the
* bias follows the varactor threshold over process and temperature. A bias
* taken from VDD and the tank common mode left the C-V step near the top of
* the window at ss, -40 C, where KVCO fell to a third of its typical value.
* The tank common mode falls about 35 mV when the oscillator starts and
* pulls the varactor gates down through XCC1/XCC2. The bias devices are 40
* unit cells in parallel and the gate resistors 2 kohm, so the gates recover
* in about 7 ns. With one cell and 6 kohm they took about 130 ns, and the
* frequency drifted for hundreds of ns after start-up. The parallel cells
* leave the gate bias as it was with one, at a cost of about 1.2 mA.
XRD1  VDD   vsr   VSS  rppd  w=0.5u  l=19u    b=1  m=40          ; 500 ohm
XRD2  vsr   VSS   VSS  rppd  w=0.5u  l=17.5u  b=1  m=40          ; 458 ohm
XRR   VDD   vgb   VSS  rppd  w=0.5u  l=70u    b=1  m=40          ; 1.8 kohm
XMR   vgb   vgb   vsr   VSS  sg13_lv_nmos  w=40u   l=0.2u  ng=40
XCB   vgb   VSS   cap_cmim  w=10u  l=10u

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
