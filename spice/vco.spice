* ============================================================================
* vco.spice           LC tank oscillator core, varactors and band bank
* ============================================================================
.subckt vco TP TN VCTRL B0 B1 B2 IBVCO VDD VSS

* tail mirror, 100:1
* The tail runs the tank near its voltage limit, so the swing spreads 0.88 to
* 1.0 V over the corners where 80:1 gave 0.77 to 0.97 V. A smaller swing
* sharpens the averaged C-V steps and lifted KVCO to 1064 MHz/V at ss, -40 C.
XMB   IBVCO IBVCO VSS   VSS  sg13_lv_nmos  w=6u    l=0.4u  ng=1
XMT   tail  IBVCO VSS   VSS  sg13_lv_nmos  w=600u  l=0.4u  ng=100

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

* ----------------------------------------------------------------------------
* Varactor, three parts
* ----------------------------------------------------------------------------
* Each part is a MOS varactor (cells of 10/0.2 um, rf model) AC-coupled to
* the tank, its gates biased by a diode-connected replica whose source sits
* on an rppd tap of VDD. The taps at 0.64, 0.40 and 0.10 VDD spread the
* three C-V steps over the window, which keeps KVCO within a ratio of
* about 2 where one part gave 4.
*
* The tank common mode falls 20 to 35 mV as the swing builds and pulls the
* gates down through the coupling capacitors. The gate resistors (0.75,
* 2.7 and 1.5 kohm) and the replica feeds are sized so the gates recover
* with a time constant of about 3.5 ns. With three times these resistors
* and a quarter of the replica current the time constant was 10 ns and the
* frequency was still 4 MHz off 20 ns after start-up.

* part a, 12 cells a side, tap 0.64 VDD
XCCa1 TP    gp    cap_cmim  w=27.1u  l=27.1u                     ; 1.10 pF
XCCa2 TN    gn    cap_cmim  w=27.1u  l=27.1u
XRGa1 gp    vga   VSS  rppd  w=0.5u  l=5.4u   b=1  m=8           ; 750 ohm
XRGa2 gn    vga   VSS  rppd  w=0.5u  l=5.4u   b=1  m=8
XMVa1 VCTRL gp    VCTRL VSS  sg13_lv_nmos  w=10u  l=0.2u  ng=5  m=12 rfmode=1
XMVa2 VCTRL gn    VCTRL VSS  sg13_lv_nmos  w=10u  l=0.2u  ng=5  m=12 rfmode=1
XRDa1 VDD   vsa   VSS  rppd  w=0.5u  l=13.1u  b=1  m=22          ; 628 ohm
XRDa2 vsa   VSS   VSS  rppd  w=0.5u  l=23.4u  b=1  m=22          ; 1.10 kohm
XRRa  VDD   vga   VSS  rppd  w=0.5u  l=70u    b=1  m=88          ; 814 ohm
XMRa  vga   vga   vsa   VSS  sg13_lv_nmos  w=88u  l=0.2u  ng=88
XCBa  vga   VSS   cap_cmim  w=7.4u  l=7.4u

* part b, 4 cells a side, tap 0.40 VDD
XCCb1 TP    gpb   cap_cmim  w=15.7u  l=15.7u                     ; 0.37 pF
XCCb2 TN    gnb   cap_cmim  w=15.7u  l=15.7u
XRGb1 gpb   vgb   VSS  rppd  w=0.5u  l=10u    b=1  m=4           ; 2.7 kohm
XRGb2 gnb   vgb   VSS  rppd  w=0.5u  l=10u    b=1  m=4
XMVb1 VCTRL gpb   VCTRL VSS  sg13_lv_nmos  w=10u  l=0.2u  ng=5  m=4  rfmode=1
XMVb2 VCTRL gnb   VCTRL VSS  sg13_lv_nmos  w=10u  l=0.2u  ng=5  m=4  rfmode=1
XRDb1 VDD   vsb   VSS  rppd  w=0.5u  l=21.9u  b=1  m=28          ; 812 ohm
XRDb2 vsb   VSS   VSS  rppd  w=0.5u  l=14.6u  b=1  m=28          ; 548 ohm
XRRb  VDD   vgb   VSS  rppd  w=0.5u  l=70u    b=1  m=28          ; 2.56 kohm
XMRb  vgb   vgb   vsb   VSS  sg13_lv_nmos  w=28u  l=0.2u  ng=28
XCBb  vgb   VSS   cap_cmim  w=4.3u  l=4.3u

