Design review
=============

The plan was reviewed before design started, by reading it and by hand
calculation against the specification and the locked limits. Each finding
below has a failing case, a fix that the design now carries, and the test or
run that covers it. A second reading of the plan added two cases (R1 and R2).
The first transistor circuit was then read the same way, with a DC sweep of
every code outside CI, and the headroom section of the plan was changed
(DR10 to DR14). A review of the whole design after sign-off found that
the array's extraction could not see its wiring and that several benches and
records said more than they showed (DR15 to DR23). The plan's section on safe
states and power-down was then read the same way (DR24 to DR28). The
power-down mode now carries the tests of DR15, DR16 and DR24 to DR27 in three
short whole-IP transients (benches/power_vddd.sp, power_en.sp and
power_iref.sp), and the design notes give where it departs from the plan.
DR29, found later in the ordinary power-up, has no fix or test yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Full-size dummy switches in the R-2R series arms give +3.5 LSB at
       carry 63 to 64 and +1.6 LSB at 31 to 32 at every corner.
     - serious
     - Each series arm carries half a leg switch (two leg-size devices in
       parallel), the termination one, all gates at VDD. Rsw is at most 1 %
       of 2R.
     - ``make dr1`` (seven leg currents at tt, slow and slow_hot), and the
       ladder carries in the dnl bench.
   * - DR2
     - Op-amp offset reaches INL through G(code), 1.09 LSB per mV at ladder
       code 43. A 900 um2 pair gives INL p99 near 1.06 LSB.
     - serious
     - Pair of about 2000 um2 each and a load with gm at most 0.3 of the
       pair's, for 0.15 mV one sigma. The model applies the op-amp draw
       through G(code).
     - ``make dr2`` (offset sigma of separately drawn op-amps; its record
       of 43a21a7 gives 0.115 mV and 0.154 mV in two draws of twenty, the
       second above the 0.15 mV budget), inl_yield
       (the model draws the offset from forty op-amps at each corner), and the
       pytest case of 1 mV alone (1.09 LSB INL at code 43, 0.42 LSB DNL at
       127 to 128).
   * - DR3
     - 15 um2 units at the headroom operating point give 0.12 % a branch and a
       carry sigma of 0.27 LSB.
     - serious
     - One operating point for both budgets and a unit gate of 40 um2.
     - ``make dr3`` (branch sigma and unit gm/Id), and carry_dnl_mismatch.
   * - DR4
     - With the source behind 1 kOhm at 0.8 V the pin sits at 0.698 V at
       full scale, M_rc is in triode and full scale is low by up to 2.5 LSB.
     - serious
     - DC benches place the pin itself at each range end and refuse a run
       whose pin is more than 2 mV off.
     - The dnl and compliance benches, and ``make dr4`` (pin swept from
       0.70 V to 0.80 V at slow and slow_hot).
   * - DR5
     - With a 2 uA keep-alive the loop has 45 to 49 degrees at ladder code 0
       at 125 C.
     - serious
     - 8 uA keep-alive and an op-amp with at least 70 degrees at the loop's
       crossover.
     - The stability bench at ladder codes 0, 1, 43 and 127 at both pin
       ends, at every corner.
   * - DR6
     - A reference leg biased from VDD is off at power-up, and the bench's
       10 uA with 100 MOhm drives IREF far above any gate rating.
     - moderate
     - The reference cascode takes its gate from the IREF side.
     - The project's row iref_startup, the peak v(IREF) of the function
       bench's supply ramp at most 1.5 V at every corner, and
       ``make bias_startup`` at every corner and crossing.
   * - DR7
     - Comparing means and spreads of 20 copies lets sampling noise decide
       the model agreement row.
     - moderate
     - Paired comparison, copy by copy and carry by carry.
     - model_agreement (20 copies of the core at each of two samples, the
       model fed with each copy's drawn unit, resistor and offset values),
       and pytest cases of a model fed its own draws and of a planted
       0.2 LSB bias.
   * - DR8
     - A gradient sampled at four angles reads as low as 0.924 of the worst.
     - moderate
     - Gradients along x and y, worst sqrt(INLx^2 + INLy^2).
     - gradient_inl, the pytest case of an offset at 22.5 degrees, and the
       planted resistor pair off the centroid.
   * - DR9
     - The ladder feed headroom is tightest at slow_hot, not at the cold
       corner.
     - moderate
     - The headroom budget names slow_hot, R stays at 8 kOhm.
     - carry_dnl and function at slow_hot with the pin at 0.8 V.
   * - R1
     - Swapped ladder bits (B[5] with B[6] between logic and core) pass every
       row, because the function bench only writes ladder codes 0, 127 and 1.
     - serious
     - The function bench also writes ladder codes 1 to 64 through UPDATE.
     - The project's row ladder_bit_weights, at most 0.5 LSB at every corner.
   * - R2
     - A keep-alive return 1.5 % high makes codes 0 and 1 source current.
     - serious
     - The imbalance, systematic plus three sigma, is budgeted at 0.5 LSB
       and the mirrors are sized for it.
     - The project's rows zero_code_current and zero_code_current_mismatch,
       at most 50 nA at every corner and in 40 mismatch runs.
   * - DR10
     - With a cascode in the ladder feed the path needs 0.92 V at slow_hot
       against 0.8 V at the pin, so DUMPBUS was set high and M_rc starved.
     - serious
     - The ladder feed is the eighth branch without its cascode (a dummy
       keeps the array regular), and its unit drains are TOP. DUMPBUS is
       XR + 12.8 uA x R, so TOP sits at the branches' unit drains.
     - The dnl bench prints M_rc's drain-source voltage (rc_vds_min_v) and
       TOP - X (top_minus_x_mv) at the pin's low end at every corner, and
       carry_dnl, ladder_bit_weights and phase_margin at slow_hot.
   * - DR11
     - A holder made of an absolute rppd drop and a plain follower spans
       0.49 V to 0.66 V and moves 33 mV to 44 mV with the dumped current.
     - moderate
     - A small loop sets DUMPBUS from the reference leg's unit drain XR plus
       a replica of the ladder drop, and holds it within 5 mV over the
       dumped current.
     - ``make out_stage_dump`` (v(DUMP) at 0.1 uA and 12.8 uA, at tt, slow,
       slow_hot and fast), and top_minus_x_mv in the dnl bench.
   * - DR12
     - The output follows VBN back after a full-scale step with a time
       constant near 1 us, and the settling and function benches read inside
       that tail (4.7 LSB low at typical).
     - serious
     - Lower impedance and less charge on the bias lines (bias_mirror). The
       settling bench takes each final value 7 us to 8 us after its edge and
       also times the steps 511 to 512 and back; the function bench reads
       each code 3.3 us to 3.8 us after its UPDATE edge.
     - settling at slow, the project's row carry_settling at every corner,
       ``make bias_kick``, and fs_current_ua of the function bench beside
       fs_current_low_ua of the dnl bench.
   * - DR13
     - Every MSB carry at slow_hot reads +0.24 LSB to +0.25 LSB, a gain error
       of the ladder path against a thermometer branch.
     - moderate
     - Removed with DR10 and DR11: TOP sits at X, so the uncascoded feed
       carries the branch current.
     - The dnl bench prints the mean of the seven MSB carries at each pin end
       (msb_carry_mean_low_lsb, msb_carry_mean_high_lsb) beside the worst.
   * - DR14
     - A DC point that falls back to a transient operating point can read
       an earlier code while NODE is regulated, because the latches keep
       their old state.
     - serious
     - Every DC point starts from nodesets: the latch nets from the code, the
       other nets from the start point of its pin end. Each point's latches
       are checked against their switch lines and the run fails on any
       mismatch.
     - The dnl bench prints latch_errors and fallbacks at every corner and
       sample; carry_dnl at slow gives a value.
   * - DR15
     - VDD up with VDDD held at 0 for 20 us, IREF on: the output sinks
       12.7 uA, then sinks up to 52 uA and sources up to 11 uA while VDDD
       ramps, and v(IREF) reaches 1.58 V at slow.
     - serious
     - A VDD-domain off state (power_control) held while VDDD is absent.
     - vddd_late (IOUT averaged over 1 us from VDD up until OFF releases)
       and vddd_late_iref in power_vddd, at every corner.
   * - DR16
     - Code 1023 held, IREF arriving 30 us after the supplies: the pin
       sources 3.4 uA to 3.9 uA as IREF arrives.
     - serious
     - A bias-present term in the off state, released in order.
     - release_sourcing_iref in power_iref (IREF arriving in OFF, EN rising,
       IREF leaving and arriving again with EN high), at every corner.
   * - DR17
     - Extracted with resistance, the array's leads (37 um of Metal3 for
       branch 1 to 208 um for the feed) and its one narrow tail bar give
       branch_match 0.229 LSB at tt, and the feed 12.62 uA. The
       capacitance-only extraction reads 0.056 LSB.
     - serious
     - Every lead has the same number of squares (Metal3 width set by
       length) with via arrays at both ends, and the tails land on a 10 um
       bar tied at both ends to a Metal3 to Metal5 strap.
     - branch_match on msb_array extracted with resistance;
       scripts/lead_resistance.py in ``make layout`` (leads within 2 Ohm,
       tails within 0.05 mV); ``make dnl_rc`` (the dnl bench with the array
       extracted with resistance, at tt and slow_hot).
   * - DR18
     - branch_match's pending reason blamed the tool for the bench's own
       schematic bias mirror, and the bench held T1 to T7 at 0.5 V, where
       the cascodes are in triode at slow_hot.
     - serious
     - The reason names the missing bias mirror layout and the best figure;
       the bench holds the outputs at 0.79 V and VDD - 0.81 V and prints the
       worse.
     - branch_match at both COM levels, met once bias_mirror is drawn.
   * - DR19
     - Every record under doc/runs predates the m = N netlist change, and 17
       of 19 name a commit with uncommitted changes.
     - serious
     - scripts/record_run.py refuses a tree with changes that no commit
       holds, and every record was made again from a clean commit after
       the last netlist change (43a21a7 and ef03855).
     - Each record's commit line.
   * - DR20
     - The compliance and stability benches checked neither the latches nor
       NODE, and their slow start points came through the transient
       fallback.
     - serious
     - Both check every latch against its code and NODE against DUMPBUS at
       every point, count ngspice's fallbacks, and fail on either.
     - latch_errors and fallbacks printed by compliance, stability and dnl
       at every corner.
   * - DR21
     - The dump-bus holder is a two-stage Miller loop whose stability no row
       shows.
     - moderate
     - A command bench breaks the loop at the follower's gate in the whole
       core. It gave 54.0 deg at fast, and the holder's second stage was
       made a quarter of its area.
     - The project's row holder_phase_margin, at least 55 deg at every
       corner, at ladder codes 0 and 127 and both pin ends.
   * - DR22
     - The model bench listed cells that it did not simulate, took 12.8 uA
       as the branch and feed currents, and the agreement bench fed the
       model each copy's simulated NODE - DUMPBUS.
     - moderate
     - The cell lists name what is simulated, the branch and feed currents
       come from the cells run, and each copy's offset is predicted from
       that copy's drawn op-amp values through slopes of the model's own
       follower runs.
     - model_agreement, and the pytest case of twenty known copies in which
       a zero offset or the next copy's offset moves the paired error from
       below 1e-9 LSB to 0.106 LSB and 0.127 LSB.
   * - DR23
     - The crossings gave 0.24 LSB (fast at 3.0 V) and 0.32 LSB (ff MOS,
       wcs rppd, 125 C) of full-scale change over the pin range; the
       compliance bench at fast gave 0.65 LSB.
     - moderate
     - The return's cascode is biased from a replica below a fixed rppd
       drop. A switch cascode in each steer_branch and one above M_rc,
       gated from a bias of three gate drops, hold those drains near 1.3 V
       (design notes, compliance when hot).
     - The project's row compliance_corners, at most 0.25 LSB at every
       corner, and ``make crossings`` (compliance added).
   * - DR24
     - In the off state the reference keeps VBN alive, so the VBP leg and
       the return's bias leg draw 11.6 uA through the pull-ups.
     - serious
     - A series switch at the drain of each leg, opened in the off state.
     - standby_current in power_en, from a transient, at every corner, and
       the planted fault vcp_leg_switch (MBS left out), which it catches.
   * - DR25
     - Forcing the level shifters' latches to dump fights the held code,
       10 uA to 30 uA a shifter.
     - serious
     - The off state forces the gates that drive the switches; the latches
       are reset only from the VDDD detector.
     - standby_current (power_en, code 1023 held) and vddd_late.
   * - DR26
     - The first power sequence ran the VDDD ramp with IREF absent, where
       nothing can flow.
     - serious
     - VDDD ramps with IREF on; its release is judged as a wake-up at
       code 0.
     - vddd_late, release_sourcing_vddd and wake_up_vddd in power_vddd
       (VDDD ramps with IREF on and RST_N low).
   * - DR27
     - Weak pull-downs on GATE and G2 stop deciding them once the bias
       passes 1 % of its value, so the arrival transient remains.
     - serious
     - A bias-present detector holds the off state without a reference, and
       the state is left in order.
     - release_sourcing_vddd, release_sourcing_en and release_sourcing_iref
       at the entries and releases of power_vddd, power_en and
       power_iref, and wake_up.
   * - DR28
     - A tail bar dropping 0.5 mV under the feed's pair costs 0.15 LSB to
       0.19 LSB between branch 1 and the feed.
     - serious
     - At most 0.05 mV between any two tails.
     - scripts/lead_resistance.py (tails within 0.006 mV of each other as
       drawn), and branch_match on the array extracted with resistance.
   * - DR29
     - The release ending a power-up with VDD, VDDD and EN rising together
       sources into IOUT above the release_sourcing limit and lifts
       v(IREF) past 1.5 V at slow.
     - serious
     - Open (signoff/pending).
     - None yet.
