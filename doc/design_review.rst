Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked only from
the specification and the plan. Each finding below gives the failing case they showed, and the fix
made here or the reason for none. Later changes to the plan (doc/plan_changes.rst) had the same
review, and its findings are the C rows. The I rows are cases from a second reading of the plan,
each checked with the shortest simulation that shows it.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Off-state terminal current is not channel current: the sky130 hvt PMOS at 1/0.15 um,
       Vgs = 0, Vds = -1.8 V carries 4.6 fA of channel current and 1.5 pA of GIDL.
     - high
     - Each frame stores the instance's channel current (ids) beside the terminal current, and
       the fit and the held-out checks use it. A point counts only where its non-channel current
       is below a tenth of its channel current.
     - tests/test_measure.py (the hvt PMOS point) and tests/test_sg13g2_measure.py (lv_nmos
       0.74/0.13 um, where the frame's channel current is PSP's own ids).
   * - R2
     - A channel-only card cannot meet signoff's leakage factor of 1.35: GIDL makes up nearly
       all of inv_4's leakage with the A input high.
     - high
     - Missed leakage items stand in signoff/pending with their measured factors, until the
       wrapper carries the kit's GIDL and gate current beside the BSIM3 instance.
     - The leakage table of the study in reports/sky130/cells.md. signoff's leakage items on the
       card variant need a released card (listed in signoff/pending).
   * - R3
     - A card 5% low in on-current passes the held-out bound yet uses the whole arc bound of
       inv_4.
     - high
     - Design targets at the proof cells' sizes: on-current within 2.5%, gate capacitance
       within 1.5%, the characteriser within 1% (since tightened by R21 to 2%, 2% for the
       mid-swing current, and 1%).
     - reports/sky130/FAMILY.md (on-current and Cgg), reports/sky130/cells.md (characteriser).
   * - R4
     - The HD netlists give no drain or source geometry, so a BSIM3 card with pd = 0 has no
       gate-edge junction capacitance, where the kit has 0.155 fF at 0 V for 0.65/0.15 um.
     - high
     - The wrapper passes pd = ps = w where the cell gives none, and stage 5 fits CJSWG, MJSWG
       and PBSWG to the kit's drain junction capacitance.
     - tests/test_cells_wrapper.py, the wrapped card's capbd against the kit's at 0, 0.9 and 1.8 V.
   * - R5
     - Yosys and ABC cannot map a design onto the proof cells alone.
     - high
     - Each library also holds a two-input NAND or NOR, an inverter and a buffer, as in the
       locked cell lists.
     - The mapping test, which comes with the paths step (listed in signoff/pending).
   * - R6
     - Card and kit characterisations wrote the same file, so both Liberty files could come from
       the kit run.
     - high
     - Data lives under char/KIT/MODEL/CORNER with the hashes of the cards or kit files that
       made it, and the Liberty writer refuses data whose hashes differ.
     - tests/test_cells_characterise.py (one arc in both variants).
   * - R7
     - A card that missed its held-out bound still reached models/ and the cells.
     - medium
     - The check step writes a release list with each card's hash, and copies only released
       cards to models/. The cells step reads only released cards.
     - tests/test_release.py (a planted card is refused and models/ is unchanged).
   * - R8
     - ngspice reports BSIM3's id, vth and vdsat as magnitudes.
     - high
     - Signed currents come from a 0 V source in the drain. The Python model includes the card's
       junction currents, so both sides give the same terminal current.
     - tests/test_bsim3_iv.py (NMOS and PMOS points); tests/test_gummel.py (the deck at Vx =
       +-0.02 V, Python and ngspice); tests/test_agreement.py (Vth and Vdsat turned once into the
       terminal sign, and every point of the card decks of every fitted card, PMOS among them).
   * - R9
     - With the drain source placed as usual, PMOS currents already read positive, so a reader
       that drops the sign changes nothing.
     - high
     - The 0 V source is oriented so that current into the drain is positive, so NMOS currents
       are positive and PMOS currents negative.
     - tests/test_raw.py (one run with both polarities against ngspice's printed table), and the
       pmos_sign_lost fault.
   * - R10
     - The cache key missed files that change results: a .spiceinit from HOME, nested includes,
       OSDI binaries and the PDK variables.
     - medium
     - Every run folder gets its own .spiceinit, HOME points at it, and the key hashes every file
       that ngspice opens, the OSDI binaries that a .spiceinit loads, and PDK and PDK_ROOT.
     - tests/test_ngspice.py (a nested include of a copied kit, and a HOME marker) and
       tests/test_sg13g2_kit.py (a touched OSDI binary of a copied kit, and PDK unset).
   * - R11
     - Regions used the low-Vds threshold at every Vds, so sweep-3 points of a 0.15 um device at
       1 to 5.6 uA escaped the 5% bound.
     - medium
     - Each point takes the constant-current threshold at its own Vds and body bias. A gm peak
       within two points of a sweep's end raises an error.
     - tests/test_regions.py (0.65/0.15 um at Vds = 1.8 V, and the gm peak cases).
   * - R12
     - A 7 by 7 grid misses by 9% between points, and the sky130 cells overran their time budget.
     - medium
     - The grid grows from a measured map of midpoint error, each cell runs in one ngspice
       process, and every CI step prints its time.
     - signoff's between-point items, tests/test_cells_grid.py, and the CI log.
   * - R13
     - The kit's roughness was measured on the micro-binned models under libs.tech/ngspice
       (on-current per width 503.7, 466.0 and 495.3 uA/um at W = 0.52, 0.55 and 0.60 um). The
       project and signoff run libs.tech/combined, which gives 441.8, 440.5 and 449.0 uA/um
       there, so a 4.9% kit roughness would have explained the card's own errors away.
     - high
     - The size scan runs with the measure decks' library line, and each family report gives
       the kit's departure from a smooth trend beside the card's errors. The bin edges in the
       device list are read back from the models that line loads, and measure stops when they
       differ, so the edge-jump table covers every edge.
     - tests/test_smoothness.py (the scan deck carries the library line, hand-calculated
       departures) and tests/test_binning.py.
   * - R14
     - Swapping unreleased cards into the card Liberty would let a cell built on a card that
       misses by 94% enter the product whenever its arcs happened to land within 5%.
     - high
     - The card Liberty holds only cells whose cards are all released. The study variant puts
       the fitted cards into the cells whether released or not, and writes no Liberty.
     - The R7 test in tests/test_release.py, and tests/test_cells_study.py (the writer refuses
       the study, and one study delay against a second simulation).
   * - R15
     - A left-out row can never go stale, and the family rows quoted figures of an older commit
       with nothing tying them to the current run.
     - medium
     - A test ties every family row's figures to the current release list. A left-out row ends
       with the hashes of the cards it was measured with, and the card Liberty writer honours it
       only while they are the released ones.
     - tests/test_pending.py (family rows against build/release/KIT.toml) and
       tests/test_cells_leftout.py (current hash, stale hash, garbled rows).
   * - R16
     - NCH and CDSCB cannot be fitted on the large device (CDSCB's column is zero at L = 2 um,
       NCH's is 99.4% explained by the other stage 1 columns), while at 5/0.15 um NCH moves the
       subthreshold current by more than a decade.
     - medium
     - NCH, XJ and CDSCB are fitted in stage 2 on the length series, each with a range in the
       parameter table. The large device keeps its anchor weight in the joint pass (stage 4a).
     - tests/test_card.py (NCH and XJ just past each end of their ranges), tests/test_extract.py
       (stage 4a's data and weights), and the large device's error after each stage in
       reports/sky130/FAMILY.md.
   * - R17
     - Choosing the residual weighting by its held-out worst picks the method by the blind size
       where the worst error stands, so the blind sizes would guide the fit.
     - medium
     - The plain and the Lp joint passes are compared on the tuning set only, and the held-out
       figures are reported for the final card alone.
     - The residual weights table in reports/sky130/FAMILY.md names the points it used;
       tests/test_extract.py (the score and the tuning errors).
   * - R18
     - The cell budget did not follow from inv_4's 116 s. Each of its two arcs runs an 18 by 20
       grid and every midpoint (1,365 transients) in both variants, so the other nine cells (52
       arcs and side states) would take about 50 minutes, and CI would end at 64 to 80 minutes on
       two cores.
     - high
     - CI runs each committed grid with its centre points only, ``muster-card grid KIT`` runs the
       full midpoint map when a grid changes, and the study takes every other slew and load.
       Parallel load instances in one transient were no faster (5.1 s against 5.5 s for 20 loads
       of inv_4) and are not used.
     - Built with the rest of the sky130 cells: ``grid.MIDPOINTS`` and ``gridmap`` in
       muster_card/cells, reports/sky130/grid.md, tests/test_cells_grid.py and
       tests/test_cells_gridmap.py. The cells step of the six sky130 cells took 281 s of the
       clean-clone CI run of d47f259 on two cores, and the whole run 1,533 s.
   * - R19
     - Pinned versions alone do not give the same bits on another host. numpy's AVX-512 paths
       changed the last bit of 9,112 of 200,000 exp results, and an SVD changed in 144 of 216
       outputs between 2 and 8 OpenBLAS threads. The fit turns such bits into another card
       (pfet_01v8 held-out worst 81.4% against 144.5%).
     - high
     - Every package is pinned in constraints.txt (the build backend in build-constraints.txt),
       and the Makefile fixes one OpenBLAS thread, the Haswell core type and numpy's dispatch
       without AVX-512. Every step and every test session refuses another version or setting.
     - tests/test_pins.py, and two clean-clone CI runs under Python 3.11 and 3.13 that must give
       the same SHA-256 for every card. The fit's stability figure comes with the floor study
       (build step 3b).
   * - R20
     - A family that misses the held-out bound stands on the list with its error, yet a test
       failed on a row that named held-out accuracy, so either CI fails until every card meets
       5% or a gate sits on the list.
     - medium
     - The gates are the held-out bounds on every released card, the Python-against-ngspice
       agreement and the timed paths, and a miss of any of them fails CI. What a gate keeps out
       (an unreleased family, a cell left out of a Liberty) stands on the list by name with its
       measured error.
     - tests/test_pending.py (a row that names a gate fails, and a family row without its
       measured error fails).
   * - R21
     - The design targets added up to more than the arc bound: on-current 2.5% low, capacitance
       1.5% high and the characteriser 1% off give 1.015/0.975 x 1.01 = 1.051, and at slow input
       slews the delay is set by the mid-swing current, which 10 mV of threshold moves by 2.5 to
       5%.
     - medium
     - The targets become on-current and mid-swing current (Vdd/2) within 2%, capacitance within
       1% and the characteriser within 1%, which give 1.041.
     - ``extract.CURRENT_TARGETS`` and ``extract.CGG_TARGET``: the fit ranks its passes by the
       on-current and the mid-swing current at the cell sizes against 2%, and the family report
       gives both with Cgg against 1% (tests/test_extract.py, the design-target tests).

Findings on the changes to the plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C1
     - The bound below threshold was twice the largest bin-edge jump, and SG13G2's models have
       no bins, so its bound would come out as zero.
     - high
     - The bound is never less than the 5% bound in decades (0.0212), and a family whose device
       list states no bound, or whose edge measurement is empty, fails.
     - tests/test_release.py and tests/test_measure.py.
   * - C2
     - The SG13G2 cells do give drain and source areas. Dropping them moves sg13g2_nor2_1's rise
       delay by 6.0 ps at 18.6 ps slew and 1 fF.
     - high
     - The neutral area terms hold for sky130 only. On SG13G2 the wrapper passes the areas on and
       stage 5 fits CJ, MJ and PB.
     - Comes with the SG13G2 cells (listed in signoff/pending).
   * - C3
     - TOX from eps over the Cgg difference is the electrical thickness. Under capmod = 3 the
       centroid would then count twice, and a 5/8 um Cgg would read 6.6% low.
     - medium
     - Already so: the card is written with capmod = 3, and stage 0 finds TOX through ngspice
       runs of that card, so it matches the kit's Cgg difference under the same charge model.
     - The stage 0 record in each fit report, and the Cgg target at the cells' sizes.
   * - C4
     - A switching-voltage figure converted to delay at 1.39 ps/mV says 1.67 ps where the arc
       really moves 2.61 ps (inv_4, 1.5 ns slew, 5.2 fF, NMOS 2.5% strong).
     - medium
     - The target is now the card-against-kit delay at the slowest input slew over every load,
       from transients, with the arc bound less the characteriser's 1% as its limit.
     - reports/sky130/cells.md, once a card is released (listed in signoff/pending).
   * - C5
     - The cell sizes guide the fit through the targets yet were listed as held out.
     - medium
     - They are a tuning set at the training biases, judged apart against the same bounds, and
       left out of the held-out list. The fit sees neither.
     - tests/test_release.py, reports/sky130/heldout.csv and the fit reports.
   * - C6
     - ngspice hands over to the next bin about 1 nm above a model's limit, so a pair 0.5% either
       side of 0.18 um measured the slope (2% per nm) and not the jump.
     - low
     - Two sizes on each side keep 2 nm clear of the edge, and each side is extrapolated to it.
       The jumps fell to 0.0105 decades and 2.3% at most.
     - tests/test_measure.py (a synthetic slope with a known jump).
   * - C7
     - Switching voltage as input equal to output latches on a non-inverting arc (mux2i_1 S to Y).
     - low
     - It is taken as the input voltage at which the output crosses half the supply.
     - Comes with mux2i_1 (listed in signoff/pending).

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - I1
     - The proof cells' sizes were held out and also steered the fit through the design targets,
       so a pass there said nothing of other short, narrow sizes. The fit of commit 183b3c7 shows
       it: the NMOS cell sizes miss by 40.5% at worst, the blind sizes, which nothing looked at,
       by 94.1%.
     - high
     - Fixed: the cell sizes at training biases are a tuning set judged apart, and blind short,
       narrow sizes carry the held-out bound (see C5).
     - reports/sky130/FAMILY.md, tests/test_release.py.
   * - I2
     - One short, narrow training device cannot fix DVT0W, DVT1W and DVT2W. Refitting them on
       the 0.42/0.15 um device alone drives DVT0W to its bound and puts the 0.65/0.15 um current
       at Vds = 1.8 V 28 to 33% high between Vgs 0.6 and 0.8 V; with the three minimum-length
       widths it is 14 to 23% low there. Both start values of the case (DVT1W 5.3e6 and 1e6 per m)
       reached the same point in each set, so the start-value spread did not show.
     - high
     - Fixed in the geometry set: three training widths at minimum length (0.55, 0.84 and
       1.5 um), fitted in stage 3. The card still misses at 0.65/0.15 um, and the family stands
       in signoff/pending with its error.
     - The stage-3 refit on the fit of commit 183b3c7 (training points only).
   * - I3
     - The budget left out the switching voltage, which sets the delay at slow inputs. The run of
       C4 shows it: an NMOS 2.5% strong in on-current moves inv_4's fall delay by 2.61 ps at 1.5 ns
       slew and 5.2 fF, past the 2 ps floor.
     - medium
     - The design targets gain the card-against-kit delay at the slowest input slew over every
       load (see C4). The study of the fitted cards reports it for every arc. As a target it
       needs a released card, so the card variant's figure is still open.
     - The slowest-slew columns of the study in reports/sky130/cells.md.

Findings on the passes and the stage 5 list
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - C8
     - The stage 5 list left CJ, MJ and PB neutral on every kit, undoing C2, and its reason for
       CJSW is false on SG13G2, whose 0.74/0.13 um NMOS has pd = 2.16 um (its shallow-trench edge is
       about 12% of the drain capacitance).
     - high
     - The list is given per kit: SG13G2 adds the area and sidewall terms, fitted with the cells'
       ad and pd.
     - tests/test_extract.py (the stage 5 list of a family with a junction length), and the
       fitted parameters of reports/sg13g2/lv_nmos.md and lv_pmos.md.
   * - C9
     - CGSL and CGDL held at zero cannot follow SG13G2's overlap, whose off-state Cgd falls 13%
       (NMOS) and 21% (PMOS) from 0 to 1.2 V; the best constant misses by 7.1% and 11.7%.
     - medium
     - SG13G2 fits CGSL, CGDL and CKAPPA on Cgd at Vgs = 0. On sky130 they stay zero, because the
       kit's Cgd is flat there.
     - tests/test_extract.py (the stage 5 list ends with CGSL, CGDL and CKAPPA where the cells give
       drain areas), and the fitted parameters of reports/sg13g2/lv_nmos.md and lv_pmos.md.
   * - C10
     - The reason given for a neutral CGBO was false: it adds a constant term at every bias.
     - low
     - Reason corrected: the kit's own CGBO is at most 1e-13 F/m.
     - doc/plan_changes.rst and the stage 5 note in muster_card/extract.py.
   * - C11
     - Stage 4's terms barely move the current below threshold (PDIBLC2 five times larger moves
       it 0.7%), so sweep-3 points there only pulled on PDIBLC1.
     - low
     - Stage 4 takes sweep 3 above threshold only.
     - The stage table of each fit report.
   * - C12
     - With repeated passes, a weight for devices fitted by an earlier stage could mean every
       device from the second pass on.
     - low
     - Already so in the code, now stated: the weight goes by stage number.
     - tests/test_extract.py (stage data and weights).
   * - C13
     - A subthreshold weight of 0.3 counts a point at its bound less than one above threshold.
     - low
     - Reason now stated: the equal-cost weight (0.706) made the training medians worse above
       threshold and no better below it.
     - The training runs named in doc/plan_changes.rst.

Findings on the joint pass and the kit's smoothness
---------------------------------------------------

The sections on passes and stage data, the joint pass and residual weights, and the kit's own
smoothness in doc/plan_changes.rst had one review after they were drafted, by a reviewer who read
only the specification and the plan. The reviewer worked the cases out with ngspice runs of the kit
and of a made-up BSIM3 card, or with arithmetic, as each row says.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - D1
     - The choice between the two joint passes looks at the cell sizes at the training biases,
       and the same sizes' points at the held-out biases lie between them, so those held-out
       points are not independent of the choice (reasoned).
     - medium
     - The plan now says so and names the independent evidence: the blind and between sizes,
       and the training sizes at the held-out biases. No blind or between size takes part.
     - The per-size table in reports/sky130/FAMILY.md.
   * - D2
     - pfet_01v8 is used by no proof cell, so it has no tuning set, and the choice between the
       passes would have nothing to judge (reasoned).
     - high
     - The fit stops with a message for a family with no tuning point. pfet_01v8 now names
       tuning sizes in its device list (see E1 to E6).
     - tests/test_extract.py (an empty tuning set fails), tests/test_devices.py.
   * - D3
     - A pass keeps its end by its own sum, so the large device can get worse while the rest
       gets better: with twenty times its points elsewhere, those falling from 6% to 4.65% rms pay
       for the large device rising from 2% to 6% (arithmetic).
     - medium
     - Not changed: the large device keeps its anchor weight, and the report gives its worst
       error after every stage and pass, so such a trade shows.
     - The stage table of each fit report.
   * - D4
     - The tuning score ignores the 2.5% on-current target. Two made-up candidates that both pass
       the bounds, with scores 0.93 and 0.90, would pick the one 4.5% off in on-current
       (arithmetic on the rule).
     - medium
     - Fixed the other way round: the passes that meet the 2.5% on-current target at every cell
       size come first, and the score picks among them. The Cgg target is set by stage 5 and
       takes no part.
     - tests/test_extract.py (a pass that meets the target comes first, in both orders).
   * - D5
     - At the subthreshold weight of 0.3, a point 0.0706 decade off costs what one 5% off above
       threshold does, so the eighth-power pass aimed below the tuning score's balance
       (arithmetic).
     - medium
     - Fixed: the eighth-power pass weighs subthreshold points by ln 1.05 over the bound times
       ln 10 (0.706 for 0.03 decade). The plain pass keeps 0.3.
     - tests/test_extract.py (the weight against a hand calculation) and the weights table of each
       fit report.
   * - D6
     - A least-squares cubic in 1/Leff over a whole series reports a smooth card as rough (3.4
       to 5.5% below threshold on a made-up card) and the kit at 18 to 71% below threshold, where
       its jumps at the bin edges are 2.3% at most (ngspice, kit and made-up card).
     - medium
     - Fixed: the trend is local, the cubic through the four nearest sizes, and each report
       gives the largest departure from it.
     - tests/test_smoothness.py (a cubic series departs by nothing, a zig-zag by 8a/3).
   * - D7
     - The same global cubic reports a rough kit as smooth: a 5% step at one edge moved the
       subthreshold figure by under 0.3 points (numpy on the ngspice series).
     - medium
     - Fixed by the local trend, which shows a step as a share of it, a half for evenly spaced
       sizes. The edge-jump table, from sizes 2 nm clear of each edge, stays the measure of the
       jumps.
     - tests/test_smoothness.py (a step of s shows as s/2 beside it).
   * - D8
     - The kit's figure depends on the card's LINT: 22.7% against 30.9% below threshold for
       12 and 40 nm under the global cubic (ngspice).
     - low
     - Under the local trend the offsets move the figures by a few percent of their value.
     - The smoothness table of each fit report.
   * - D9
     - CDSCB up to +0.01 F/(V m^2) lets the swing fall below kT/q ln 10 at reverse body bias
       (23.9 mV/dec at 5/0.15 um and Vbs = -1.8 V on a made-up card, ngspice).
     - medium
     - Range kept. Each fitted card's steepest swing over its fitted range and body bias is
       checked against kT/q ln 10, beside the positivity of its sizes there.
     - tests/test_invariants.py (the swing of an ideal exponential by hand, 59 mV/dec just past
       the limit, and every fitted card).
   * - D10
     - NCH is weakly fixed on the length series (98.2% of its column explained by the other
       stage 2 columns) and, through the characteristic length, acts like a wider DSUB range
       (ngspice finite differences on a made-up card).
     - low
     - Range kept, with its reason in the parameter table. A parameter that ends at a bound is
       named in the fit report.
     - The parameters at a bound in each fit report.
   * - D11
     - XJ acts only through sqrt(3 XJ TOX) and Abulk, and DROUT and PCLM can absorb it (from
       the BSIM3 equations; its stage 2 column is 94.5% explained by the others).
     - low
     - Range kept, as for D10.
     - The parameters at a bound in each fit report.
   * - D12
     - The budget row still gave one joint pass of 85 s.
     - low
     - The fit step's time is measured in CI and given in the closing note of the fit-accuracy
       step.
     - The CI log.
   * - D13
     - The choice between the passes had no tie rule.
     - low
     - Of equal scores the plain pass stays.
     - tests/test_extract.py (both orders and a tie).

Findings on the tuning sizes of a family no cell uses
-----------------------------------------------------

The paragraph on tuning sizes in doc/plan_changes.rst had one review after it was drafted, by a
reviewer who read only the specification and the plan, and who worked the cases out as each row
says.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - E1
     - The joint-pass section still said that a family with no cell sizes stops its fit and that
       the passes meet the target "at every cell size", so pfet_01v8 had three readings
       (reasoned).
     - high
     - The joint-pass section now speaks of the tuning set (cell sizes, or the named tuning
       sizes), the roles table has the tuning role, and the stop applies only to a family with
       neither.
     - tests/test_devices.py, tests/test_extract.py.
   * - E2
     - A missing or misspelt tuning key would leave an empty tuning set that passes by default
       (reasoned).
     - medium
     - The device-list reader refuses a family with neither cell nor tuning sizes, and the fit
       and the release refuse an empty tuning set.
     - tests/test_devices.py (an empty list and a misspelt key fail).
   * - E3
     - The on-current target ranked the passes of a family no gate uses. With 2.6% and 0.045
       decade against 2.8% and 0.025 decade, it kept the pass that fails the release bound (a
       constructed case; a quadratic in 1/W through the kit's training widths misses pfet_01v8's
       on-current at 1.0/0.15 um by +1.9%, computed with ngspice).
     - medium
     - Passes within the bounds now come first for every family, and a family no cell uses is
       ranked by the score alone.
     - tests/test_extract.py (within the bounds first, in both orders; no target).
   * - E4
     - The borrowed hvt sizes all sit at L = 0.15 um, and 1.0/0.15 um is on a width bin edge of
       pfet_01v8, where the slope of I/W changes sign (ngspice, 10 nm steps).
     - low
     - pfet_01v8 takes its own tuning sizes, 0.7/0.2, 1.8/0.4, 0.75/0.8 and 3.5/1.5 um, each
       inside one bin and spread over the fitted range.
     - tests/test_devices.py.
   * - E5
     - "The kit's other device of the same polarity" is not unique (pfet_01v8_lvt), and a copy of
       the hvt sizes could go stale (reasoned).
     - low
     - Gone with E4: the sizes are pfet_01v8's own.
     - tests/test_devices.py.
   * - E6
     - The design targets were said to apply at the tuning sizes, though the switching-voltage
       and characteriser targets belong to arcs (reasoned).
     - low
     - The report gives the on-current and Cgg at the tuning sizes for comparison and says that
       no target applies there.
     - reports/sky130/pfet_01v8.md.

Findings on stage 4b
--------------------

Before stage 4b was settled, one reviewer read the specification, the plan and a proposal for it:
the corner values as the fit's variables, every other stage 1 to 4 parameter but LINT and WINT
free beside them, and plain and p = 4 passes. The proposal quoted whole fits of nfet_01v8 and
lv_nmos with and without the other parameters free.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - G1
     - Freeing the other parameters was argued from held-out figures (lv_nmos 40.1% against
       22.6%), while the plan makes such choices on the tuning set only (reasoned).
     - high
     - Not adopted. On the tuning set the same runs score nfet_01v8 9.83 against 4.90 (better
       free) and lv_nmos 6.53 against 8.16 (worse free), so the tuning set gives no rule for it.
       Stage 4b moves the binned parameters alone, as the plan's table has it.
     - doc/method.rst, Geometry terms.
   * - G2
     - About 10 more minutes of fit would take the plan's own budget, with the estimated steps,
       to 58 minutes (recomputed from the Budgets table).
     - high
     - Gone with G1. With the binned parameters alone the fit steps took 489 s (sky130) and
       288 s (SG13G2) on two cores in a local run of the same code.
     - The closing note's CI step times.
   * - G3
     - Boxing each parameter at its corners bounds no combined quantity. The proposal's own
       case: the hvt PMOS and lv_nmos cards fail the continuity check at the shortest narrowest
       size, where UA's corner value sits at its lower bound and the mobility denominator falls
       through ngspice's smoothing point.
     - high
     - No bound is moved for it. Both misses stood in signoff/pending with their figures until the
       mobility rule of R26 was built, which the fit and the card writer now hold.
     - tests/test_continuity.py (the fitted cards), tests/test_physical.py.
   * - G4
     - The figures do not support a gain from the free parameters (nfet_01v8 61.5% against 61.9%
       above threshold, 0.698 against 0.804 decade below).
     - medium
     - Agreed, see G1.
     -
   * - G5
     - Both proposed passes stopped at their count, where a converged pass moves less under a
       tiny change (reasoned from the plan's Reproducible runs).
     - medium
     - With the binned parameters alone the plain pass converged on all five families, between
       1,391 and 3,842 evaluations. The floor study gives the stability figure of every family.
     - The stage tables of the family reports, reports/KIT/floor.md.
   * - G6
     - The pass choice was read as using the proof-cell sizes, which the plan lists as held out.
     - medium
     - No change. The tuning set is the proof cells' sizes at the training biases. Their points
       at the held-out biases are judged as held out and take no part in the choice.
     - doc/method.rst, Extraction and release.
   * - G7
     - Six significant digits of a P term can move a corner by far more than the 1e-9 margin
       (a constructed case).
     - medium
     - The card writer gives every value as the shortest text that reads back to the same
       double, and the fit checks the corners again on the card as it reads back and stops,
       naming the parameter and corner.
     - muster_card/extract.py (fit_family); tests/test_geometry_terms.py (the corner check).
   * - G8
     - The large device's anchor weight was not stated for stage 4b.
     - low
     - Stage 4b takes stage 4a's data and weights, the anchor included.
     - muster_card/extract.py (fit_current).
   * - G9
     - The p = 8 pass was dropped on one run's record.
     - low
     - Kept as a change: in that run it was kept on no family by the tuning-set rule, and its count
       went to the plain pass. doc/method.rst says so.
     - doc/method.rst, Geometry terms.
   * - G10
     - The report must name each corner value at a bound and the end state of each pass.
     - low
     - The list of parameters at a bound gives binned parameters per corner, and the stage table
       gives both passes of stage 4b.
     - reports/KIT/FAMILY.md.

Findings on the physical card and the delay sensitivities
---------------------------------------------------------

The plan's rules for a physical card and its section on delay sensitivities had one review by a
reviewer who read only the specification and the plan and ran small ngspice checks on both kits and
on the project's test cards. R22 to R25 belong to the delay-sensitivity step (build step 6), which is
not built yet, so their tests come with that step. R26 belongs to the physical card (build step 4a).

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R22
     - U0 and RDSW carry stage 4b's L, W and P terms, so the written value is the one at infinite
       size. Moving the hvt card's base U0 by 5% raised \|Id\| at 1/0.15 um by 46.4%, where the
       kit's mulu0 = 1.05 raised it by 4.7%, and a 20% move of the nfet's base RDSW takes its
       effective RDSW at 0.65/0.15 um to -14 ohm um.
     - high
     - Every move is an instance parameter (delvto, mulu0) on the card's BSIM3 instance, never a
       change of the card's parameters.
     - The delay-sensitivity step: on each card at every cell size, delvto against VTH0 + 10 mV
       and mulu0 against the U0 terms scaled together by altermod, and a patch that scales only
       the base U0, which must fail. Not built.
   * - R23
     - An RDSW move and two series resistors are different moves even on one card (an inverter
       fall delay moved 2.04% by RDSW and 1.21% by resistors at PRWG = 0.15).
     - high
     - The resistance move is the same resistor pair on both sides, and the card's own RDSW
       figure is reported apart with no kit column.
     - The delay-sensitivity step: the comparison with the card on both sides within the noise
       figure on every row. Not built.
   * - R24
     - ngspice drops delvto, mulu0 or factuo on an X line without a word, so the kit's
       sensitivity would be exactly zero. The sky130 hvt PMOS carries its own delvto, and the
       sign that raises the threshold magnitude differs by kit.
     - high
     - Kit moves are alter commands on the inner instance, added to the value read back, and a DC
       probe per family and cell size sets each direction and stops the step when a move changes
       nothing or goes the wrong way.
     - The delay-sensitivity step: the probe at every cell size, and a patch that passes the move
       on the X line, which must fail. Not built.
   * - R25
     - The planted PMOS-direction fault could not fail CI, because a card-against-kit miss only
       adds a pending row, and a flipped direction in shared code moves both sides alike.
     - high
     - The direction is a gate on the family that drives the output edge, in either variant, and
       the fault goes into the shared direction code.
     - The delay-sensitivity step: the planted patch must fail the gate on inv_4's rising output.
       Not built.
   * - R26
     - CDSCD at or above zero does not keep gds non-negative: a larger swing factor also lowers
       Vgsteff above threshold, so on a test card at 1/0.15 um CDSCD = 0.015 gave gds = -6.2e-6 S.
       gds is not bilinear in size, and the hvt card's negative gds sat at the middle size
       1.45/0.548 um, which a check at the corners and cell sizes alone would miss.
     - medium
     - CDSCD is bounded on both sides, its upper bound set from measurement, and the card writer
       refuses a card whose gds falls below zero anywhere on the dense grids of a 5 by 5 log grid
       of sizes over the fitted range (which keeps the middle) and at the cells' sizes. The same
       writer refuses a card whose mobility rises with the vertical field or whose denominator
       falls below 0.5 at a corner of the fitted range, which also takes up G3.
     - tests/test_physical.py: the committed test card with CDSCD = 0.02 fails the gds rule at
       1/0.15 um, the hvt card of the CI run of c713e1f fails it at its middle size, and cards
       just past and just inside each rule are refused and written.
