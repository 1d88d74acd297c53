Method
======

Measurement
-----------

Every kit device is simulated exactly as the kit's cells instantiate it, as a subcircuit with the
cells' own instance parameters. On sky130 that is w and l in um under the kit's
``.option scale=1.0u``. On SG13G2 it is w and l in metres with the cells' drain and source
geometry (ad = as = w x 0.34 um, pd = ps = 2 (w + 0.34 um), the rule of every single-finger device
in the cell netlists), and each run folder gets a copy of the kit's own ``.spiceinit``, which
loads the PSP model as an OSDI binary. One deck per family and bias plan holds every
geometry at once: sweeps 1 and 3 share one gate and body source and differ only in their drain
source, and sweeps 2 and 4 share one drain and gate source. ngspice writes the plots of a deck in
its own order, so each plot is told apart by the source it sweeps, and the applied voltages are
read back from the run rather than rebuilt from the plan.

Each device's drain is measured through its own 0 V source, oriented so that current into the
drain is positive: NMOS currents come out positive and PMOS currents negative. Beside that terminal
current each row keeps the kit instance's channel current (BSIM4's ``id`` on sky130, PSP's ``ids``
on SG13G2, given the polarity's sign) and its non-channel parts, each signed as a current into its
terminal: GIDL and the substrate current on both kits, and on SG13G2 the gate currents into drain
and source and GISL as well. The column ``non_channel`` adds the magnitudes of these parts to
whatever the terminal current holds beyond the channel and drain-side parts (the drain junction
and gmin). A point is used only where that total is below a tenth of the channel current, and
``gmin`` is 1e-15 S so that the reverse-biased junctions stay below it. On SG13G2 the gate current
into the drain is the larger part at Vgs = 0: at 0.74/0.13 um, Vds = 1.2 V and Vbs = -1.2 V the
terminal current is 3.1 times the channel current (a run of ``tests/test_sg13g2_measure.py``).

.. list-table::
   :header-rows: 1

   * - bias plan
     - Vgs and Vbs
     - used for
   * - train
     - Vgs 0 to Vdd in 50 mV steps, body bias 0 to Vdd in four steps
     - the fit (training sizes), the tuning set (cell sizes)
   * - heldout
     - halfway between the training points
     - the held-out check only

C-V points come from a 1 MHz AC analysis of one device copy per bias point: Cgg from a gate drive,
and Cgd and the drain junction (gate at 0 V) from a drain drive. The same decks, rendered with the
wrapped card in place of the kit's library, give the card's figures for the checks, and there they
also save the threshold and saturation voltage of the wrapped BSIM3 instance.

The I-V decks set ``reltol=1e-6``. With ngspice's default of 1e-3 the Newton loop of a DC sweep may
stop while the current through a drain source is still up to that fraction off, though every node
voltage is fixed by a source. On the SG13G2 cards of the CI run of dfe6134 that left ngspice's
terminal current up to 9.8e-4 from the Python model's (sweeps 2 and 4, just past Vdsat), ten times
the agreement bound of the card checks. With 1e-6 the same cards agree within 4.3e-13, and the
SG13G2 kit's channel current, which PSP reports itself, moves by at most 3.1e-12. These figures
come from both settings run over the same card and kit decks, rendered and read by
``muster_card.measure``, on the cards and kit data of the pipeline run of 9fd9822.

BSIM3v3.3 form of the equations
-------------------------------

The fit evaluates the BSIM3v3.3 DC model in Python (``muster_card.bsim3.iv``) and
writes the result as an ngspice ``level=8 version=3.3`` card. We want the card to
give the same current in ngspice as it gave in the fit, so the Python code follows
what ngspice's BSIM3 3.3.0 load routine evaluates, branch by branch, including
its smoothing clamps. Where the reference paper, "A Physical and Scalable I-V
Model in BSIM3v3 for Analog/Digital Circuit Simulation" (Cheng et al.), prints
something else, we follow ngspice. The differences are listed below by the
paper's equation number.

Only ``mobMod=1`` is modelled. ``evaluate()`` refuses a card with another
mobility model, because it would silently give another current than ngspice.

Binning terms (``lvth0``, ``wu0``, ``pk1`` and so on) are evaluated as ngspice's
size-dependent setup does. With BINUNIT = 1 a parameter's effective value is
p + lp/Leff + wp/Weff + pp/(Leff Weff) with Leff and Weff in µm, taken from the
size-dependent Leff and Weff before any bias term, and every later step
(temperature scaling, the U0 conversion from cm²/Vs, Φs, Xdep0, Vbsc, Rds0 with
the binned WR) uses the effective values. Terms on every binned name that the DC
current reads are modelled. A card with terms and another BINUNIT is refused.
Terms on NSUB, GAMMA1, GAMMA2, VBX and XT change nothing, because ngspice ignores
those parameters when K1 and K2 are given, and terms on charge-only parameters do
not enter the DC model.

Operation
~~~~~~~~~

Terminal voltages are first multiplied by the polarity (+1 NMOS, -1 PMOS), so
the rest of the model works on an NMOS-like device. When this device-frame Vds
is negative, ngspice swaps source and drain: it evaluates the channel with
Vds, Vgs and Vbs replaced by -Vds, Vgd and Vbd, and the channel current then
flows out of the drain terminal. The Python code does the same.

