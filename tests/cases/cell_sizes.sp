* cells whose devices sit on and just past a fitted range of l = 0.15 to 2 um and w = 0.42 to 5 um, in sky130's units (scale 1u)
.subckt edges A Y VPWR VGND VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5e+06u l=2e+06u
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=2e+06u
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=5e+06u l=150000u
X4 Y A VGND VNB sky130_fd_pr__nfet_01v8 w = 1e+07u l = 150000u nf = 2
.ends

.subckt short A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=149000u
.ends

.subckt long A Y VGND VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=2.001e+06u
.ends

.subckt narrow A Y VPWR VPB
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=419000u l=150000u
.ends

.subckt wide A Y VPWR VPB
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=5.001e+06u l=150000u
.ends

.subckt wide_fingers A Y VGND VNB
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0002e+07u l=150000u nf=2
.ends

.subckt no_width A Y VGND VNB
X5 Y A VGND VNB sky130_fd_pr__nfet_01v8 l=150000u
.ends

.subckt no_length A Y VGND VNB
X6 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u
.ends

.subckt garbled_width A Y VGND VNB
X8 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=150000u
.ends

.subckt half_finger A Y VGND VNB
X9 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u nf=1.5
.ends

.subckt stranger A Y VGND VNB
X3 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u
.ends

.subckt wrapped A B Y VPWR VGND
+ VPB VNB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1e+06u l=150000u
.ends
