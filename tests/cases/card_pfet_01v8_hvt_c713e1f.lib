* Generated file, written by muster_card.bsim3.card run by: muster-card fit sky130; do not edit.
.model pfet_01v8_hvt pmos level=8 version=3.3
+ tnom=25.0 lmin=1.5e-07 lmax=2e-06 wmin=4.1999999999999995e-07
+ wmax=4.9999999999999996e-06 tox=4.298559670735733e-09 vth0=-1.1409563918715229 k1=0.46585902873514384
+ k2=0.016858335289160337 u0=0.024519993650464242 ua=2.6385872618204726e-09 ub=-2.25314321506182e-19
+ uc=-6.562109447743725e-11 voff=-0.20742691953015618 nfactor=1.2843941923242992 lint=-1.6070495414656658e-08
+ dvt0=-0.4064441290834888 dvt1=0.36657400864367323 dvt2=-0.021493753200407396 nlx=1.833039455317823e-07
+ eta0=0.34281193367231055 etab=-0.06592019675566442 dsub=0.665601447971672 cdsc=0.004665604219842316
+ cdscd=-0.00043620904749093665 vsat=322741.9742676452 a0=1.2443417992934873 ags=0.7510421187241221
+ keta=-0.0303694719667651 rdsw=124.45604963871347 prwg=0.39238276061296185 prwb=-0.2823832698609065
+ nch=2.1347029168970496e+17 xj=3.991597898056077e-07 cdscb=0.001106681713518575 wint=-6.084490337457845e-09
+ k3=-16.80751251936555 k3b=2.310245926798047 w0=1.5599122065181957e-08 dwg=-1.836834341031273e-08
+ dwb=1.9838792232884843e-08 dvt0w=-5.2222571880523505 dvt1w=1949934.922240917 dvt2w=0.10259069910767832
+ wr=1.329860245559983 pclm=0.43505727447481224 pdiblc1=0.00024603320232664724 pdiblc2=-0.0008275251936718459
+ pdiblcb=-0.6828294376141941 drout=3.962802663272173 pscbe1=3091698397.542503 pscbe2=0.0008721038665623551
+ pvag=0.3925335118082213 a1=0.7500302889590958 a2=0.20026898524941908 cgso=1.8036696929341636e-10
+ cgdo=7.464397784866562e-11 cgbo=0.0 cf=0.0 dlc=3.5866633203620894e-10
+ dwc=-3.9372827929217466e-10 clc=1.1402882556676917e-19 cle=1.9999999999909512 cgsl=0.0
+ cgdl=0.0 ckappa=0.6 cj=0.001 mj=0.4
+ pb=0.8 cjsw=2e-10 mjsw=0.3 pbsw=0.8
+ cjswg=1.5611499064159007e-10 mjswg=0.14472253506341634 pbswg=1.4999999999999998 js=1e-06
+ jsw=1e-12 mobmod=1 capmod=3 nqsmod=0
+ binunit=1 paramchk=0 acm=0 xpart=0.0
+ toxm=4.298559670735733e-09 ngate=0.0 vbm=-3.0 delta=0.01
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
+ lvth0=0.09017660138372587 wvth0=0.038742320933765444 pvth0=-0.03160224207012308 lk1=0.080979020834389
+ wk1=-0.002834221129818241 pk1=-0.007949690047497295 lk2=-0.02861343468014446 wk2=0.0014637036029549516
+ pk2=0.0051136711379821224 lu0=-0.004063161143324087 wu0=-0.00721950812576774 pu0=0.0013597734584552062
+ lua=-8.448769437053012e-10 wua=-1.613278289938304e-09 pua=2.938444323249247e-10 lub=2.4164682680491183e-19
+ wub=5.847254154473349e-19 pub=-1.0449500412168453e-19 lvsat=-46214.89867034536 wvsat=216.8336738625532
+ pvsat=-440.6365968482094 lrdsw=346.06725848825465 wrdsw=544.249454770202 prdsw=-121.45346040516422
+ lnfactor=-0.16930684755026426 wnfactor=0.7632950498429608 pnfactor=-0.1359761577972188 lvoff=-0.002272594974474864
+ wvoff=0.012206407647546665 pvoff=-0.005053994076029431 leta0=-0.01866706188745097 weta0=-0.08944484135520153
+ peta0=0.007309129528165674 lpclm=0.35027525977087126 wpclm=0.021947761074891114 ppclm=-0.0741982259302689
+ lpdiblc2=0.00044137057007774105 wpdiblc2=0.00342815560083549 ppdiblc2=-0.0007500151057637314 lketa=0.0007757917644390271
+ wketa=-0.02281586270253812 pketa=0.006567395041499327 la0=0.09972614909835109 wa0=0.4272494070868036
+ pa0=-0.06477449654809703 ldvt0=0.5252661130785854 wdvt0=0.7831512244224272 pdvt0=-0.08438615287735192
+ lnlx=1.361459062428391e-08 wnlx=-5.587106372735085e-08 pnlx=1.3022974393455592e-09 lk3=0.027331757367320297
+ wk3=5.2742820288398535 pk3=-1.204729675381319