The current into the drain terminal is then

.. math::

   I_D = p \, (\pm I_{ds} + I_{sub} - I_{bd})

with p the polarity, the plus sign in forward mode and the minus sign after the
swap. The substrate current ``Isub`` (ALPHA0, ALPHA1, BETA0) flows into the drain
only in forward mode. After the swap it goes to the source. ``Ibd`` is the
bulk-to-drain junction current.

The junction current of each side is ``Is (exp(V/(NJ Vt)) - 1) + gmin V``, with
``Is = AD JS + PD JSW``. Above the voltage where the diode current reaches IJTH
it continues as a straight line, and with IJTH = 0 it stays exponential. Note
that ngspice uses ``Is = 1e-14 A`` whenever both the area and the perimeter of
that side are zero, whatever JS and JSW are, so an instance without ``ad``, ``as``,
``pd`` and ``ps`` still has a junction. The ``gmin`` term is ngspice's own, one per
junction, which is why the drain current of an off device is about
``gmin * |Vbd|`` and not zero.

ngspice reports ``@m1[vth]`` and ``@m1[vdsat]`` in the device frame, so a working
PMOS shows a positive threshold and saturation voltage. After a swap they
belong to the swapped device, whose source is the terminal drain. ``out.vth``
and ``out.vdsat`` are the same quantities. To get the threshold in terminal
convention, multiply by the polarity.

.. list-table:: Quantities that ngspice reports for an instance
   :header-rows: 1

   * - ngspice vector
     - Python
     - sign and frame
   * - ``i(vmeas)`` with the 0 V source driving into the drain
     - ``out.id``
     - signed, positive into the drain terminal
   * - ``@m1[id]``
     - ``out.ids`` times the polarity and the mode sign
     - channel current of the device frame, always positive
   * - ``@m1[vth]``
     - ``out.vth``
     - device frame, swapped device for Vds < 0
   * - ``@m1[vdsat]``
     - ``out.vdsat``
     - device frame, swapped device for Vds < 0

Temperature
~~~~~~~~~~~

The project writes TNOM equal to the deck's ``.temp``, so every temperature term
is zero, but the code evaluates them as ngspice does. The doping terms (Φs, ni,
Vbi, Xdep0) are taken at TNOM, not at the simulation temperature, and only the
thermal voltage uses the simulation temperature. With ``r = T/TNOM``:

.. list-table::
   :header-rows: 1

   * - quantity
     - at temperature T
   * - U0
     - ``U0 r^UTE``
   * - UA, UB, UC
     - ``UA + UA1 (r - 1)`` and the same for UB, UC
   * - VSAT
     - ``VSAT - AT (r - 1)``
   * - RDSW
     - ``RDSW + PRT (r - 1)``
   * - Vth
     - ``+ (KT1 + KT1L/Leff + KT2 Vbseff) (r - 1)``
   * - JS, JSW
     - times ``exp((Eg0/Vt0 - Eg/Vt + XTI ln r) / NJ)``

Differences from the paper
~~~~~~~~~~~~~~~~~~~~~~~~~~

Throughout, ngspice uses the smoothed body bias Vbseff wherever the paper writes
Vbs:

.. math::

   V_{bseff} = V_{bsc} + \tfrac12 \left( V_{bs} - V_{bsc} - 0.001
   + \sqrt{(V_{bs} - V_{bsc} - 0.001)^2 - 0.004 V_{bsc}} \right)

