* ============================================================================
* vcobuf.spice        tank to rail-to-rail clock, both tank sides
* ============================================================================
.subckt vcobuf INP INN CK CKB VDD VSS

* true side
XCP   INP   gp    cap_cmim  w=15u l=10u
XRP   gp    op    VSS  rppd  w=0.5u  l=10u  b=3
XMP1  op    gp    VDD  VDD  sg13_lv_pmos  w=30u  l=0.13u ng=15
XMN1  op    gp    VSS  VSS  sg13_lv_nmos  w=15u  l=0.13u ng=8
XMP2  CK    op    VDD  VDD  sg13_lv_pmos  w=24u  l=0.13u ng=12   ; first stage plus 30 fF at 7 GHz, ss, 125 C
XMN2  CK    op    VSS  VSS  sg13_lv_nmos  w=12u  l=0.13u ng=6

* complement side
XCN   INN   gn    cap_cmim  w=15u l=10u
XRN   gn    on    VSS  rppd  w=0.5u  l=10u  b=3
XMP3  on    gn    VDD  VDD  sg13_lv_pmos  w=30u  l=0.13u ng=15
XMN3  on    gn    VSS  VSS  sg13_lv_nmos  w=15u  l=0.13u ng=8
XMP4  CKB   on    VDD  VDD  sg13_lv_pmos  w=24u  l=0.13u ng=12
XMN4  CKB   on    VSS  VSS  sg13_lv_nmos  w=12u  l=0.13u ng=6

.ends
