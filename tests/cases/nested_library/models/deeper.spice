* deepest level
.model nch nmos level=8 version=3.3 tnom=25 tox=4.1e-9 vth0=0.45 u0=0.03
