* Generated file, written by muster_card.bsim3.card run by: .venv/bin/python tests/cases/make_cards.py; do not edit.
* Test card of a made-up 0.15 um, 1.8 V process.
.model testd nmos level=8 version=3.3
+ tnom=25.0 lmin=1.5e-07 lmax=0.0001 wmin=3.6e-07
+ wmax=0.0001 tox=4.1e-09 vth0=0.42 k1=0.56
+ k2=-0.025 u0=0.038 ua=-8e-10 ub=2.2e-18
+ uc=3e-11 voff=-0.09 nfactor=1.3 lint=1.5e-08
+ dvt0=2.4 dvt1=0.62 dvt2=-0.04 nlx=1.6e-07
+ eta0=0.06 etab=-0.05 dsub=0.65 cdsc=0.00024
+ cdscd=0.02 vsat=95000.0 a0=1.3 ags=0.25
+ keta=-0.03 rdsw=260.0 prwg=0.15 prwb=-0.08
+ nch=3.2e+17 xj=1e-07 cdscb=0.0 wint=2e-08
+ k3=12.0 k3b=1.5 w0=1.8e-06 dwg=-4e-09
+ dwb=3e-09 dvt0w=0.4 dvt1w=5300000.0 dvt2w=-0.03
+ wr=1.0 pclm=1.1 pdiblc1=0.25 pdiblc2=0.004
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
+ lvth0=0.0 wvth0=0.0 pvth0=0.0 lk1=0.0
+ wk1=0.0 pk1=0.0 lk2=0.0 wk2=0.0
+ pk2=0.0 lu0=0.0 wu0=0.0 pu0=0.0
+ lua=0.0 wua=0.0 pua=0.0 lub=0.0
+ wub=0.0 pub=0.0 lvsat=0.0 wvsat=0.0
+ pvsat=0.0 lrdsw=0.0 wrdsw=0.0 prdsw=0.0
+ lnfactor=0.0 wnfactor=0.0 pnfactor=0.0 lvoff=0.0
+ wvoff=0.0 pvoff=0.0 leta0=0.0 weta0=0.0
+ peta0=0.0 lpclm=0.0 wpclm=0.0 ppclm=0.0
+ lpdiblc2=0.0 wpdiblc2=0.0 ppdiblc2=0.0 lketa=0.0
+ wketa=0.0 pketa=0.0 la0=0.0 wa0=0.0
+ pa0=0.0 ldvt0=0.0 wdvt0=0.0 pdvt0=0.0
+ lnlx=0.0 wnlx=0.0 pnlx=0.0 lk3=0.0
+ wk3=0.0 pk3=0.0
