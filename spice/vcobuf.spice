* ============================================================================
* vcobuf.spice        tank to rail-to-rail clock, both tank sides
* ============================================================================
.subckt vcobuf INP INN CK CKB VDD VSS

* true side
XCP   INP   gp    cap_cmim  w=10u l=10u
XRP   gp    op    VSS  rppd  w=0.5u  l=10u  b=3
XMP1  op    gp    VDD  VDD  sg13_lv_pmos  w=20u  l=0.13u ng=10
XMN1  op    gp    VSS  VSS  sg13_lv_nmos  w=10u  l=0.13u ng=5
XMP2  CK    op    VDD  VDD  sg13_lv_pmos  w=10u  l=0.13u ng=5
XMN2  CK    op    VSS  VSS  sg13_lv_nmos  w=5u   l=0.13u ng=3

* complement side
XCN   INN   gn    cap_cmim  w=10u l=10u
XRN   gn    on    VSS  rppd  w=0.5u  l=10u  b=3
XMP3  on    gn    VDD  VDD  sg13_lv_pmos  w=20u  l=0.13u ng=10
XMN3  on    gn    VSS  VSS  sg13_lv_nmos  w=10u  l=0.13u ng=5
XMP4  CKB   on    VDD  VDD  sg13_lv_pmos  w=10u  l=0.13u ng=5
XMN4  CKB   on    VSS  VSS  sg13_lv_nmos  w=5u   l=0.13u ng=3

.ends
