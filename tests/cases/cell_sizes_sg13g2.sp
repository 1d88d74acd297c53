* SG13G2-style cells, sizes in metres, on and just past fitted ranges of l = 0.13 to 2 um and w = 0.15 to 5 um (0.42 to 5 um for the cell rounded)
.subckt edges Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=150.00n l=130.00n ng=1 ad=5.1e-14 as=5.1e-14 pd=9.8e-07 ps=9.8e-07 m=1
XN1 Y A VSS VSS sg13_lv_nmos w=80.00u l=2.00u ng=16 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=5.00u l=2.00u ng=1 m=1
.ends

.subckt wide_fingers Y A VDD VSS
XN1 Y A VSS VSS sg13_lv_nmos w=80.016u l=130.00n ng=16 m=1
.ends

.subckt short Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=129.00n ng=1 m=1
.ends

.subckt rounded Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.42u l=130.00n ng=1 m=1
.ends
