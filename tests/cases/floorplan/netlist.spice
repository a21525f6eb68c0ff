* floorplan count: one tiled device, one counted device, one logic gate
.subckt kaktil_inv A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XP Y A VDD VDD sg13_lv_pmos w=4u l=0.5u ng=2
.ends

.subckt kaktil_biquad A Y VDD VSS
XM1P Y A VSS VSS sg13_lv_nmos w=6.65u l=0.5u ng=1
XB0 Y A VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=2
XL0 A Y VDD VSS kaktil_inv
XCG2 Y VSS cap_cmim w=36.5u l=36.5u
.ends
