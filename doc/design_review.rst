.. ---------------------------------------------------------------------------
.. design_review.rst   review findings and where they are covered
.. ---------------------------------------------------------------------------

=====================================
rumapdfront design review
=====================================

1 Findings on the plan
======================

The plan was reviewed before design work by readers who had only the
specification and the plan. They worked concrete cases by hand and
checked their findings with a small-signal nodal model of the single
stage. Each finding below is kept with its failing case, its severity,
the fix taken into the design and the test or run of this project that
covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Op-amp formulas gave Cf of 0.5 to 0.6 pF. For this single stage the
       Rf Cf pole alone is then 85 to 102 MHz at ss_hot, and the model gives
       90 MHz with Q 0.4.
     - blocks bandwidth
     - Sized with the two-node expressions of the architecture, section 4.
       Cf about 0.3 pF.
     - ``ac`` at ss_hot (row bandwidth); ``make cf_sweep`` at tt and ss_hot
       prints bandwidth and fitted Q against added Cf.
   * - 2
     - Zt budgeted as Rf T/(1+T) instead of (Rf - 1/gm) T/(1+T). With
       Rf = 2.55 kohm the ff_cold value is 66.3 dBohm.
     - blocks transimpedance
     - Rf about 2.75 kohm with gm Rf held by the constant-gm bias. The DAC
       unit is 1 mV / Zt.
     - ``ac`` at ff_cold and ff_hot (row transimpedance); ``headroom``
       prints ``gm_rf`` from the operating point of the tia schematic.
   * - 3
     - R_Q = 70 ohm puts its pole at 2.3 GHz, only 5 to 7 times the loop
       crossover, and moves the phase margin by 6 to 10 deg.
     - blocks rq_phase_margin_shift and rq_pole_ratio
     - R_Q about 20 ohm of wide rppd.
     - ``loop`` prints ``pm_shift_deg`` at every corner; ``make rq_sweep``
       sweeps the series resistance at ``apd``. rq_pole_ratio waits for the
       model bench (pending).
   * - 4
     - An input pair of 5 um2 gives an offset sigma of 2.6 to 3.3 mV, codes
       up to 9 and a trimmed residual of 1.5 to 1.8 mV.
     - risks offset_trimmed
     - Input devices and loads of 20 um2 or more each, as repeated units.
       Trim reference I_T = V_T / R_T so the step holds over corners.
     - ``trim`` at 12 samples and five corners prints ``code``,
       ``step_ratio`` to tt and ``raw_drift_mv``.
   * - 5
     - The drawn pair tied ``fb`` to ``out`` inside, which leaves no place for
       the loop probe or the R_Q bypass once extracted.
     - risks the phase-margin rows once drawn
     - ``tia_pair`` brings out fbp, fbn and the main summing node. The macro
       ties fb to out.
     - ``loop`` runs on ``rumapdfront_core`` with the probes at fbp and fbn,
       with the extracted pair inside.
   * - 6
     - With code 0 and no light, a channel that never wakes meets the
       wake-up row, because hold keeps vdiff at 0.
     - risks wakeup
     - ``wake`` runs at code +15 and -15 with 10 uA on ``apd``. Unless the
       final vdiff is within 20 % of the level that the same circuit solves
       to awake, it prints its run length after the release edge, which
       fails the row.
     - planted faults ``startup_removed`` and ``rdy_low`` must fail
       spec:wakeup.
   * - 7
     - An operating point in the generator's zero-current state holds both
       outputs at vcm, and every code then reads 0 mV.
     - risks offset_trimmed
     - The trim command exits non-zero unless rdy is high, the bias unit
       runs, and each summing node sits within 10 % of the generator's N
       unit diode voltage (a held node sits at vcm, a dead one near vss).
       Operating points start from a .nodeset on the bias.
     - tcltest cases ``alive-*`` and ``best-*``. A planted fault cannot
       show it, because the command's exit on a held channel voids the run
       rather than failing the row.
   * - 8
     - The trim row as 60 transients of the whole macro costs 26 to 79
       minutes on 8 cores.
     - minor (CI time)
     - DC solves with alterparam in one ngspice process a search; nothing
       is cached.
     - CI time in the README.
   * - 9
     - Nothing limits ``sum`` in active mode, so 1 mA drives it to about
       1.9 V, above vdd.
     - minor (reliability)
     - An active-mode clamp on ``sum``, off in the linear range.
     - ``make overload`` prints the peak of ``sum`` and the recovery time at
       1 and 5 mA.
   * - 10
     - Between PD release and rdy the amplifiers are biased while their
       nodes are held at vcm, so up to a milliampere flows from vcm.
     - minor
     - While hold is high the load and cascode gates are cut from the bias
       and pulled to the rails.
     - ``wake`` prints ``vcm_peak_ua`` with a 1 kohm vcm source.

