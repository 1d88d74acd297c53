* one run holding an NMOS and a PMOS, drains read through 0 V sources into the drain
.model nch nmos level=8 version=3.3 tnom=25 tox=4.1e-9 vth0=0.45 u0=0.03
.model pch pmos level=8 version=3.3 tnom=25 tox=4.1e-9 vth0=-0.45 u0=0.01
.temp 25
vg g 0 0
vgp gp 0 0
vdn dn 0 1.2
vdp dp 0 -1.2
vmn dn dnx 0
vmp dp dpx 0
mn dnx g 0 0 nch w=1u l=0.15u pd=1u ps=1u
mp dpx gp 0 0 pch w=2u l=0.15u pd=2u ps=2u
.dc vg 0 1.8 0.3 vgp 0 -1.8 -0.6
.print dc i(vmn) i(vmp)
.end
