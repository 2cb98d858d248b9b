Design review
=============

The plan was reviewed before design started, by reading it and by hand
calculation against the specification and the locked limits. Each finding
below has a failing case, a fix that the design now carries, and the test or
run that covers it. A second reading of the plan added the two cases at the
end of the table (R1 and R2).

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
     - ``make dr2`` (offset sigma of separately drawn op-amps). The model's
       inl_yield row comes with the model.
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
       bench's supply ramp at most 1.5 V at every corner.
   * - DR7
     - Comparing means and spreads of 20 copies lets sampling noise decide
       the model agreement row.
     - moderate
     - Paired comparison, copy by copy and carry by carry.
     - model_agreement, which comes with the model.
   * - DR8
     - A gradient sampled at four angles reads as low as 0.924 of the worst.
     - moderate
     - Gradients along x and y, worst sqrt(INLx^2 + INLy^2).
     - gradient_inl, which comes with the model.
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
