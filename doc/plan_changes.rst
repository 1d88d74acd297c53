Changes to the plan
===================

The plan in the architecture document holds, with the changes below. Each had a design review
against the specification and the plan, and doc/design_review.rst keeps the findings. The sections
on passes and stage data and on the stage 5 parameters had theirs after they were built.

Geometry set and held-out sizes
-------------------------------

Each family trains on the paper's set (the large device, a length series at the large width and a
width series at the large length) plus the short and narrow corner device and three more widths
at minimum length (0.55, 0.84 and 1.5 um on sky130). Stage 3 fits DVT0W, DVT1W and DVT2W on all
of them, because these terms act only where a device is both short and narrow, and one such
device cannot separate them.

Held-out sizes come in three roles, and the held-out bound is judged on all of them:

========  ==============================================================  ==========================
role      sizes (sky130 nfet_01v8)                                        used for
========  ==============================================================  ==========================
cell      the proof cells' sizes (0.52/0.15, 0.65/0.15 um)                design targets and cells
tuning    sizes of a family no cell uses (sky130 pfet_01v8 only)          the joint pass's choice
blind     short and narrow sizes (0.6/0.18, 1.2/0.15, 0.45/0.25 um)       nothing but the bound
between   sizes between the series (2.0/0.3, 1.0/0.7, 3.0/1.2 um)         nothing but the bound
========  ==============================================================  ==========================

A family that no proof cell uses (sky130 pfet_01v8) has no cell sizes, and without a tuning set
the joint pass has nothing to choose by and the release has no tuning figures. Such a family
names tuning sizes in its device list instead, spread over the fitted range, each well inside one
of the kit's bins and equal to no training, blind or between size (for pfet_01v8 0.7/0.2,
1.8/0.4, 0.75/0.8 and 3.5/1.5 um). They are treated as cell sizes are: a tuning set at the
training biases and held out at the others. The family report gives the on-current and Cgg
there for comparison, but no design target applies, since no arc depends on them. A family
with neither cell nor tuning sizes is refused when its device list is read. Leaving one
training size out at a time, the other way the plan allows, costs a whole joint pass per size
and form.

The cell sizes at the training biases are a tuning set: the design targets look at them, so
they are never called held out. The fit sees neither them nor any held-out point. The release
needs the held-out points and the tuning points each within the specification's bounds, and the
report gives the two apart. The held-out list (reports/KIT/heldout.csv) holds the blind and between
sizes at every bias and every size at the held-out biases. No target, weight or choice of the
method looks at the blind sizes.

Capacitance
-----------

C-V points come from the AC currents of a deck with one device copy per bias point (Cgg from a
gate drive, Cgd and the drain junction from a drain drive, at 1 MHz), because ngspice's saved
instance capacitances in a DC sweep lag one point behind. Stage 0 finds TOX from the
strong-inversion Cgg difference between the long and the short wide device, which cancels the
overlap and fringe terms. TOX is found through ngspice runs of the card itself, which is written
with capmod = 3, so the inversion-charge centroid is counted once (a plain eps/C thickness would
count it twice under capmod = 3). Stage 5 fits the charge terms through ngspice runs of the trial
card wrapped as the kit device, so no Python C-V model is kept. Like the I-V stages, it fits the
training sizes only, and the gate-capacitance target is judged at the cell sizes. The sky130 HD cells give no drain
or source area, so there the area junction terms and the diode currents stay at their neutral
values. The SG13G2 cells do give areas (ad = w x 0.34 um), so on SG13G2 the wrapper passes them on
and stage 5 fits CJ, MJ and PB as well.

Passes and stage data
---------------------

Stages 1 to 4 run three times in their fixed order. Each pass starts from the last pass's values,
so each stage sees the others' parameters near their final values. Only the joint pass (stage 4a)
fits all of their parameters at once, after the third pass. Two stages see more of their devices'
training sweeps than the plan's table gives:

* stage 3 also sees the wide device at minimum length, the wide end of the minimum-length width
  series, because without it the narrow-short terms are free to move the short-channel fit;
* stage 4 also sees sweep 3 above threshold, because the output-resistance terms set the
  saturation current at Vdd, which sweeps 2 and 4 reach only at their few gate voltages. Below
  threshold the drain dependence is DIBL, which stays with stage 2.

In stage k a device weighs three times as much when a stage numbered below k also fits it (the
large device in stage 2, the large and the wide short device in stage 3), so that a later stage
cannot buy its own devices with the earlier ones. The rule goes by stage number, so it holds in
every pass. Below threshold a point weighs 0.3 of one above it. A weight of 0.706, at which a point
at its bound costs the same on both sides, raised the training median above threshold from 3.2% to
4.3% (nfet_01v8) and left the median below threshold where it was. Each stage keeps the best trial
it has seen, because the minimiser returns its last trial when it stops on its count.

Joint pass and residual weights
-------------------------------

Stage 4a runs three times from the staged values, each with every training point and the large
device's anchor weight of 3. The first is plain least squares on the ln errors, with the
subthreshold weight of 0.3. The others minimise the sum of the fourth and of the eighth powers of
the weighted ln errors, so that the worst points pull harder, which is what the held-out check
judges. Their subthreshold weight is the one at which a point at the decade bound costs what a
point 5% off above threshold does (ln 1.05 over the bound times ln 10, 0.706 for a bound of 0.03
decade). Weights multiply the ln error before the power. Each pass keeps the better of its start
and its end by its own sum, and a start that is not beaten comes back unchanged.

