* ============================================================================
* phflag.spice        phase-lock flag on the detector pulses
* ============================================================================
* The earlier of UP and DN, delayed by the RC, is sampled as the later one
* rises, so the verdict does not depend on the reset pulse width. PHOK stays
* low under HOLD and after it until the first comparison.
.subckt phflag UP DN HOLD PHOK VDD VSS

* late edge, nb falls when both pulses are high
XM1   nb     UP     VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u   ; rise ends the sample, not timed
XM2   nb     DN     VDD   VDD  sg13_lv_pmos  w=0.5u   l=0.13u
XM3   nb     UP     ns    VSS  sg13_lv_nmos  w=2u     l=0.13u   ; wide stack, fast fall on the late edge
XM4   ns     DN     VSS   VSS  sg13_lv_nmos  w=2u     l=0.13u
XM5   ck     nb     VDD   VDD  sg13_lv_pmos  w=2u     l=0.13u   ; drives both latches' clock gates
XM6   ck     nb     VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u

* early edge, anyb falls when either pulse is high
XM7   pn     UP     VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u   ; rise after the reset, not timed
XM8   anyb   DN     pn    VDD  sg13_lv_pmos  w=1u     l=0.13u
XM9   anyb   UP     VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u   ; equal, so both signs see one delay
XM10  anyb   DN     VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u

* threshold delay
XR1   anyb   lag    VSS   rppd          w=0.5u   l=5u    b=0     ; 2.6 kohm
XC1   lag    VSS          cap_cmim      w=3.5u   l=3.5u           ; 18 fF, RC near 50 ps of the threshold
XM11  lagb   lag    VDD   VDD  sg13_lv_pmos  w=3u     l=0.13u   ; skewed high, trips early on the slow fall
XM12  lagb   lag    VSS   VSS  sg13_lv_nmos  w=0.4u   l=0.13u
XM13  intime lagb   VDD   VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XM14  intime lagb   VSS   VSS  sg13_lv_nmos  w=1u     l=0.13u   ; sharp fall into the master

* master, open while ck is low
XM15  m      nb     intime VSS sg13_lv_nmos  w=1u     l=0.13u   ; passes the falling intime
XM16  m      ck     intime VDD sg13_lv_pmos  w=1u     l=0.13u
XM17  mb     m      VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u   ; drives the slave within the reset pulse
XM18  mb     m      VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XM19  m      mb     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.25u   ; keeper, overdriven through the gate
XM20  m      mb     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.25u   ; keeper

* slave, open while ck is high
* The slave has about 100 ps at fast to take the master's state. A keeper
* of 0.3/0.13 um held s against the gate at tt, so the keepers stay weak.
XM21  s      ck     mb    VSS  sg13_lv_nmos  w=1u     l=0.13u
XM22  s      nb     mb    VDD  sg13_lv_pmos  w=2u     l=0.13u   ; passes the rising mb of a late cycle
XM23  s      sb     VDD   VDD  sg13_lv_pmos  w=0.15u  l=0.25u   ; keeper, also sets s under HOLD
XM24  s      sb     VSS   VSS  sg13_lv_nmos  w=0.15u  l=0.25u   ; keeper

* sb held low under HOLD, so the keeper sets s
XM25  ps     s      VDD   VDD  sg13_lv_pmos  w=1u     l=0.13u   ; series pair, sb drives the keeper only
XM26  sb     HOLD   ps    VDD  sg13_lv_pmos  w=1u     l=0.13u
XM27  sb     s      VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XM28  sb     HOLD   VSS   VSS  sg13_lv_nmos  w=0.5u   l=0.13u

* output
XM29  PHOK   s      VDD   VDD  sg13_lv_pmos  w=1.5u   l=0.13u   ; 10 fF of logic input and wire
XM30  PHOK   s      VSS   VSS  sg13_lv_nmos  w=0.75u  l=0.13u

.ends
