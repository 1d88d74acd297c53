* Generated file, written by muster_card.bsim3.card run by: .venv/bin/python tests/cases/make_cards.py; do not edit.
* Test card of a made-up 0.15 um, 1.8 V process, with L, W and P terms.
.model testnt nmos level=8 version=3.3
+ tnom=25.0 lmin=1.5e-07 lmax=2e-06 wmin=4.2e-07
+ wmax=5e-06 tox=4.1e-09 vth0=0.3907 k1=0.599
+ k2=-0.02326 u0=0.04065 ua=-7.442e-10 ub=2.353e-18
+ uc=3e-11 voff=-0.09627 nfactor=1.209 lint=1.5e-08
+ dvt0=2.567 dvt1=0.62 dvt2=-0.04 nlx=1.488e-07
+ eta0=0.05582 etab=-0.05 dsub=0.65 cdsc=0.00024
+ cdscd=0.0001 vsat=88380.0 a0=1.209 ags=0.25
+ keta=-0.03209 rdsw=278.1 prwg=0.15 prwb=-0.08
+ nch=3.2e+17 xj=1e-07 cdscb=0.0 wint=2e-08
+ k3=12.84 k3b=1.5 w0=1.8e-06 dwg=-4e-09
+ dwb=3e-09 dvt0w=0.4 dvt1w=5300000.0 dvt2w=-0.03
+ wr=0.9303 pclm=1.177 pdiblc1=0.25 pdiblc2=0.003721
+ pdiblcb=-0.05 drout=0.6 pscbe1=500000000.0 pscbe2=1e-05
+ pvag=0.4 a1=0.03 a2=0.92 cgso=3.2e-10
+ cgdo=3.2e-10 cgbo=1e-12 cf=1e-10 dlc=1.2e-08
+ dwc=2e-08 clc=1e-07 cle=0.6 cgsl=0.0
+ cgdl=0.0 ckappa=0.6 cj=0.001 mj=0.38
+ pb=0.78 cjsw=2.2e-10 mjsw=0.3 pbsw=0.8
+ cjswg=2.6e-10 mjswg=0.3 pbswg=0.8 js=1e-06
+ jsw=2e-12 mobmod=1 capmod=3 nqsmod=0
+ binunit=1 paramchk=0 acm=0 xpart=0.0
+ toxm=4.1e-09 ngate=0.0 vbm=-3.0 delta=0.01
+ rsh=0.0 b0=0.0 b1=0.0 cit=0.0
+ ll=0.0 lln=1.0 lw=0.0 lwn=1.0
+ lwl=0.0 llc=0.0 lwc=0.0 lwlc=0.0
+ wl=0.0 wln=1.0 ww=0.0 wwn=1.0
+ wwl=0.0 wlc=0.0 wwc=0.0 wwlc=0.0
+ xl=0.0 xw=0.0 kt1=-0.11 kt1l=0.0
+ kt2=0.022 ute=-1.5 ua1=4.31e-09 ub1=-7.61e-18
+ uc1=-5.6e-11 at=33000.0 prt=0.0 xti=3.0
+ tcj=0.0 tcjsw=0.0 tcjswg=0.0 tpb=0.0
+ tpbsw=0.0 tpbswg=0.0 alpha0=0.0 alpha1=0.0
+ beta0=30.0 nj=1.0 ijth=0.1 elm=5.0
+ vfbcv=-1.0 acde=1.0 moin=15.0 noff=1.0
+ voffcv=0.0
+ lvth0=0.005278 wvth0=0.006689 pvth0=0.0004417 lk1=-0.007037
+ wk1=-0.008919 pk1=-0.000589 lk2=-0.0003142 wk2=-0.0003982
+ pk2=-2.629e-05 lu0=-0.0004775 wu0=-0.0006052 pu0=-3.997e-05
+ lua=-1.005e-11 wua=-1.274e-11 pua=-8.414e-13 lub=-2.765e-20
+ wub=-3.504e-20 pub=-2.314e-21 lvsat=1194.0 wvsat=1513.0
+ pvsat=99.91 lrdsw=-3.267 wrdsw=-4.141 prdsw=-0.2735
+ lnfactor=0.01634 wnfactor=0.02071 pnfactor=0.001367 lvoff=0.001131
+ wvoff=0.001433 pvoff=9.466e-05 leta0=0.000754 weta0=0.0009556
+ peta0=6.31e-05 lpclm=-0.01382 wpclm=-0.01752 ppclm=-0.001157
+ lpdiblc2=5.027e-05 wpdiblc2=6.371e-05 ppdiblc2=4.207e-06 lketa=0.000377
+ wketa=0.0004778 pketa=3.155e-05 la0=0.01634 wa0=0.02071
+ pa0=0.001367 ldvt0=-0.03016 wdvt0=-0.03823 pdvt0=-0.002524
+ lnlx=2.011e-09 wnlx=2.548e-09 pnlx=1.683e-10 lk3=-0.1508
+ wk3=-0.1911 pk3=-0.01262 lwr=0.01257 wwr=0.01593
+ pwr=0.001052