The reviewers also found sound: the ctrl equations and the trim sign,
the active power, the power-down current from the kit's leakage figures,
the R_PD offset, the noise estimate, DAC compliance at code +/-15 and
1.08 V, and the choice of the code at tt held at another corner. That one
seed draws the same mismatch at tt and at another corner is shown by the
tcltest case ``seed-same-draw``.

2 Second review of the plan
===========================

A second reading of the plan and the specification gave the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - Transimpedance and bandwidth are binding on the extracted layout, but
       the configuration of kind models judges them on schematics. A drawn
       pair that loses bandwidth in its wiring would still pass.
     - blocks a release once drawn
     - The drawn ``tia_pair`` gets a configuration of kind analog that runs
       ``ac`` with the extracted pair inside the whole channel and holds
       zt_dbohm and bw_mhz at all five corners.
     - ``tia_pair`` has its layout key in the macro's configuration, so every
       locked row, the trim search and the loop included, runs with the
       extracted pair. ``signoff/tia_pair.toml`` judges the pair's DRC, LVS
       and extraction.

3 Review of the first channel
=============================

The first channel, with every block as a schematic at the five corners, was
read as at a design review: netlists, operating points and waveforms, with
short runs of single benches. Every transistor row was met. The findings
below are faults that no row saw, with the repair now in the design and the
test or run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The cascode units sat in triode at ff_hot (Vds - Vdsat of -108 mV)
       and had 6 to 12 mV at tt, ss_hot and ff_cold, because ``out`` sits at
       the input unit's V_GS and both Vdsat did not fit under it. The 1 dB
       compression of the DC transimpedance was 55 uA at ff_hot.
     - serious
     - ``out`` lifted to 1.33 V_GS by R_S (three Rf units from ``sum`` to
       vss, open in hold); cascode units four times the input W/L; the
       generator's cascode diode a half cascode unit and R_C 4.5 kohm.
       Failure note 1.9.
     - ``headroom`` (tia schematic under each corner's models), row
       ``cascode_margin`` of 30 mV or more at every corner; ``make
       crossings``; ``make linear`` records the 1 dB compression at the five
       corners.
   * - 13
     - In power-down 10 uA into ``apd`` moved vdiff by 140 mV at ss_cold,
       and 1 mA lifted ``sum`` 0.53 to 0.72 V above vdd and dragged vcm,
       because the 1 um hold gates were nearly off at mid-rail and nothing
       took the APD current.
     - serious
     - Hold gates of 20 um (ng=4). An input clamp, a 200 um PMOS from
       ``sum`` to vss with its gate at 6/9 of vcm, opens about 0.2 V above
       vcm. Failure note 1.10.
     - ``pd_hold`` at every corner, rows ``powerdown_hold`` (outputs within
       20 mV of the vcm pin at 10 uA) and ``powerdown_clamp`` (``sum`` at or
       below vdd at 1 mA); ``pair_hold`` on the drawn pair alone, row
       ``hold_resistance``.
   * - 14
     - At ss_cold 5 mA lifted ``sum`` to 1.128 V, above the 1.08 V supply.
       The datasheet and the failure notes claimed more than had been run.
     - moderate
     - The input clamp of 13 also limits ``sum`` while awake. The documents
       now state the runs behind each figure. Failure note 1.11.
     - ``overload`` in CI at all five corners, row ``overload_clamp``
       (``sum`` at or below vdd at 5 mA).
   * - 15
     - ``wake`` judged the final level within 20 % of the awake operating
       point, 8 mV wide at code -15. A slow branch on vbtn passed at
       0.162 us while vdiff was 3.4 mV off 1 us after release.
     - bench
     - Settling is measured against the awake operating point that the deck
       solves, and the level at the end of the run must lie within 0.5 mV of
       it.
     - ``wake`` (row ``wakeup``); the same slow branch (3 Mohm and 1 nF on
       vbtn) now fails the row at tt with 2.10 us, recorded in
       ``doc/runs/wake_slow_vbtn_tt.txt``.
   * - 16
     - The datasheet gave Cf as 0.25 pF and the schematic note 0.29 pF. The
       untrimmed offset sigma was given without its sample count.
     - minor
     - Cf is given once, as drawn (0.34 pF). The sigma is stated with its
       12 samples.
     - Datasheet, section 4.

Probes of devices inside the pair do not survive extraction, because the
extracted netlist renumbers its devices. The trim command therefore checks
that each summing node sits within 10 % of the generator's N unit diode
voltage, and ``gm_rf`` moved from ``ac`` to ``headroom``, which reads the
tia schematic.

4 Review of the repairs
=======================

The repairs of findings 12 and 13 add a level shift, an input clamp with a
divider from vcm, and wider hold gates, so a reader with no part in them
reviewed them against the specification and the plan, with runs of the
schematic at single corners. Headroom, linear range, the clamp in active
mode, wake-up, power-down vdd current, noise and matching were found sound.
The cases below were found in power-down.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Power-down, 5 mA for 20 ns at ss_cold: ``out`` is held at vcm, so
       only the input clamp works, and the APD current that reaches the vcm
       pin lifts the clamp's gate. ``sum`` peaks at 1.251 V, 171 mV above
       vdd.
     - major
     - Not reached. Four attempts are recorded in failure note 1.13; the
       kept state, with 1 pF on the clamp's gate, peaks at 1.177 V.
     - ``pd_hold`` prints ``sum_headroom_5ma_mv``, row
       ``powerdown_clamp_5ma``, on the pending list with its figure.
   * - 18
     - Power-down, 1 mA at ss_cold: the vcm pin and both held outputs swing
       from 0.545 to 0.984 V, and the hold was judged against the pin, which
       moves with them.
     - moderate
     - The hold row is now judged against the vcm source behind 1 kohm
       (15.9 mV at ss_cold with 10 uA). Removing the hold gates of ``sum``
       cut the pin's swing to 0.13 V but is not built, see 1.13.
     - ``pd_hold`` row ``powerdown_hold``; ``pd_hold`` prints
       ``vcm_pin_peak_v``.
   * - 19
     - The divider and the clamp's leakage draw 24 uA from vcm in
       power-down at ff_hot (12 uA awake). The vdd row does not count it.
     - moderate
     - None yet. The datasheet states the vcm current, so that a vcm made
       from vdd on the chip is budgeted.
     - ``supply`` prints ``active_vcm_ua`` and ``pd_vcm_ua``.
   * - 20
     - The estimated wire loads of the pair were removed from
       ``tia_pair.spice``, so runs of the schematic pair had no wiring.
     - minor
     - Every configuration now simulates the extracted pair. Only
       ``headroom`` reads the schematic, for a DC operating point, which the
       capacitance-only extraction leaves as it is.
     - ``[[cell]]`` layout keys in ``signoff/rumapdfront.toml`` and
       ``benches/crossings.toml``.

5 Review of the model, the logic and its flow
=============================================

The real-number model, its per-corner fit, the control logic with its
testbenches and netlist writer, and the flow script were reviewed by a
reader with no part in them, against the specification and the plan. Each
case below was shown with a run or a patched copy. Sound were the source of
the bandwidth figures (the model's own sine response against the
transistors' ac sweep at the same corner), the fit on synthetic pairs with
noise, the R_Q ratio as the specification defines it, the model's
sequences of pd, rdy and trim, seven slips of the control logic (each
caught), the reset test's unknown start, and the derate and per-corner
Liberty of the slack.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - The pair alone, fitted from 1 MHz to twice the -3 dB frequency,
       gave Q 0.72 at tt. The model's 10 uA step then overshot by 4.8 %,
       against 2.1 % on the transistors, and by 5.4 % at ff_hot, beyond
       the specification's overshoot limit that the transistors meet.
     - major
     - The fit takes a third, real pole of the loop (about 800 MHz) with
       the pair, up to the -3 dB frequency. Q is now 0.65, the bandwidth
       error at most 0.18 % and the model's overshoot 2.14 % at tt.
     - ``model`` prints ``overshoot_model_pct`` and ``far_pole_mhz``;
       ``fit.test`` case ``pair-far-pole``.
   * - 22
     - A model without its R_Q pole, or with the pole six times too low,
       passed both rows, because rq_ratio is computed from the fit and the
       bandwidth barely moves.
     - major
     - The bench compares the model's simulated response at every swept
       frequency with its own fitted transfer function, and fails beyond
       5 %. The R_Q pole removed gives 12 %.
     - ``model`` prints ``shape_err_pct``; ``fit.test`` case
       ``shape-rq-missing``.
   * - 23
     - A model with Zt 9 % high passed the 10 % midband comparison.
     - minor
     - The midband gain must agree within 2 %; the fit agrees within
       0.1 %.
     - ``model`` prints ``gain_ratio``.
   * - 24
     - The logic testbench never toggled pd during the rdy delay, so a
       model that let an old expiry raise rdy passed.
     - minor
     - The testbench releases pd, raises it again before T_RDY and
       releases it once more, and checks the hold at each step. The stale
       expiry gives 4 failures in each view.
     - ``logic`` bench, ``failures``.
   * - 25
     - The netlist writer passed an undriven net, an empty pin connection
       and a net with two drivers.
     - minor
     - Pin directions come from the kit's cell Verilog, and each net that
       is read or brought out must have exactly one driver.
     - ``cells.test``.
   * - 26
     - The flow bench would not see an input left out of the SDC, because
       every output stays timed from the other inputs.
     - minor
     - At each corner, every connected input and output pair must have a
       timed setup and hold path.
     - ``flow`` bench.
   * - 27
     - The flow bench counted only the router's violations. The kit's
       KLayout DRC of the routed block reports 15 density rules over the
       140 um die, and the stock fill clears only the top-metal ones.
     - minor
     - The bench runs the kit's DRC and counts every marker. Only the
       density rules named in ``flow/density_rules.txt`` are left out,
       because density is judged on the chip after its fill.
     - ``flow`` bench, ``violations``; ``flow.test``.
   * - 28
     - The transistor benches simulate the synthesized netlist (hold from
       an inv_1), while the routed block buffers hold with a buf_8.
     - minor
     - Closed in section 7. The benches simulate the routed netlist that
       ``write_cdl`` writes, buffers included.
     - ``flow`` bench checks that its route gives the CDL and DEF that
       ``make netlists`` gave.

6 Review of the low range and of the extracted channel
======================================================

The plan's section on the second gain range was read against the built
channel by hand calculation (findings 29 to 31), and a review of the
channel with the extracted pair ran short benches at single corners and a
new user's run of the make targets (findings 32 to 37). Each case is kept
with its fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - Low range sized by ratios (Rf/4, R_S/4, Cf x4): 52.8 dBohm at best,
       R_S/4 takes 30 % of the input units' current, the cascode margin at
       ff_hot halves, and Cf x4 gives about 90 MHz at ss_hot.
     - major
     - Sized at the range's own operating point. Rf_low is Rf in parallel
       with Rlow (rppd 1 um by 4.6 um) behind a 100 um NMOS switch on the
       summing node, about 0.9 kohm with the switch. R_S_low is R_S in
       parallel with three Rlow units, so it stays 3 Rf_low. Cf_low is Cf
       in parallel with 0.46 pF on the same switch. Two load units carry
       R_S_low's current and four more raise the stack's bias (finding
       31). gm Rf_low is 4.3 to 5.8 over the corners.
     - ``ac_low`` (rows ``zt_low``, ``bw_low``), ``step_low``, ``loop_low``,
       ``fit_low`` (``rq_ratio_low``); ``headroom`` prints ``gm_rf_low``
       and holds ``cascode_margin_low``.
   * - 30
     - Trim in the low range at the main range's unit current: 0.25 mV a
       code and +/-3.75 mV of range against an untrimmed sigma of 1.3 to
       1.6 mV.
     - major
     - Each unit of the DAC has three more copies on the same bit enable,
       switched in by the range, so the unit current rises four times at
       the same current density. The step is 0.82 to 1.13 mV a code in the
       low range over 12 samples at five corners (apart from one solve in
       the state of finding 40), and the sources and sinks keep their current within
       0.7 % at code +/-15 with ``sumr`` from 0.34 to 0.42 V at every
       corner. The trim command searches and holds its own code per range.
     - ``trim_low`` at 12 samples and five corners (row
       ``offset_trimmed_low``).
   * - 31
     - The low range's incremental transimpedance bends up first, because
       1/gm is a third of Rf_low and gm rises with the signal current.
     - major
     - Six load units and vbc lifted by R_C_low in the low range (failure
       note 1.18). The bend at ss_cold, where the constant-gm generator
       gives the input units 25 uA in moderate inversion, is not mended.
     - ``linear_low`` measures the deviation either way (row
       ``linear_low``, pending at ss_cold with its figure).
   * - 32
     - ``lg`` high while hold is high lets R_S_low pull about 0.13 mA a
       side from vcm during wake-up.
     - moderate
     - The control logic drives range_low = hold_b and lg, so the range
       switches open in hold.
     - ``logic`` bench (lg in both states with pd, rdy and code changes);
       ``supply_low`` prints the power-down and vcm currents with lg high.
   * - 33
     - ``make plots`` simulated for almost 7 minutes on a fresh machine and
       then stopped on a missing gnuplot, which nothing installed.
     - minor
     - Each target checks its tools when make reads the Makefile and stops
       at once naming the Debian package. The README's tool table says
       where each tool comes from.
     - ``make plots`` without gnuplot-nox stops before it builds anything.
   * - 34
     - Two records in ``doc/runs`` came from no make target (the sweep at
       ss_cold, the wake case with a slow vbtn branch).
     - minor
     - Every record is a target of its own, named like its file. The
       sweeps reach ss_cold, and ``make wake_slow_vbtn`` applies
       ``tests/faults/slow_vbtn.patch`` to a copy of the tree.
     - ``make sweeps``, ``make wake_slow_vbtn``.
   * - 35
     - ``make`` printed about 11,000 lines, most of them Magic's, and never
       said where the GDS went.
     - minor
     - Magic, KLayout, Yosys and OpenROAD write to logs under
       ``build/logs``, and each step prints one line with what it wrote.
     - ``make`` prints one line a step.
   * - 36
     - Power-down, 5 mA for 20 ns at ss_cold lifts ``sum`` about 0.1 V
       above vdd through the lift of the vcm pin.
     - major
     - Not reached. A clamp-gate capacitor of 3.5 pF and a divider fed from
       vdd were tried (failure note 1.13, attempts five and six). Neither
       met the row at ss_cold, and each moved the hold row past its limit.
     - ``pd_hold`` row ``powerdown_clamp_5ma``, pending with its figure.
   * - 37
     - The vcm pin draws 24 uA in power-down at ff_hot and 12 uA awake, and
       no row watched it. Per tia in power-down at ff_hot, 3.9 uA flows
       in the clamp's divider, 3.7 uA through the hold gate of ``sum`` into
       the input clamp's leakage, and 2.4 uA through the hold gate of
       ``out`` into the stack's leakage.
     - moderate
     - Printed at every corner by a stretch row. Not brought down: a
       divider of three times the resistance takes 8 uA off at ff_hot but
       moves the hold row to 19.5 of its 20 mV, and a weaker or
       longer clamp loses the awake 5 mA row at ss_cold (41 mV of margin).
     - ``supply`` row ``vcm_current_powerdown`` (stretch).
   * - 38
     - The outputs sit at 0.46 to 0.56 V awake while vcm is 0.54 to
       0.66 V, so at the release of the hold both outputs step together by
       up to 0.20 V (ff_hot). vdiff does not see it.
     - minor
     - None in the circuit. The datasheet gives the awake output level
       against vcm at each corner and the common-mode step.
     - ``headroom`` prints ``out_v`` and ``out_low_v`` at every corner.
   * - 39
     - With the low range's switches and wiring in place, the main range's
       bandwidth at ss_cold falls from 113.2 to 105.6 MHz (extracted pair),
       below the plan's target of 110 MHz, and its overshoot at ff_hot rises
       from 2.6 to 3.3 %. The largest external series resistance for
       100 MHz falls from 388 to 205 ohm. The switch on the summing node
       couples 18 fF of
       its own stripes across Rf through Clow, and the load units add their
       drains to ``out``.
     - minor
     - None. The specification's 100 MHz and 5 % hold at every corner. A
       50 um switch gained about 1 MHz on the schematic at ss_cold and was
       not taken, because its on-resistance there, about 110 ohm, would be
       12 % of Rf_low and move with the signal.
     - ``ac`` and ``step`` rows at five corners.
   * - 40
     - DC solves of the trim bench at ff_cold put the bandgap of the trim
       reference in a second state (node a at 0.28 V, vbtp 0.1 V high) for
       two of 24 mismatch samples at code +8. The state holds in a
       transient once reached. The kick's detector lets go near the NMOS
       threshold, far below V_BE.
     - moderate
     - Fixed in section 7, row 42: the kick is released by a comparator
       of node a against a pnp reference (failure note 1.20).
     - ``ref_restart``; ``trim`` and ``trim_low`` print ``step_mv``, which
       fell to 0.57 and 0.62 mV in that state.
   * - 41
     - The trim command judges a channel live when each summing node sits
       within 10 % of the generator's N unit diode. In the low range the
       input units carry the extra load units' current, and a live node
       sits 6.6 % (tt) to 11 % (ff_hot) above the diode, so the check
       stopped a live channel at ff_hot.
     - minor
     - The low range is judged within 20 %, the main range still within
       10 %. A held node sits at least 30 % above the diode (vcm against
       the diode at ss_cold), so a held or dead channel still fails.
     - ``trim_low``; ``measure.test`` cases of ``check_alive`` and
       ``check_range``.


7 Review of the low range, and the blocks drawn for the macro
=============================================================

The review of the low range ran a clean clone's CI and the low range's
benches at tt, ss_cold and ff_hot (items 2.1 to 2.7 of that review). The
review of the extracted channel listed what a chip team needs to place the
macro (its items 2.1 to 2.3), and the second review of the plan set the
macro's floorplan and its two cells (findings 14 and 15). Each case is
kept below with its fix and the run that covers it. Cases whose fix is not
built stand on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - Second DC state of the trim reference (finding 40, low range
       review 2.1): node a near 0.28 V with both pnp diodes nearly off
       and vbtp 0.1 V high, which holds in a transient at ss_hot and
       ff_hot. A part that powers up there trims with a step of 0.57 mV.
     - major
     - The kick is held by a comparator of node a against a pnp reference
       (Q3 at a fifteenth of Q1's current, MKA twice MKR) until node a is
       65 to 105 mV below its normal level (failure note 1.20). No second
       state remains with 15 mV of offset on the OTA at any corner. The
       detector draws about 3.5 uA awake and nothing in power-down.
     - ``ref_restart`` row at five corners (codes -15, 0 and +15, from
       each state found and from zero supply); planted fault
       ``old_kick_detector_restart``; ``trim`` and ``trim_low`` print
       ``step_mv``.
   * - 43
     - The main range's bandwidth margin fell to 5.6 % (105.58 MHz at
       ss_cold, extracted pair) with the low range's switches, before the
       wiring between blocks and the discriminator's input are added
       (low range review 2.2).
     - moderate
     - Not reached. The stretch row ``bw_margin`` prints the plan's
       110 MHz at every corner. Three attempts are recorded in failure
       note 1.23. Cf 18 fF smaller reaches 108.73 MHz and fails the
       overshoot at the ss_bcs_cold crossing (5.41 %). Cf with the load
       units' drains taken off ``out`` gains 5.2 MHz at unchanged
       overshoot on the schematic, with no switch in the units' path.
     - ``ac`` row ``bw_margin`` (stretch) at five corners; ``step`` at
       ff_hot and at the crossings.
   * - 44
     - The wake-up at ss_hot, code +15, rose from 0.30 to 0.45 us with the
       DAC's low-range units (low range review 2.3).
     - minor
     - None. Within the 1 us limit. The discriminator's blanking time
       must cover it.
     - ``wake`` row ``wakeup`` at five corners.
   * - 45
     - The vcm pin draws 24 uA in power-down at ff_hot (low range review
       2.4).
     - moderate
     - Standing, as in finding 37. The datasheet states it.
     - ``supply`` row ``vcm_current_powerdown`` (stretch).
   * - 46
     - CI took about 15,000 CPU-seconds, about 125 minutes on 2 cores,
       over the 120 minutes that CI may take. The trim searches took 62 %
       of it (low range review 2.5 and 2.6).
     - major
     - The trim command sets each code on the harness's five bit sources
       (``alter``), so the netlist is not expanded again for each solve,
       takes the step from codes 0 and +8 alone, searches with four solves
       instead of six, holds three codes instead of four, and at tt takes
       the held codes from its search. A run at ss_cold fell from about
       70 to 33 s and one at tt to about 20 s, with the same code at both without mismatch. The
       sign-off runs four simulations at a time, because with eight side by
       side on the eight cores a trim run took about 50 s of CPU time
       against 33 s with three. A first cut decoded
       one code voltage with behavioural sources, and a cold solve at
       ff_cold, sample 10, failed every fallback with them. The bits are
       now sources of 0 or 1 V scaled to vdd by linear sources, and the
       same solve converges. The ``channel`` bench's largest time step
       went from 0.2 to 0.5 ns, which took a run at ss_cold from 148 to
       84 s and moved its pulse transimpedance by 0.003 dB.
       ``.ci/run`` prints its CPU time (user and sys of make and every
       process under it), and the README states it.
     - ``.ci/run`` on a clean clone on 2026-12-26: 2,880 s of wall time
       and 10,305 s of CPU time, still 3 % over; two later runs of commits
       that changed only documents took 21,438 and 20,884 s. The planted faults judged
       on the wake row (about 250 s a corner with the channel held), the
       wake bench's 1 ns step and the trim search's neighbour solve are the
       next levers. ``signoff/pending`` row ``ci_cpu_time``.
   * - 47
     - Two more levers of low range review 2.6 were tried on the trim.
       A DC sweep of a code voltage from -15 to +15 fell back to gmin
       stepping at 21 of 31 codes and took 340 s a run. A .nodeset of
       every node from the first solve still needed gmin stepping at
       every other code, because the logic and the DAC's switches differ
       from code to code (18.3 s for six solves against 22.4 s without
       it), and without the logic's and the DAC's nodes it took 33 s.
     - minor
     - Neither taken. Every solve starts cold, so each one can still
       meet the second state of the trim reference and show it in the
       printed step.
     - ``trim`` and ``trim_low``.
   * - 48
     - Thin margins at the crossings, 4.93 % of overshoot at ss_bcs_cold
       and 54.71 dBohm in the low range (low range review 2.7).
     - moderate
     - Not run again. The crossings are to run again on the extracted
       core, which is not built.
     - ``make crossings``; ``signoff/pending`` row ``macro_core``.
   * - 49
     - Only the pair is drawn, with its origin at x = -54.25 um, no
       boundary, labels for pins, no LEF and no Verilog stub (extracted
       channel review 2.1).
     - major
     - In part. The trim DAC is drawn (``layout/trim_dac.tcl``) and
       passes its own configuration: DRC, LVS, extraction, area and the
       step of the extracted DAC in both ranges. The control logic is a
       routed block of 40 um. The generator is drawn (``layout/cgm_bias.tcl``, 111.35 by 134.15 um, 14,938 um2) and passes its own configuration: DRC, LVS, extraction, area, and its bias levels and supply current against its schematic. The macro is drawn as a core and
       a thin top with its boundary at the origin, pin shapes and a LEF
       (``layout/rumapdfront.tcl``), and ``make release`` writes its views
       with a Verilog stub (``views/rumapdfront.v``).
     - ``signoff run`` of ``signoff/trim_dac.toml``,
       ``signoff/cgm_bias.toml`` and ``signoff/rumapdfront_top.toml``;
       ``make release``.
   * - 50
     - The benches simulated the netlist that synthesis gives, while the
       flow adds buffers when it places and routes (extracted channel
       review 2.2, finding 28).
     - minor
     - The benches simulate the routed netlist that OpenROAD's
       ``write_cdl`` writes with the kit's CDL, 40 cells with the port
       buffers and the buf_8 on hold. ``tcl/cells.tcl`` and its tests
       are gone.
     - ``flow`` bench (same CDL and DEF as ``make netlists``), ``logic``,
       ``wake`` and ``channel``.
   * - 51
     - ``write_cdl`` orders ctrl's ports alphabetically with the supplies
       last, and the macro instantiates ctrl by position, so another order
       miswires it without an error.
     - major
     - ``tcl/routed.tcl`` stops ``make netlists`` when the ctrl instance
       of the macro or of ``ref_restart``, which holds ctrl without the
       macro, does not follow the CDL's port order.
     - ``routed.test``; ``make netlists``.
   * - 52
     - Seven estimated wire loads sit in the macro's netlist as cap_cmim
       devices, which an LVS of the macro would count (extracted channel
       review 2.3).
     - moderate
     - Not built. They leave the netlist when the core is drawn and
       extracted.
     - ``signoff/pending`` row ``macro_core``.
   * - 53
     - The stock flow's ctrl die was 140 by 140 um with a power ring and
       TopMetal stripes, too large for the macro (finding 14).
     - major
     - ctrl is routed on a 40 by 40 um die with Metal1 rails to its edges
       through the flow's PDN script, no ring and no TopMetal. The macro
       places the DAC under the pair, ctrl beside the DAC and the
       generator on the pair, with no routing channels of their own:
       168.0 by 408.2 um, 68,578 um2.
     - ``flow`` bench: 0 violations, slack 0.60 ns slow and 0.37 ns fast;
       ``signoff/rumapdfront_top.toml`` row ``area``.
   * - 54
     - The benches cannot take the wiring between blocks from another
       configuration's extraction (finding 15).
     - major
     - In part. The two cells are drawn: ``rumapdfront_core`` with summ,
       fbp and fbn brought out, and the thin top with the feedback ties,
       in a configuration of its own with DRC, LVS, extraction, LEF, area
       and the channel's pulse transimpedance on the whole macro
       extracted (68.05 dBohm at tt). The models configuration still
       lists the four leaves.
     - ``signoff/rumapdfront_top.toml``; planted fault
       ``macro_vbc_on_vbp``; ``signoff/pending`` row ``macro_core``.
   * - 55
     - The drawn DAC measures 123.05 by 72.19 um (8,883 um2) against the
       plan's 2,000 um2. Its 1 by 4 um units, seven devices a unit and
       full-width Metal3 tracks set it.
     - moderate
     - The macro's floorplan takes the drawn outline. The blocks' sum
       stays near 58,000 of the 70,000 um2.
     - ``signoff run signoff/trim_dac.toml`` row ``area``.
   * - 56
     - The drawn DAC puts 70.7 fF of wiring on its output against the
       plan's 20 fF on ``sumr``, because the common centroid spreads its
       units over all 60 columns. ``src_en_b3`` couples 9.7 fF of it.
     - major
     - Not settled. The macro's configuration still simulates the DAC's
       schematic with its estimated load. The summing nodes' match is to
       be judged on the extracted core.
     - ``signoff/pending`` row ``macro_core``.
   * - 57
     - Under mismatch (12 samples at tt) the extracted DAC's worst step
       error reaches 25.7 % in the main range and 12.1 % in the low range,
       against at most 0.56 % without mismatch. The unit sizes set it.
     - minor
     - None. The trimmed residual is judged by the trim rows with 12
       samples at every corner.
     - ``trim`` and ``trim_low``; ``signoff sim signoff/trim_dac.toml
       dac_step --corner tt --samples 12``, read once.
   * - 58
     - The drawn generator's bias levels differ from its schematic's by up
       to 1.62 mV (vbc in the low range at ff_cold), and its wiring adds
       334 fF to vbtp and 173 fF to vbp inside the block.
     - minor
     - None in the block. The lines carry the 4 pF and 2 pF decoupling,
       and the benches still simulate the generator's schematic with
       estimated line loads until the core is extracted.
     - ``signoff run signoff/cgm_bias.toml`` rows ``bias_levels`` and
       ``supply_current``; ``signoff/pending`` row ``macro_core``.
   * - 59
     - With 15 mV forced on the OTA's input pair, a mismatch sample at
       ss_cold that adds its own -6.7 mV leaves the generator with the
       kick half on and node a about 60 mV low. The nominal circuit holds
       up to about 22 mV of offset at ss_cold, about 5 sigma of the pair.
     - minor
     - None. The row forces 15 mV, about 3.8 sigma, at every corner. Wider
       OTA input devices would widen the margin.
     - ``signoff sim signoff/rumapdfront.toml ref_restart --corner
       ss_cold --samples 12``, run once, before the benches took the
       routed logic netlist.
   * - 60
     - sumr runs between the feedback capacitors' plates of the main and
       the replica amplifier, so outp couples 1.54 fF into the replica's
       input and outn 0.23 fF into summ.
     - minor
     - Accepted, about 0.5 % of outp at the replica's input. Moving sumr
       to the gap east of the replica's capacitors would remove it.
     - Extraction of ``signoff/rumapdfront_top.toml``; row
       ``channel_pulse``.
   * - 61
     - The two summing nodes' wiring differs, 237.9 fF on sumr against
       162.6 fF on summ in the extracted macro, beyond the plan's 5 %.
       The macro adds 5.5 and 0.5 fF of it; the rest is the DAC's output
       wiring (row 56).
     - major
     - Not settled: a shorter DAC output spine or a matching load on summ.
     - Extraction of ``signoff/rumapdfront_top.toml``; ``signoff/pending``
       row ``macro_core``.
   * - 62
     - Six logic lines climb the macro's west edge under the apd line on
       TopMetal1, up to 0.13 fF each to apd.
     - minor
     - Accepted. hold and hold_b move only at power-down and wake-up.
     - Extraction of ``signoff/rumapdfront_top.toml``.
   * - 63
     - ctrl's Metal1 rails are not joined inside the routed block, so it
       would float in the macro without straps.
     - major
     - Via stacks on every rail at the block's east end land on two Metal4
       straps, which join the DAC's supply spines and the macro's Metal5
       straps.
     - LVS of ``signoff/rumapdfront_top.toml``.
   * - 64
     - The datasheet gave the sign-off netlist's wake-up and crossing
       figures for the drawn macro, which wakes slower and exceeds 5 %
       overshoot at ss_bcs_cold, and an overload margin without edges.
     - moderate
     - Documents corrected; failure note 1.29.
     - ``signoff/pending`` row ``macro_core``.