with Vbsc from K1 and K2, limited to -30 V to -3 V and to VBM. For Vbseff > 0 the
surface potential ``Φs - Vbseff`` is replaced by ``Φs² / (Φs + Vbseff)``. Several
terms of the form ``1 + x`` are replaced below a limit by a rational function, so
they never reach zero (``1 + KETA Vbseff``, ``1 + PRWG Vgsteff + ...``, the mobility
denominator, ``1 + PDIBLCB Vbseff`` and the PVAG factor). The code keeps each one.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - paper
     - what ngspice evaluates
   * - (3)
     - K1 and K2 of the body terms are scaled by TOX/TOXM. The short-channel and
       narrow-width lengths carry ``1 + DVT2 Vbseff`` and ``1 + DVT2W Vbseff``. The
       narrow-width term is ``-DVT0W [exp(-DVT1W Weff' Leff/2ltw) + 2 exp(-DVT1W Weff' Leff/ltw)]
       (Vbi - Φs)``.
       The DIBL term is ``(ETA0 + ETAB Vbseff) θ(DSUB) Vds``, kept above 1e-4 by a
       smooth floor. The temperature term above is added.
   * - (4)
     - The subthreshold factor is ``n = 1 + (NFACTOR εsi/Xdep + (CDSC + CDSCB Vbseff +
       CDSCD Vds) θ(DVT1) + CIT) / Cox``. For ``Vgst / 2nVt > 34`` Vgsteff is Vgst, and
       for ``(2 VOFF - Vgst) / 2nVt > 34`` it is the pure exponential
       ``Vt Cdep0/Cox exp((Vgst - VOFF)/nVt)``.
   * - (7)
     - ``Abulk = [1 + K1ox/(2 sqrt(Φs - Vbseff)) (A0 Leff/(Leff + 2 sqrt(XJ Xdep))
       (1 - AGS Vgsteff (Leff/(Leff + 2 sqrt(XJ Xdep)))²) + B0/(Weff' + B1))] /
       (1 + KETA Vbseff)``, floored smoothly at 0.1. The printed bracket is garbled.
   * - (12)
     - With mobMod=1 UC multiplies the field: ``ueff = U0 / (1 + (UA + UC Vbseff) E +
       UB E²)`` with ``E = (Vgsteff + 2 Vth)/TOX``. The paper prints ``Vgsteff + Vth``
       in the UB term and UC as a separate sum.
   * - (13) to (16)
     - ``dL = LINT + LL/L^LLN + LW/W^LWN + LWL/(L^LLN W^LWN)`` and the same for dW.
       ngspice adds XL and XW to the drawn sizes. The bias terms DWG and DWB reduce
       the width used in the current only. Abulk (B0 term), Rds and the
       narrow-width Vth term use the bias-independent width Weff'.
   * - (22)
     - ``Rds = (RDSW + PRT (r - 1)) (1 + PRWG Vgsteff + PRWB (sqrt(Φs - Vbseff) -
       sqrt(Φs))) / (Weff'[µm])^WR``, in ohms. RDSW is in ohm·µm.
   * - (25)
     - Used only when Rds = 0 and λ = 1. Equation (26) repeats (25) in the paper
       text. ngspice uses the root of (27) to (29) otherwise.
   * - (27) to (29)
     - The series-resistance terms are ``Weff VSAT Cox Rds``, with VSAT where the
       paper prints Esat.
   * - (30)
     - λ is ``A2`` for A1 = 0. For A1 > 0 it is ``A1 Vgsteff + A2`` smoothly limited
       to at most 1, and for A1 < 0 smoothly limited to at least 0.
   * - (32)
     - ``VACLM = (Abulk Esat Leff + Vgsteff)/(PCLM Abulk Esat litl) (Vds - Vdseff)``
       with ``litl = sqrt(3 XJ TOX)`` and ``Esat = 2 VSAT/ueff``. It is set to 5.8e14
       when PCLM ≤ 0 or ``Vds - Vdseff ≤ 1e-10``.
   * - (33), (34)
     - ``VADIBL = (Vgst2Vt - Abulk Vdsat Vgst2Vt/(Abulk Vdsat + Vgst2Vt)) / θrout /
       (1 + PDIBLCB Vbseff)`` with ``Vgst2Vt = Vgsteff + 2Vt`` and ``θrout = PDIBLC1
       [exp(-DROUT Leff/2lt0) + 2 exp(-DROUT Leff/lt0)] + PDIBLC2``,
       ``lt0 = sqrt(εsi/εox TOX Xdep0)``.
   * - (35)
     - ``VA = VAsat + (1 + PVAG Vgsteff/(Esat Leff)) VACLM VADIBL/(VACLM + VADIBL)``.
   * - (37)
     - ``VASCBE = Leff/PSCBE2 exp(PSCBE1 litl/(Vds - Vdseff))``, and ``Leff/PSCBE2``
       times 5.8e14 when ``Vds - Vdseff`` is below ``PSCBE1 litl/34``.
   * - (39)
     - ``Vdseff = Vdsat - ½ (V1 + sqrt(V1² + 4 δ Vdsat))`` with ``V1 = Vdsat - Vds -
       δ``. The printed bracket is misplaced. Vdseff is set to 0 at Vds = 0 and
       capped at Vds. DELTA is 0.01 V and is written on the card.
   * - (21), (40)
     - ``Ids = Idl (1 + (Vds - Vdseff)/VA)(1 + (Vds - Vdseff)/VASCBE)`` with ``Idl =
       gch Vdseff/(1 + gch Rds)`` and ``gch = ueff Cox Weff/Leff Vgsteff (1 - Abulk
       Vdseff/(2 Vgst2Vt)) / (1 + Vdseff/(Esat Leff))``. The paper's denominator
       ``1 + Vdseff/Vdsat`` in (40) is garbled.

Poly-gate depletion (NGATE between 1e18 and 1e25 cm⁻³) and the parameter-check
clamps of ``paramchk=1`` (A2 into 0.01 to 1 with A1 set to 0 above 1, Rds below
1 mΩ set to 0) are in the code as well, although the neutral card switches both
off (NGATE = 0, PARAMCHK = 0).

Card contents
~~~~~~~~~~~~~

The writer gives every parameter of the table in ``muster_card.bsim3.params`` an
explicit value, U0 in m²/Vs and TNOM in °C, and then the L, W and P terms of the
18 parameters that stage 4b bins, zero where a card has none. Terms on other
parameters are written only where given. Some parameters are deliberately
left out:

* NSUB, XT, VBX, GAMMA1 and GAMMA2, because ngspice ignores them when K1 and K2
  are given and warns about each one.
* VFB, because ngspice derives it from VTH0, K1 and Φs, and it enters the DC
  current only through poly depletion.
* The noise parameters, which take no part in the current or the charge.

NCH is 3.0e17 cm⁻³ and XJ is 0.1 µm on the neutral card. TOXM is written equal
to TOX, so K1ox equals K1.

The reader accepts ngspice cards in general: ``+`` continuations, ``key=value``
with or without spaces, any case, parentheses around the parameter list,
``$`` and ``;`` comments, and the scale factors T, G, MEG, K, MIL, M, U, N, P, F, A.
Like ngspice it takes U0 above 1 as cm²/Vs and divides it by 1e4. ngspice does
that to the binned effective value, so a card with U0 above 1 and a U0 term is
refused rather than converted the wrong way. An unparsable
value, a parameter without a value, a missing or wrong LEVEL (8 and 49 are
BSIM3) or VERSION (3.3, 3.3.0 or 3.30) raises ``CardError`` with the file and line.

Bounds
~~~~~~

The bounds of the fitted parameters keep Leff, Weff (with and without DWG and
DWB), the C-V lengths, the saturation velocity and Rds positive for every
geometry from L = 0.15 µm to 100 µm and W = 0.36 µm to 100 µm, at Vgsteff from 0 to
1.8 V and Vbs from 0 to -1.8 V. ``params.check_positive()`` shows this on every
corner of the bound box of the parameters involved (LINT, WINT, DLC, DWC, DWG,
DWB, VSAT, RDSW, PRWG, PRWB). Rds and the bias-dependent width are taken before
ngspice's smoothing floors, so the bounds are safe without them. A binned
parameter is bounded through its effective values at the four corners of the
fitted range, between which every size's value lies (see Geometry terms below).

ngspice ignores LMIN, LMAX, WMIN and WMAX on a model whose name has no numeric
suffix, as ours has not, and evaluates the terms at any size. The cells step
therefore refuses a cell device whose length, or width per finger, lies outside
its family's fitted range, naming the cell, the device and the range, before
any run.

Agreement with ngspice
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_bsim3_iv.py`` runs ngspice on the committed cards at 17 bias points
per geometry (subthreshold, linear, saturation, reverse and forward body bias,
Vds < 0, forward-biased drain junction) for three geometries (0.15 µm long,
0.36 µm wide and a 10 µm square device), NMOS and PMOS. The limits are 1e-4
relative on the terminal current (1e-3 decade below threshold) and 1e-4
relative on vth and vdsat. The measured differences are at the level of double
rounding, below 1e-14 relative in every region, because both sides evaluate
the same expressions.

Extraction and release
----------------------

The fit runs the paper's stages in order on training points only, with lmfit's bounded least
squares, and writes the card under build/cards. The stages, their data, the passes and the weights
are in doc/plan_changes.rst. The check step then runs the written card in ngspice through the same
I-V and C-V decks as the kit, wrapped as the kit device, and judges each point against the kit
instance's channel current:

.. list-table::
   :header-rows: 1

   * - points
     - what they are
     - bound
   * - training
     - training sizes at training biases; the fit saw them
     - reported only
   * - tuning
     - the proof cells' sizes at training biases; the design targets look at them
     - 5% above threshold, the family's decade bound below
   * - held out
     - every size at the held-out biases, and the blind and between sizes at every bias
     - 5% above threshold, the family's decade bound below

A point counts above threshold when its gate voltage exceeds the constant-current threshold
(100 nA times W/L) of its own geometry, body bias and drain bias. A family is released only when
its tuning and held-out points both meet the bounds. The check step then writes
build/release/KIT.toml with the card's hash and copies the card to models/KIT. The cells step and the
Liberty writer read released cards only, and a cell whose families are not all released is left out
of the card library, which is not written at all when it would hold no cell.

Our own accuracy gates are the held-out bounds on every released card, the Python-against-ngspice
agreement on every point of the card decks, and the timed paths (not built yet). A miss of any of
them fails CI, and none of them ever stands in ``signoff/pending``. What a gate keeps out does
stand there, by name and with its measured error: an unreleased family as
``muster:family:KIT/FAMILY`` with its held-out and tuning worst, and a cell left out of a Liberty
as ``KIT-card:liberty:CELL/CORNER/present``. ``tests/test_pending.py`` fails on a row that names a
gate and on a family row without its measured error.

Geometry terms
~~~~~~~~~~~~~~

Stage 4b gives 18 parameters (VTH0, K1, K2, U0, UA, UB, VSAT, RDSW, NFACTOR, VOFF, ETA0, PCLM,
PDIBLC2, KETA, A0, DVT0, NLX and K3) an L, a W and a P term with BINUNIT = 1 and one bin over the
fitted range, so each effective value is p + lp/Leff + wp/Weff + pp/(Leff Weff) with Leff and Weff
in um. Every other parameter stays at its stage 4a value. The effective value is bilinear in
1/Leff and 1/Weff, so we do not move the four numbers of a parameter directly. The fit moves the
parameter's effective values at the four corners of the fitted range instead, each boxed by the
parameter's own range, and the card's value and terms are solved from them. A bilinear value lies
between its corner values, so every size inside the range stays inside the parameter's range, and
the box is exact where a bound on the terms themselves would be a set of linear constraints that
the bounded least-squares solver cannot take. The box is drawn 1e-9 of the range inside the bound,
so that rounding in the solve for the terms never carries a corner across it, and
``terms.check_corner_bounds`` then checks the finished card against the bound itself.

The Jacobian costs one model evaluation per parameter, not four. A step of a parameter's own
value moves its effective value equally at every size, which gives each point's derivative by its
own effective value, and the column of one corner value is that times the point's bilinear weight
for the corner. ``tests/test_geometry_terms.py`` compares such a column with a central difference
in the corner value itself. Stage 4b runs a plain pass and a p = 4 pass, each from the stage 4a
card with its data and weights (the large device's anchor included) and 4,800 model evaluations,
Jacobian columns included, and keeps one by the tuning-set rule of stage 4a. Its passes rank by
both current targets, the on-current and the mid-swing current (2% each), because at slow input
slews the mid-swing current sets a gate's delay. A first run with 2,400 evaluations and a p = 8
pass as well kept the plain pass on all five families, and it stopped at its count on three, so the
p = 8 pass gave its count to the others. Only the binned parameters move. A trial that freed every
other stage 1 to 4 parameter but LINT and WINT as well scored better on the nfet_01v8 tuning set
and worse on lv_nmos's, and cost about three minutes more per family, so it was not taken (finding
G1 of the design review).

The fit evaluates the model tens of thousands of times, so its cost was profiled on the nfet
training frame of the CI run of f4a45de (14,414 points of 21 sizes, median of 20 evaluations in a
fresh process). Most of the 21 to 23 ms an evaluation took went to page faults, because glibc
handed every freed array back to the kernel. The model now works out the size-dependent values once
per run of equal sizes, skips a branch of ``np.where`` that no point takes, and frees its
intermediates stage by stage, which gives the same bits in 8.9 to 9.7 ms without terms and 9.8 to
10.4 ms with all 18 parameters binned. The Makefile also sets glibc's trim threshold to 64 MB,
which keeps the freed arrays for the next evaluation.

WR is fitted in stage 3 within 0.5 to 2. The kit instance puts RSH times NRS in series with source
and drain, with NRS falling as 1/W and RSH itself falling with W, so the series resistance has a
1/W^2 part that RDSW/Weff with WR = 1 cannot follow.

The mid-swing current is read from sweep 2 at |Vgs| = |Vds| = Vdd/2, so the sky130 PMOS families
now step their output sweeps from 0.9 V (0.9, 1.2, 1.5 and 1.8 V, held out at 1.05, 1.35 and
1.65 V). SG13G2's output sweeps already hold 0.6 V.

Physical rules
~~~~~~~~~~~~~~

A card must stay physical over its whole fitted range, and two rules are held at every size of
it. The mobility of ``mobMod=1`` is U0 over the denominator 1 + (UA + UC Vbseff) Eeff + UB Eeff^2,
with Eeff = (Vgsteff + 2 Vth) / TOX. The mobility may never rise with the vertical field, so the
slope of the denominator in Eeff, UA + UC Vbseff + 2 UB Eeff, must not be negative, and the
denominator must stay at or above 0.5. ngspice takes the denominator as it is down to 0.2 and
smooths it below, where the mobility climbs to about five times U0, so 0.5 keeps that branch well
out of reach. For fixed Eeff and Vbseff both quantities are linear in the effective UA and UB,
which are bilinear in 1/Leff and 1/Weff, so the rule is judged at the four corners of the fitted
range. Eeff runs over 65 points from the least to the greatest value that the sweeps reach at any
size (|Vgs| 0 and Vdd, |Vds| 0.05 V and Vdd, every body bias of the sweeps, on a 3 by 3 log grid of
sizes and at every size of the device list), and Vbseff over the sweeps' body biases.

gds must never be negative. Its sign follows from few parameters. CDSCD at or above zero keeps
the swing factor from falling as the drain rises, and its upper bound of 0.002 keeps a larger
swing factor from lowering Vgsteff above threshold. With every other value as fitted in the CI run
of c713e1f, gds turned negative from CDSCD = 0.0037 on the lv_pmos card and 0.0039 on the pfet_01v8
card, and from 0.0072 to 0.0095 on the other three. The mobility rule also serves gds, because DIBL
lowers Eeff as the drain rises. The DIBL term and the Early-voltage terms cannot turn gds
negative whatever their values, and ``muster_card/bsim3/params.py`` says why beside each. gds is
not bilinear in size, so the bounds alone do not settle it. The card writer therefore also runs
the gds sweep of the invariant checks (transfer sweeps at three drain and three body biases,
output sweeps at four gate voltages, 361 points each) on a 5 by 5 log grid of sizes over the
fitted range, which keeps the geometric middle, and at the cells' sizes.

``extract.write_fitted_card`` refuses a card that breaks either rule, with a message that names
the rule, the corner or size and the bias, and leaves no card file. The fit keeps to the mobility
rule in every stage at a field of its own, Eeff at 0.8 of the kit's least constant-current
threshold over the training sweeps and zero Vgsteff, which lies below the least Eeff of the card,
because the card's BSIM3 threshold sits above the kit's constant-current one. At one fixed field the rule does not move with Vth, so the
threshold stages are free of it. There UA at each corner must reach -2 UB Eeff + max(0, UC) Vdd,
and UB must stay below 0.5 / Eeff^2. With the slope met at that field and UB at or above zero, the
slope only grows with Eeff and the denominator only rises, so the card keeps both rules over its
whole span.

Stages 1 to 4 and 4a hold every trial card before the model sees it: UA is raised and UB lowered
where they are short of the rule, and the fitted values are held the same way, so no stage can end
outside it. Trials that break the rule are not refused, because an optimiser whose steps are
turned back at the rule's edge stops there on the first steps that graze it. Stage 4b fits UA's
corner values as their height above the rule's floor, which falls with UB at the same corner, so
the rule is a plain bound of its optimiser, and UB's Jacobian columns take UA's through the floor.
The size-floor study fits one size at a time and holds no rule over a range.

The rules cost the cards some accuracy. Each family report sets its held-out, tuning and
design-target figures beside those of the card of the CI run of c713e1f. In the cell study the
delay of every sky130 cell moved as follows, from the cells report of the CI run of d47f259 (the
cards of c713e1f) to that of the clean clone of f660f62 (worst and largest per-arc median over the
cell's delay arcs, study minus kit):

.. list-table::
   :header-rows: 1

   * - cell
     - worst difference before (ps)
     - worst difference after (ps)
     - largest share of the arc bound, before and after
     - largest median difference, before and after (%)
   * - inv_4
     - -17.88
     - -17.91
     - 1.15, 0.78
     - 1.22, 1.38
   * - nand3_2
     - -21.49
     - -22.76
     - 6.15, 6.39
     - 3.43, 3.47
   * - o21ai_1
     - -23.59
     - -30.42
     - 4.55, 4.71
     - 4.05, 4.18
   * - mux2i_1
     - -23.66
     - -30.53
     - 3.95, 4.09
     - 3.21, 3.88
   * - nand2_1
     - -21.70
     - -21.88
     - 3.35, 3.36
     - 2.49, 2.56
   * - buf_1
     - -25.73
     - -36.80
     - 1.30, 1.24
     - 1.95, 3.17

Cell characterisation
---------------------

We characterise the kit's cells ourselves, twice per corner, and a third time for the study of
unreleased cards. The ``kit`` variant
uses the kit's own models (the ``.lib`` of libs.tech/combined, section ``tt``),
which are also the models that signoff simulates. The ``card`` variant puts our
released cards in place of the kit devices and is the product. Both run the same
deck, grid and measurement code, so the kit variant's distance from signoff is
the characteriser's own error, and whatever the card variant adds on top of it
is the cards' error.

Swapping the cards in
~~~~~~~~~~~~~~~~~~~~~

The card variant never loads the kit's model library. For each family that the
release list (``build/release/KIT.toml``) marks as released, and whose card still
has the SHA-256 that the list gives, ``muster_card.cells.wrapper`` writes a
subcircuit with the kit device's name and ports around one BSIM3 instance of the
card::

   .subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 mult=1
   m0 d g s b nfet_01v8 l={l} w={w/nf} ad={ad/nf} as={as/nf}
   + pd={pd > 0 ? pd/nf : w/nf} ps={ps > 0 ? ps/nf : w/nf} m={nf*mult}
   .ends

The deck keeps ``.option scale=1.0u``, so the cells' ``w=650000u`` still means
0.65 um. ngspice applies the scale to the instance but not to the card's own
lengths (LINT, DLC and the rest stay in metres), and a test holds the wrapped
device to the current of a bare instance in a deck without the scale. Fingers
become ``nf`` parallel devices of ``w/nf``. The HD netlists give w and l only, and
with pd = 0 a BSIM3 instance would have no gate-edge junction at all, while the
kit's BSIM4 has 0.155 fF at 0 V for 0.65/0.15 um. Passing pd = ps = w makes BSIM3
count that sidewall (CJSWG) and nothing else.

Runs
~~~~

All arcs of a cell run in one ngspice process, because loading the sky130
library takes about 6 s and one transient of inv_4 about 16 ms. The deck
(``decks/cell_char.sp.j2``) includes the kit's cell netlist as it is, with a
source on every supply and input and a capacitor on every output. The HD
netlists carry no layout parasitics (no junction areas or perimeters and no
wiring), so the tables and pin capacitances are those of the schematic cells,
and the cells as laid out are slower, most at light loads. The deck's
``.control`` section alters the input's PWL and the load between transient runs
and appends each run to one binary raw file. Putting the same edges side by side
as parallel instances in one ``.tran`` was more than ten times slower (45 s for
200 edges of inv_4), since every instance then takes the time step of the fastest
edge. The run folder's ``.spiceinit`` is the one that signoff uses for sky130
(``num_threads=1``, ``ng_nomodcheck``, ``ngbehavior=hsa``), and the options follow
signoff's own (Gear, reltol 1e-3, trtol 0.15, chgtol 1e-16).

Each run holds one input edge, which starts at 20 ps. Its shape is the shipped
header's ``normalized_driver_waveform``, interpolated along its slew index (on
sky130 a ramp whose whole swing takes the slew over 0.6), or a straight ramp
where the header defines none. The run stops 0.5 ns after the edge plus eight
times the library's maximum transition scaled by the load over the grid's
heaviest load, with the time step held below a 200th of that. A run whose output
has not settled within 1% of its rail by then stops the characterisation.

.. list-table:: Figures taken from the runs
   :header-rows: 1

   * - figure
     - how it is taken
   * - delay
     - last output crossing of ``output_threshold_pct`` less the input crossing of
       ``input_threshold_pct``, both from the header
   * - transition
     - time between ``slew_lower_threshold_pct`` and ``slew_upper_threshold_pct``,
       divided by ``slew_derate_from_library``
   * - internal energy
     - energy from the supplies, less leakage over the run and, on an output rise,
       less the load's C V\ :sup:`2`. The figure holds for the run's own window.
       On mux2i_1 the supply current keeps a slow tail after the output has
       settled, and its smallest energy (A0 rise at 0.01 ns and 0.5 fF, 0.70 fJ)
       grows by about 0.027 fJ for each doubling of the settling time (0.5, 1, 2
       and 4 ns tried)
   * - pin capacitance
     - charge of the input source over the swing, at the smallest slew and load
       of the grid, per input edge (the greatest over side states); ``capacitance``
       is the mean of rise and fall
   * - leakage
     - supply power at the DC operating point of each input state, at
       gmin = 1e-15 S, since the default gmin carries about as much as the cell
       itself (inv_4: 10.9 pW at A = 1)

The side states of an arc are the levels of the other inputs at which that input
moves the output, found from the function that we state for the cell in
``muster_card/cells/sky130.toml``. A function that leaves an input with no such
state stops the run with the arc named. Every state runs, and at each grid point the
tables take the slowest state, with the transition and energy of that same state.

.. list-table:: Arcs and side states of the sky130 cells
   :header-rows: 1

   * - cell
     - function
     - side states
   * - inv_4, buf_1
     - ``!A``, ``A``
     - none
   * - nand2_1, nand3_2
     - ``!(A&B)``, ``!(A&B&C)``
     - the other inputs high
   * - o21ai_1
     - ``!((A1|A2)&B1)``
     - A1 and A2 one state each; B1 three (A1, A2 = 10, 01, 11)
   * - mux2i_1
     - ``!((A0&!S)|(A1&S))``
     - A0 and A1 two each (the other data input either level); S two, one per sense

An arc whose states all have one sense is one timing group with no ``when``, and
``reports/KIT/cells.md`` names the state that set each of its tables, with the number
of grid points each state set. mux2i_1's select is non-unate: with A0 = 1 and A1 = 0
the output follows S, and with A0 = 0 and A1 = 1 it opposes it. Its S arc is therefore
written as two timing groups, ``positive_unate`` with ``when : "A0&!A1"`` and
``negative_unate`` with ``when : "!A0&A1"`` (``sdf_cond`` the same), each holding only
its own state, and its ``internal_power`` groups carry the same conditions. Every
``when`` that the writer emits is parsed back and must allow exactly the states that
its tables came from.

Grid
~~~~

A grid starts from seven log-spaced points per axis over the kit's range, 0.01 to
1.5 ns and 0.0005 pF to the load at which the slow output reaches the library's
maximum transition (0.56 pF for inv_4). Every pass also simulates each midpoint:
the middle of each slew interval at each load, of each load interval at each
slew, and the centre of each cell. We interpolate the tables bilinearly in the
index values, as STA tools read NLDM tables, and compare. An interval whose
midpoint misses 0.4 of the arc bound (5% or 2 ps, whichever is larger) is split
in two, and a centre that misses while its edges do not splits both of its
intervals. Only the new points run in the next pass, at most four passes. The
share of 0.4 leaves the rest of the bound to the characteriser and the cards.

For inv_4 with the kit's models, the worst midpoint of the first pass lay at 3.6
times the arc bound. It sat in the fall delay at slew 1.08 ns and load 11 fF,
where ngspice gives 45.2 ps and the table 36.9 ps (18%), because the delay turns
negative at the largest slews and light loads. Two more passes took the grid
to 18 slews by 20 loads, where the worst midpoint is at 0.36 of the bound.

The other five cells started from seven log-spaced points per axis, with the
heaviest load where the slower output transition at a 1.5 ns input slew reaches
1.5 ns in our own kit-model runs (0.269 pF for nand3_2, 0.0689 pF for o21ai_1,
0.0681 pF for mux2i_1, 0.137 pF for nand2_1 and 0.113 pF for buf_1).

.. list-table:: Grids from the seven-point start (``muster-card grid sky130 --start log``), worst midpoint as a share of the arc bound
   :header-rows: 1

   * - cell
     - first pass
     - passes
     - final grid
     - final worst
   * - nand3_2
     - 1.82
     - 3
     - 15 by 18
     - 0.30
   * - o21ai_1
     - 2.07
     - 3
     - 14 by 17
     - 0.33
   * - mux2i_1
     - 1.28
     - 2
     - 11 by 13
     - 0.40
   * - nand2_1
     - 1.94
     - 3
     - 15 by 18
     - 0.27
   * - buf_1
     - 1.07
     - 2
     - 10 by 9
     - 0.36

A non-unate arc is judged per sense, because each sense is its own table in the
Liberty. A first run of mux2i_1 that took the slowest state over both senses of S
stopped after four passes at 4.6 times the bound, because the fall transition of
that mixed table jumps where the slowest state changes. Per sense, two passes were
enough. The cell table holds each grid that the map settled on, so a run normally
needs one pass.

The full map costs every slew and load midpoint as well as the centres, about
twice the grid's own runs, so it is run by ``muster-card grid KIT`` whenever a grid
changes, and not in CI. That command runs the kit variant from the committed grids
with every midpoint into ``build/grid``, and writes ``reports/KIT/grid.md`` with each
cell's passes, the worst midpoint of each table, and the grid that it settled on.
``--start log`` starts a new cell from the seven log-spaced points instead. The
pipeline runs each committed grid with the centre of each of its cells, which lies
between four grid points and is the point that bilinear interpolation serves worst.
A centre that misses still adds points, splitting both of its intervals.
The study of the fitted cards
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While a family is not released, the card variant cannot hold its cells, yet the question that
matters most is how far the card's misses move a gate. The ``study`` variant answers it. It wraps
the fit step's own cards (``build/cards/KIT``) the same way, released or not. Each card must still
have the SHA-256 that the release list was written for, and the data records every card's hash and
release state. The study runs every other slew and load of the kit variant's final grid, with the
slowest slew and the heaviest load always included, at grid points only and in one pass, so every
study point has a kit point beside it. That cuts inv_4's study from 1,365 runs an arc to 110. It
writes no Liberty, and the Liberty writer refuses it. ``reports/KIT/cells.md`` gives, per arc and
side state, the points it used, the worst and median difference of delay and transition against the
kit variant over them, the largest difference at the slowest input slew over the loads, the
switching voltage of each arc, and the leakage of each input state with its factor. No bound
applies to these figures.

Every variant also measures the switching voltage of each arc and side state: a DC sweep of the
input in 0.5 mV steps with the output unloaded and the other inputs held at the state's levels
(``alter @vin_X[dc]`` before each sweep), and the input voltage at which the output crosses half
the supply, interpolated between steps. The output must cross exactly once, in the arc's
sense. At slow input slews this voltage sets much of the delay (1 mV moves it by about 1.4 ps at
1.5 ns), so it shows whether a card moves a gate by its threshold or by its drive.

Cells left out of the card Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A cell whose released cards still miss in signoff is left out of the card Liberty by a row of
``signoff/pending`` keyed ``KIT-card:liberty:CELL/CORNER/present``, the item that signoff then
reports as missing. The row gives the measured error and the run, and ends with the cards it was
measured with::

   sky130-card:liberty:sky130_fd_sc_hd__inv_4/tt/present   delay A-Y fall 7.2% (bound 5%), signoff run of commit abc1234; cards: nfet_01v8=<SHA-256>, pfet_01v8_hvt=<SHA-256>

The writer (``muster_card.cells.leftout``) leaves the cell out only while every hash is that of
the released card. A new card of any of the cell's families stops the Liberty step with the row
named, so the cell is judged again and the row is renewed or removed.

Data and Liberty
~~~~~~~~~~~~~~~~

Each cell is written to ``build/char/KIT/MODEL/CORNER/CELL.parquet``: one row per
run and figure in SI units, at grid points, midpoints and leakage states, and the switching voltage
of each arc. The
file's metadata holds the grid, the passes, the worst midpoints and the sources,
which are the SHA-256 of each card and the cell netlist (card variant) or of every
file that the kit's model library opens and the cell netlist (kit variant).
Results go to a temporary file that is then renamed.

``muster_card.cells.liberty`` writes ``build/lib/KIT/MODEL/CORNER.lib``. From the
shipped library of the same corner it takes the units, thresholds, slew derate,
operating conditions, ``voltage_map``, driver waveform and the variables of its
delay and power templates, and no table, capacitance or area. The area is the
LEF's SIZE, functions come from the cell table, and pg_pins follow the kit's
(VPWR and VGND with their bias pins VPB and VNB). ``max_capacitance`` is the load
at which the slower output transition at the largest slew reaches the maximum
transition, and at most the grid's last load. The writer refuses data whose
sources differ from the released cards or from the kit files on the machine, and
data of another variant, kit or corner.

Results
~~~~~~~

In the clean-clone CI run of d47f259, ``signoff run signoff/sky130.toml -D model=kit``
ends in SIGNOFF PASS with all six cells present and all 151 arcs items passing.
At the one grid point per table that signoff reruns, the characteriser is within
0.39% of signoff's runs on every table (nand2_1 B to Y). At signoff's one point
between grid points per table, where the interpolation adds its share, the worst
is mux2i_1 A0 to Y fall delay at 1.27%. Elsewhere between grid points the grid
lets interpolation take up to 0.4 of the bound, as the grid report gives. The
kit-table median is 8.0%, with buf_1 furthest at 13.1%.
``reports/sky130/cells.md`` gives every arc. Against a run with a ten times
shorter time step and reltol 1e-4, the 7 by 7 starting grid of inv_4 moves by at
most 1.0 ps (0.45%) in delay and 2.9 ps (0.75%) in transition.

.. list-table:: Cells step of the same CI run, two cores, from an empty cache
   :header-rows: 1

   * - cell
     - kit variant runs (grid and centres)
     - kit variant time
     - study runs
   * - inv_4
     - 1366
     - 48 s
     - 220
   * - nand3_2
     - 3048
     - 134 s
     - 480
   * - o21ai_1
     - 4460
     - 107 s
     - 720
   * - mux2i_1
     - 3156
     - 134 s
     - 504
   * - nand2_1
     - 2032
     - 46 s
     - 320
   * - buf_1
     - 324
     - 23 s
     - 60

The whole cells step took 281 s, two cells at a time, and the study of all six
cells about 30 s of it.

.. list-table:: Cost of inv_4 with every midpoint, one core, from an empty cache
   :header-rows: 1

   * - variant
     - runs
     - CPU time
   * - kit
     - 2730 in one pass
     - 54 s, of which ngspice takes about 43 s
   * - card (the test cards of ``tests/cases``)
     - 2730 and 156 in two passes
     - 37 s