* part c, 8 cells a side, tap 0.10 VDD
XCCc1 TP    gpc   cap_cmim  w=22.2u  l=22.2u                     ; 0.74 pF
XCCc2 TN    gnc   cap_cmim  w=22.2u  l=22.2u
XRGc1 gpc   vgc   VSS  rppd  w=0.5u  l=5.4u   b=1  m=4           ; 1.5 kohm
XRGc2 gnc   vgc   VSS  rppd  w=0.5u  l=5.4u   b=1  m=4
XMVc1 VCTRL gpc   VCTRL VSS  sg13_lv_nmos  w=10u  l=0.2u  ng=5  m=8  rfmode=1
XMVc2 VCTRL gnc   VCTRL VSS  sg13_lv_nmos  w=10u  l=0.2u  ng=5  m=8  rfmode=1
XRDc1 VDD   vsc   VSS  rppd  w=0.5u  l=32.9u  b=1  m=64          ; 530 ohm
XRDc2 vsc   VSS   VSS  rppd  w=0.5u  l=3.28u  b=1  m=64          ; 60 ohm
XRRc  VDD   vgc   VSS  rppd  w=0.5u  l=70u    b=1  m=64          ; 1.12 kohm
XMRc  vgc   vgc   vsc   VSS  sg13_lv_nmos  w=64u  l=0.2u  ng=64
XCBc  vgc   VSS   cap_cmim  w=6.4u  l=6.4u

* fixed tank capacitance
XCF   TP    TN    cap_cmim  w=5.7u  l=5.7u

* ----------------------------------------------------------------------------
* Band bank, binary
* ----------------------------------------------------------------------------
* A pull-down on each switch sets its channel at VSS when on. Without it
* gate leakage floats the switch nodes up to 1.1 V and the switch stays off.
* A 50 kohm pull-up holds both nodes of an off switch at VDD. Left floating,
* the tank swing forward-biased their junctions, the nodes sat about 70 mV
* below VSS after start-up and crept back over more than 200 ns, and the
* frequency drifted with them by about 3 MHz. A weak PMOS pull-up gated by
* the band bit did as well here but stopped the model bench's transient
* operating point from converging. Each pull-up draws 24 uA while its
* switch is on.
XC0P  TP    n0p   cap_cmim  w=5.8u   l=5.8u
XC0N  TN    n0n   cap_cmim  w=5.8u   l=5.8u
XMS0  n0p   B0    n0n   VSS  sg13_lv_nmos  w=14u   l=0.13u ng=7
XMD0  n0p   B0    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XRU0P n0p   VDD   VSS  rppd  w=0.5u  l=49u   b=1
XRU0N n0n   VDD   VSS  rppd  w=0.5u  l=49u   b=1

XC1P  TP    n1p   cap_cmim  w=8.2u   l=8.2u
XC1N  TN    n1n   cap_cmim  w=8.2u   l=8.2u
XMS1  n1p   B1    n1n   VSS  sg13_lv_nmos  w=28u   l=0.13u ng=14
XMD1  n1p   B1    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XRU1P n1p   VDD   VSS  rppd  w=0.5u  l=49u   b=1
XRU1N n1n   VDD   VSS  rppd  w=0.5u  l=49u   b=1

XC2P  TP    n2p   cap_cmim  w=11.6u  l=11.6u
XC2N  TN    n2n   cap_cmim  w=11.6u  l=11.6u
XMS2  n2p   B2    n2n   VSS  sg13_lv_nmos  w=56u   l=0.13u ng=28
XMD2  n2p   B2    VSS   VSS  sg13_lv_nmos  w=0.3u  l=0.13u ng=1
XRU2P n2p   VDD   VSS  rppd  w=0.5u  l=49u   b=1
XRU2N n2n   VDD   VSS  rppd  w=0.5u  l=49u   b=1

.ends