The card keeps one of the three by its figures on the tuning set (the cell sizes, or the tuning
sizes of a family no cell uses). The score of a pass is the larger of the worst error above
threshold over 5% and the worst error below threshold over the family's decade bound, and the
passes within the bounds come first. For a family that proof cells use, the on-current sets a
gate's delay, so next come the passes that meet the 2% targets on the on-current and on the
mid-swing current at every cell size, ranked by their score, and then the others by the larger of
the two errors over its target. For a family no cell uses
the score alone ranks them. A choice by the score alone, in a run of ``muster-card all sky130``
made while this rule was drafted, kept the eighth-power pass on both sky130 families and put
their on-current 9.6 to 13.6% high at the cell sizes. No blind or between size takes part in the
choice. The cell sizes' own points at the held-out biases lie between the tuning points, so they
are not independent of it, and the independent evidence is the blind and between sizes and the
training sizes at the held-out biases. Of equal figures the plain pass stays. Each pass has 6,000 evaluations, and the
fit report gives every pass with its tuning figures.

NCH, XJ and CDSCB are fitted in stage 2 on the length series, within 2e16 to 3e18 cm^-3, 20 to
400 nm and -0.01 to 0.01 F/(V m^2). NCH also sets the surface potential, so it moves the body
effect of the large device, whose anchor weight holds it in stage 2 and in the joint pass.

The kit's own smoothness
------------------------

The measure step also runs a dense size scan per family, with the measure decks' library line.
It has four series (length at the large and at the narrowest width, width at the large and at the
minimum length), each over the fitted range with its ends and three sizes inside every bin, kept
0.01 um clear of the edges. Three currents are read at zero body bias: the on-current, the linear
current at the sweep's low Vds with full gate drive, and a subthreshold current at a gate voltage
the device list gives for each family. At every size with two others on each side, the trend
is the cubic through its four nearest neighbours, in 1/Leff through ln(I Leff) along a length
series and in 1/Weff through ln(I / Weff) along a width series, with Leff and Weff from the card's
LINT and WINT. The figure is the largest departure from that local trend. A least-squares cubic
over the whole series was tried first, and it reported its own misfit as the kit's: the threshold
roll-off of a short device is no cubic in 1/Leff, so a smooth card scored several percent below
threshold while a 5% step at one bin edge barely moved the figure. A local trend follows a smooth
roll-off of any shape and shows a step at an edge as a share of it (a half for evenly spaced
sizes, less where the sizes bunch inside a bin). With a local trend the card's LINT and WINT move
the figure by little, so the kit's figure hardly depends on the card. The figure is printed in
each family report and changes no bound.

The bin edges in the device list are read back from the models of the measure decks' library
line, from the lmin, lmax, wmin and wmax of every bin of the kit device's model in the library
sections the decks load, and the measure step stops when they differ. The edge-jump table is
built from the device list's edges, so it covers every edge inside the fitted range. SG13G2's
PSP models are not binned, which the measure step also checks against the model files. Its
families state ``binned = false``, have no edge table, and take the floor bound below threshold.
Their scan has 13 sizes a series, evenly spaced in ln(size), because nine sizes evenly spaced in
1/size left gaps wide enough for the local cubic's own misfit to show.

Stage 5 parameters
------------------

On sky130, stage 5 fits CGSO, CGDO, DLC, DWC, CLC, CLE, CJSWG, MJSWG and PBSWG. The rest of the
plan's list stays at neutral values, each for a reason that ngspice runs of the card showed: CF
enters only as a sum with CGSO and CGDO, CKAPPA only through CGSL and CGDL, which stay zero because
the kit's off-state Cgd is flat in Vds (160.07 and 160.06 aF at 0.9 and 1.8 V for 0.65/0.15 um),
and CJSW, MJSW and PBSW act only on the 2 WINT of perimeter that pd = w passes the gate edge by.
CGBO adds a constant gate-bulk term at every bias, and the kit's own is at most 1e-13 F/m. The area
terms and the diode currents have no drain area to act on in the sky130 cells.

On SG13G2 the cells give areas and full perimeters (pd = 2.16 um for a 0.74 um NMOS), and the kit's
off-state Cgd falls by 13% (NMOS) and 21% (PMOS) from 0 to 1.2 V. There stage 5 adds CJ, MJ, PB,
CJSW, MJSW and PBSW, fitted to the kit's drain junction with the cells' ad and pd, and CGSL, CGDL
and CKAPPA, fitted to Cgd at Vgs = 0 over 0 to Vdd.

Bounds below threshold
----------------------

The kit's binned models jump where one bin hands over to the next. The measure step runs every
family across its bin edges and the fit report prints the jumps. ngspice hands over to the next
bin about 1 nm above a model's limit, and near 0.18 um the current of a short device changes by
about 2% per nm, so two sizes on each side keep 2 nm clear of the edge and each side is
extrapolated to the edge. The held-out bound below threshold is twice the largest jump inside the
fitted range, never less than the above-threshold 5% in decades (0.0212), rounded up to 0.01 decade.
It is written with its run in the device list, and a test holds the stated value to the rule. A kit
with no bins (SG13G2) gets the floor.

Switching voltage
-----------------

A card can meet the on-current target and still move a cell's switching voltage, because current
near mid-supply is not constrained by current at full gate drive. With a 1.5 ns input slew (20 to
80%) at 1.8 V, 1 mV of switching voltage moves a delay by 1.4 ps, and the drive after switching
moves it further. The design targets therefore add, for each arc of each proof cell, the delay of
the card variant against the kit variant at the slowest input slew of the grid, over every load.
Its target is the arc bound (5% or 2 ps, whichever is larger) less 1% of the delay, which is the
characteriser's own share. The cells
report also gives the switching voltage of each arc, taken as the input voltage at which the output
crosses half the supply in a DC sweep, so that it holds for non-inverting arcs too.
