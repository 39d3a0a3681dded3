* ============================================================================
* cp.spice            cascode charge pump with dummy branch
* ============================================================================
.subckt cp UP UPB DN DNB OUT ICP0 ICP1 IBCP IBAMP VDD VSS

* reference voltage, 0.4 VDD, also the NMOS cascode bias
XR1   VDD    vf    VSS  rppd          w=0.5u  l=69u   b=0
XR2   vf     VSS   VSS  rppd          w=0.5u  l=46u   b=0

* error amplifier
XM1   IBCP   IBCP  VSS  VSS  sg13_lv_nmos  w=2u    l=1u
XM2   tail   IBCP  VSS  VSS  sg13_lv_nmos  w=2u    l=1u
XM3   d1     vf    tail VSS  sg13_lv_nmos  w=4u    l=2u
XM4   og     vx    tail VSS  sg13_lv_nmos  w=4u    l=2u
XM5   d1     d1    VDD  VDD  sg13_lv_pmos  w=2u    l=2u
XM6   og     d1    VDD  VDD  sg13_lv_pmos  w=2u    l=2u

* V-to-I legs, 0.75 + 0.25 ICP0 + 0.5 ICP1 of the pump current at half scale
* Each follower runs at the same current density, so every leg resistor sees
* vf and the code sets the sum. Icp times the filter R then tracks VDD only.
XM7   pd     og    vx   VSS  sg13_lv_nmos  w=10.4u l=0.5u  ng=2
XR3   vx     VSS   VSS  rppd          w=0.5u  l=18.4u b=0   ; 9.5 kohm, 49 uA
XM8   l0     og    v0   VSS  sg13_lv_nmos  w=3.5u  l=0.5u
XR4   v0     VSS   VSS  rppd          w=0.5u  l=55.7u b=0   ; 28.4 kohm
XM9   pd     ICP0  l0   VSS  sg13_lv_nmos  w=3.5u  l=0.13u
XM10  l1     og    v1   VSS  sg13_lv_nmos  w=7u    l=0.5u
XR5   v1     VSS   VSS  rppd          w=0.5u  l=27.8u b=0   ; 14.2 kohm
XM11  pd     ICP1  l1   VSS  sg13_lv_nmos  w=3.5u  l=0.13u

* pump bias
* No finger is wider than 10 um. A single wider sg13_lv_pmos finger simulates
* at a fraction of its current.
XM12  pd     pd    VDD  VDD  sg13_lv_pmos  w=140u  l=4u    ng=14
XM13  nd     pd    VDD  VDD  sg13_lv_pmos  w=140u  l=4u    ng=14
XM14  nd     vf    ndm  VSS  sg13_lv_nmos  w=56u   l=0.5u  ng=7
XM15  ndm    nd    VSS  VSS  sg13_lv_nmos  w=112u  l=4u    ng=14  ; drain held near the source's

* sources, twice the bias
XM16  su     pd    VDD  VDD  sg13_lv_pmos  w=280u  l=4u    ng=28
XM17  sm     nd    VSS  VSS  sg13_lv_nmos  w=220.5u l=4u   ng=28  ; 1.97x, centres up and down at slow
XM18  sd     vf    sm   VSS  sg13_lv_nmos  w=112u  l=0.5u  ng=14

* steering, each source goes to OUT or to the dummy node
* PMOS bodies sit on su to keep the threshold low with su near OUT.
XM19  OUT    UPB   su   su   sg13_lv_pmos  w=7u    l=0.13u
XM20  dum    UP    su   su   sg13_lv_pmos  w=7u    l=0.13u
XM21  OUT    DN    sd   VSS  sg13_lv_nmos  w=2.6u  l=0.13u
XM22  dum    DNB   sd   VSS  sg13_lv_nmos  w=2.6u  l=0.13u

* dummy held at OUT
* XM23 sinks about three quarters of the pump current from the dummy node at
* every code and corner. While only DN is on, the up source flows into the
* dummy node, and the buffer's own 150 uA sink alone falls short of the top
* code's 234 uA at the fast corner.
Xbuf  OUT    dum   IBAMP VDD VSS  cpamp
XM23  dum    nd    VSS  VSS  sg13_lv_nmos  w=56u   l=1u    ng=7

.ends
