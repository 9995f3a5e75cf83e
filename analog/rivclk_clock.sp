.subckt rivclk_clock VDD VSS VREG VFINE B0 B1 B2 B3 B4 B5 B6 DIV DIV8 CK0 CK90 CK180 CK270
xring VREG VSS VFINE B0 B1 B2 B3 B4 B5 B6 P0 P1 P2 P3 P4 P5 P6 P7 vco_ring
xbuffer VDD VSS VREG P0 P1 P2 P3 P4 P5 P6 P7 CK0 CK90 CK180 CK270 CKDIV quad_buffer
xdivider VDD VSS CKDIV DIV8 DIV divider16

* WIRES BETWEEN BLOCKS
* The ring nodes P0..P7 carry theirs inside vco_ring.
Cw_ckdiv CKDIV VSS {1f*wires}
.ends rivclk_clock
