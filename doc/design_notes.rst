Design notes
============

Each design failure met on the way, with its cause and its fix. The figures
come from the block decks that were run while each cell was designed, at the
corner named. A figure followed by a make target comes from that target's
record under doc/runs, which names the clean commit that made it. Figures
that name an older commit describe the netlist of that commit.

Bias and current array
----------------------

VBC from VDD came up late
   A separate VBC leg (a PMOS from VBP into a replica cascode diode) came up
   after VBN. Charging the unit drains then coupled through the units'
   gate-drain capacitance into VBN, and IREF peaked at 1.467 V at slow during
   the supply ramp. VBC was then taken from the IREF node through 50 kOhm.

IREF peaked at 1.75 V at slow while VDD ramped
   With VDD absent, the branch, keep-alive and VBP-leg units sit in deep
   triode under the full VBN, because the reference leg conducts without
   VDD. When the steering comes up near VDD = 1.9 V, their channel charge
   returns to VBN at once, and VBN carries IREF with it. The branch cascodes
   did the same to IREF through the 50 kOhm VBC resistor. VBC is now a PMOS
   follower of IREF with 21.6 pF, which is off until VDD is up and then
   slews at its 5 uA tail, so the branches turn on over about 2 us. IREF
   peaks at 1.41 V at slow (``make bias_startup``, record of 43a21a7). A capacitor on VBN
   lowered the peak further but stretched the power-up recovery of VBN past
   the first code step, so VBN has none.

Slow output tail after a full-scale step
   The falling COM nets kicked VBC by 64 mV to 145 mV. VBC was restored from
   the IREF node through 50 kOhm, so that charge was taken from the
   reference leg, and VBN followed with a time constant near 1 us. The
   output was then still 0.05 % of full scale off 3 us after the edge at
   typical. With VBC restored by the follower from VDD, VBN moved 0.33 mV
   and the seven-branch step settled in 0.27 us at typical (record of
   783edb6, before the switch cascodes). With the switch cascodes VBN moves
   0.067 mV and VBC 1.9 mV (``make bias_kick``, record of 43a21a7).

Branch resistors over their mismatch budget
   At 1 um wide the branch resistor pair alone gave 0.086 % a branch against
   its 0.07 % budget. The resistors are 2 um wide and 231.2 um long (0.040 %),
   and the reference resistors follow.

Cascodes too small for slow_hot
   At slow_hot the unit sits near its Vdsat, and cascodes of 20 to 40 um lost
   0.08 % to 0.36 % of the branch current with the output at 0.5 V. A
   160u/1u cascode deep in weak inversion, with the unit drains near 0.43 V at
   tt, loses 0.046 % at 0.5 V.

Self-referenced bias
   Taking the VBP leg's cascode gate from VBC would have allowed a
   zero-current state between VBP and VBC. That gate is on IREF.

Array leads and tail bar not matched
   The first msb_array ran each resistor's lead from the row's edge to its
   branch's spine, 37 um of 0.36 um Metal3 for branch 1 and 208 um for the
   feed, each through single vias, and returned every tail through one
   0.37 um bar and about 200 um of Metal1 to the VSS pin. Extracted with
   resistance, the leads spanned 36 Ohm to 86 Ohm, the tails sat 6.5 mV to
   7.2 mV above VSS, and branch_match read 0.28 LSB at tt with the outputs at
   VDD - 0.81 V (0.229 LSB with them at 0.5 V), against 0.056 LSB from the
   capacitance-only extraction. Each lead now has the same number of squares
   (104.5, the Metal3 width set from 0.42 um to 3.0 um by its length), with
   via arrays at both ends, and the tails land on a 10 um Metal2 bar whose
   two ends reach a Metal3 to Metal5 strap through stacked via arrays, with
   the VSS pin at the strap's middle. scripts/lead_resistance.py reads 12.43
   Ohm to 12.48 Ohm for the leads and 0.006 mV between tails, and
   branch_match reads 0.054 LSB at tt and 0.031 LSB at slow_hot (work-tree
   runs of the array bench on the resistance extraction, before the switch
   cascode bias). A 7 um bar with a Metal3 strap alone passed as drawn but
   reached 0.085 mV between tails under the planted resistor fault, which
   spreads the tails along the bar.

Op-amp and output stage
-----------------------

Input pair headroom
   With its well tied to its source the PMOS pair's tail sat at 1.3 V to
   1.5 V, and the pair saturated poorly at slow_hot. The well is tied to VDD,
   which lifts the tail to 1.8 V to 1.93 V.

Second-stage offset
   A copy of the load geometry in the second stage would put about 10 pF on
   the first-stage output. A short 3u/4u device, sized so that the first-stage
   output matches the diode side, keeps the systematic offset at 0.011 mV at
   tt.

Right-half-plane zero
   With a 10 kOhm nulling resistor the loop had 46 to 50 degrees. 34 kOhm
   moves the zero out, and 8.1 pF of Miller capacitance (from 11.5 pF) puts
   the crossover near 0.9 MHz.

Phase margin at fast after the holder and the extracted array
   With the replica holder and the extracted array the regulated-cascode
   loop kept 68 deg at slow_hot but fell to 54.9 deg at fast (ladder code
   127, crossover 0.56 MHz), against 55 deg. A 51 kOhm nulling resistor gave
   75.6 deg at fast but pushed the crossover to 15 MHz at slow, where the
   loop lost all margin. A second stage at 30 uA gave 66 deg at fast for
   10 uA more supply current. A 40 kOhm nulling resistor (155 um) gives
   63 deg at fast and 100 deg at slow for no current, so the op-amp carries
   that.

M_rc saturation in weak inversion
   The model's saturation voltage stops falling near four thermal voltages
   (0.105 V to 0.14 V), above the 0.08 V available at the pin's low end.
   Doubling M_rc's width gained only 5 mV. Regulation still holds at tt.

Dump bus follows the resistor corner
   DUMPBUS was set by a VBP current through rppd, so it tracked the rppd
   corner: 0.76 V to 0.80 V at slow_hot, where it left M_rc no headroom with
   the pin at 0.8 V (no crossover at ladder code 127, 0.96 LSB at ladder
   code 1). A plain follower also moved 33 mV to 44 mV with the dumped
   current. Both are gone with the replica holder below.

Dump bus held by a replica loop
   A two-stage amplifier drives the follower's gate and holds the low end of
   a replica drop at XR, the reference leg's own unit drain. The replica is
   four ladder unit resistors carrying eight branch units (3.2 uA), so
   DUMPBUS sits at XR plus 12.8 uA x R at every corner. DUMP moves less than
   1 uV between 0.1 uA and 12.8 uA and sits 0.45 mV to 0.56 mV above its
   target at tt, slow, slow_hot and fast (``make out_stage_dump``, record of
   43a21a7). At
   slow_hot the MSB carries read +0.009 LSB to +0.024 LSB, against +0.25 LSB
   before, and M_rc keeps 0.209 V.

Holder offset
   With a 4u/4u pair and 2u/8u loads the holder's offset was 3.0 mV (one
   sigma, 30 draws at tt), mostly from the loads. An 8u/8u pair with 4u/16u
   loads gives 1.3 mV.

Miller capacitor taken from DUMP
   Returning the holder's Miller capacitor to DUMP instead of the follower's
   gate made a local loop through the follower, which oscillated with 0.5 pF
   and 5 pF on DUMPBUS. The capacitor returns to the second-stage output.

Holder recovery after a full ladder step
   With 3 pF of Miller capacitance and a 1.6 uA replica the loop crossed near
   0.3 MHz, and DUMP took 2.2 us to 3.2 us to return within 1 mV after a
   12.7 uA step. The follower's pole at ladder code 127 capped the
   crossover, and when the dumped current fell the follower cut off and only
   the replica pulled DUMP down. A 3.2 uA replica doubles that pole, and
   1.35 pF with 156 kOhm bring the return to 0.98 us to 1.52 us with no
   overshoot on a 5 pF bus, at 25.9 uA for the whole output stage.

Holder speed after a ladder step
   When the ladder moved its current from DUMPBUS to NODE, the holder's
   follower fell from 16 uA to 3.3 uA. DUMPBUS then jumped about 60 mV and
   took over a microsecond to come back, NODE followed it late, and at
   slow_hot and fast the output was still 0.5 LSB out about 2.3 us after the
   0 to 1023 and 512 to 511 steps (2.31 us and 2.25 us at slow_hot). A bleed
   of 12.8 uA (32 branch units) now keeps the follower between 16 uA and
   28.8 uA, and a 60 um follower with half the Miller capacitor (0.67 pF)
   makes the holder loop faster. Neither alone was enough: without the
   bleed the smaller capacitor rang with 10 pF on DUMP, and a quarter of it
   rang even with the bleed. DUMP now moves 40 mV after the step and is back
   within 1 mV in 0.46 us at slow_hot, and both steps settle in 1.3 us or
   less at slow_hot, fast and tt. The output stage draws 38.7 uA and the
   whole IP 186 uA at tt, against the 200 uA limit.

Full scale rose with the pin when hot
   The compliance bench at fast (3.6 V, 125 C) gave 0.65 LSB of full-scale
   change between the pin's ends. Scratch runs of the core of 7215043 read each
   device's channel current across the sweep, and found three causes. Each
   branch cascode, with a DIBL-limited gain near 180 at 125 C, let the unit
   drains rise 10 mV while COM followed the pin to 2.54 V, 4.5 nA a branch.
   Above about 2.2 V the cascodes (drain to gate 1.5 V) and M_rc (240 um,
   drain at the pin) added gate-induced drain leakage that the channel
   currents do not show, 21 nA and 13 nA at 2.8 V. And the keep-alive
   return's cascode bias, a long PMOS diode in strong inversion, drifted
   0.19 V against the cascode's own source from -40 C to 125 C, so at 125 C
   and the pin's high end MCO kept 0.14 V while MPO had 0.47 V. A switch
   cascode MSC (8u/0.45u) between each branch's COM and its switches, and
   MRS (24u/0.45u) above M_rc, both gated from VCS, hold those drains near
   1.3 V with the pin high. VCS is three stacked hv NMOS diodes fed 0.6 uA
   from VBP in bias_mirror, 2.1 V at fast and 2.9 V at slow, so it tracks
   the switches' own threshold. The return's bias MPB is now MCO's own
   density (3.2u/2u at 1.6 uA) below a 330 kOhm rppd drop, so MCO's source
   sits 0.5 V below VDD at every corner. The compliance bench now gives
   0.136 LSB at fast, 0.093 LSB at slow_hot, 0.087 LSB at tt and 0.086 LSB
   at slow (clean-clone CI run of 914000b), and 0.132 LSB, 0.068 LSB and
   0.124 LSB at the fast_low, ff_wcs and ss_bcs crossings (``make
   crossings``, record of ef03855). MSC and MSON drop 16 mV to 23 mV with
   the pin at 0.8 V, against 7 mV for MSON alone. COM now swings less when
   a branch switches, and the full-scale step at slow settles in 0.60 us
   instead of 0.89 us. The array bench holds each output through a copy of
   MSC, so branch_match sees COM where the branches see it (1.33 V to
   1.76 V with the pin high). The supply current rose by 0.7 uA.

Switch nodes at the pin's high end
   With the switch cascode, an on branch's switch node sits at the pin only
   while the pin is below the switch's own cascode level. At the pin's high
   end the dnl bench's points with an MSB on stepped gmin (19 of 52 at
   slow_hot), until that node's nodeset became the lower of the pin voltage
   and its captured dump level, as COM's already was.

Holder margin at fast
   The holder bench gave 54.0 deg at fast at ladder code 0 (crossover
   1.33 MHz), and 66 deg to 71 deg at the other corners. The phase fell by
   30 deg more than the gain between 1 MHz and 4 MHz, a second pole near the
   crossover from the 128 um2 gate of the second-stage device MN2 on the
   first stage's output. MN2 at 2u/8u (two of them), the same shape as the
   loads at a quarter of their area, keeps the mirror balanced (DUMPBUS
   moves 0.02 mV) and gives 67.8 deg at fast with the crossover unchanged
   (work-tree run of 15e3cfe), and 80 deg to 89 deg at tt, slow and
   slow_hot.

TOP - X is set by the reference cascode
   At slow_hot TOP sits 6.9 mV above the branches' unit drains. The holder
   contributes 0.2 mV of it; the rest is X1 sitting 7.1 mV above XR, because
   the reference cascode (120u/1u at 10 uA) and the branch cascodes
   (160u/1u at 12.8 uA) do not give the same unit-drain voltage. It stays
   inside the 10 mV window at the four sign-off corners, but reached
   11.1 mV at the ff_wcs crossing (``make crossings``, record of bb0559d),
   where the carries still read 0.015 LSB. The dnl bench now compares TOP
   with the unit drains of all seven branches and prints the worst, and the
   crossings of ef03855 give 4.2 mV to 5.3 mV, 4.2 mV at ff_wcs. Matching
   the reference cascode's density to the branch cascodes' would remove the
   rest, and is not made.

Steering and ladder
-------------------

Branch break gap almost closed at fast
   With equal-sized NOR gates the gap before the DUMP switch closed was 55 ps
   at fast, and 26 pA still flowed while both switches were nominally off,
   because the NOR tripped before the falling gate was below COM plus Vth.
   Weak 1 um pull-ups and strong 2 um pull-downs lower the trip point, giving
   0.14 ns.

Ladder resistors over their mismatch budget
   2 um wide unit resistors gave 0.16 % over 200 draws. 2.5 um by 77.02 um
   gives 0.12 % to 0.13 %, against 0.15 %.

Port currents hide conduction
   Channel charge at the gate edges moves pulses of 30 uA to 90 uA through the
   switches, so a port current can't show whether a switch conducts. The
   break-before-make checks read each device's drain current, and the
   make-before-break checks its channel conductance.

Whole circuit and benches
-------------------------

Operating points of the core from zero
   An operating point of the whole core took 5.5 s at tt from zero, always
   through dynamic gmin stepping, and some points at slow failed in every
   fallback. Trying the core with one part at a time held by nodesets in a
   scratch copy showed the cause. With only the steering latches held, plain
   Newton iteration still met a singular matrix at the ladder's inner nodes
   and stepped for 8 s. With only the analog nets held it stepped for 10 s.
   With both held it converged directly in 0.4 s. The core has about 6000
   equations, most of them inside the PSP devices, so each stepped point is
   slow. The DC benches now find one start point for each pin end from zero,
   then start every other point from nodesets: the latch nets from the code
   that the point sets, every other net from the start point of its pin end
   (scripts/nodesets.py writes them from the netlists, the capture blocks
   take the values). At tt, slow and slow_hot every point then converges
   without a fallback, and the dnl bench counts any fallback it meets.

Start point from zero fails in some samples
   After the parallel unit devices became single devices with m = N (see CI
   time with the agreement bench), samples 12 and 13 of the dnl bench's 40 at
   tt found no start point from zero. Dynamic and true gmin stepping, source
   stepping and the transient operating point all failed. The build now
   solves the core once at typical from zero (scripts/start_point.py, in
   make nodesets), and every captured net starts from that point instead of
   0 V. Both samples then reached their start points directly in 43 Newton
   iterations and ran every point without a fallback, and a start point takes
   about 2 s instead of 5 s to 10 s of gmin stepping.

Op-amp devices kept as separate instances
   With the op-amp's four tail and eight second-stage devices also written
   with m = N, the slow corner's start point converged only through ngspice's
   transient operating point in the dnl, compliance and stability benches of
   the clean-clone CI run of ace51cd, and with gmin stepping from zero it
   reached a false solution with NODE at -0.57 V. The corner's circuit is the
   same with either form, so the cause is numerical. Going back to separate
   instances in either the op-amp or the bias mirror gave a direct start at
   slow again, from zero and from the typical start point. The op-amp's are
   separate instances again, which adds ten instances. With them, the start
   points of the dnl bench at all four corners and in all 40 samples at tt,
   and of the stability bench at all four corners, converged without the
   transient fallback.

Common nodes at the pin's high end
   The first nodesets put an on branch's COM net at the pin voltage. With the
   pin at VDD - 0.8 V the switch works as a cascode and COM sits at its dump
   level near 2.2 V instead, so each point with an MSB on stepped again. The
   nodeset of an on branch's COM is the lower of the pin voltage and the
   captured dump level.

Wire resistors have no nodesets
   The dnl bench with msb_array extracted with wire resistance (``make
   dnl_rc``, record of ef03855) ran at tt without a fallback and gave
   0.040 LSB of carry DNL. At slow_hot, 14 of its first 18 points stepped
   gmin, because the inner nets of the extracted wires get no nodesets, and
   the run passed signoff's 30-minute limit. The whole-circuit benches
   therefore keep the capacitance-only extraction, and msb_array's own
   array bench, which solves two operating points, takes the wires.

Bus nets cannot be nodeset
   A net named with a bus index (RC[0]) reads as an indexed vector in the
   control language, so its capture line failed and voided the run. Such nets
   are left free.

Reset dominates a DC point
   After the nodesets, a point took 1.1 s to reset and 0.5 s to solve. The
   pin's load source is now moved with alter, which needs no reset, so only a
   new code resets the circuit.

Leg latches flipped without a reset
   Resetting only for a new thermometer code, and flipping the leg latches
   from the last point with stale nodesets, cut the resets per pin end from
   29 to 10. In a clean-clone run of CI, 3 of the 40 mismatch samples then
   met a singular ladder node at the pin's high end (code 31 after 16) and
   failed in every fallback. Every code resets the circuit again.

Start point at the high pin end
   One mismatch sample found no start point at the pin's high end from
   zero. That start point now begins from the low end's captured values.

   In the 200-seed carry tail of 43a21a7 (``make carry_tail``), sample 95
   again found no start point at the pin's high end from the low end's
   values, in dynamic and true gmin stepping, source stepping and the
   transient operating point alike, and its run gave no figure. signoff then
   records no value of the row for any sample, so that record holds no tail.
   The 40 samples of CI found every start point (sample 20 through the
   transient operating point, which seeds the nodesets and is not judged).
   A start point reached in steps of the pin from the low end is the repair
   to try.

   With the power-down mode in the core, the clean-clone CI run of ffed18b
   (stopped after 27 minutes) found no start point at the high end in six
   of its first 31 samples (5, 13, 15, 20, 22 and 26), every later point of
   those samples then failed every fallback, and each ran for more than
   12 minutes. The high end's start point is now reached in four steps of
   the pin, each seeded with the last one's captured values. A signoff sim
   run of the dnl bench at tt with five samples on the working tree then
   solved every start point and every point of all five, sample 5 included,
   without a fallback.

DC sweeps through codes do not work
   A DC sweep that steps the switch lines along the code path needs gmin or
   source stepping at almost every point, because each latch in a level
   shifter must flip, so it was slower than separate operating points.
   Stepping codes in a transient instead leaves a settling tail of about 1 LSB
   after 1.2 us, far from the 0.01 LSB that a DNL reading needs. Only the pin
   sweeps of the compliance bench and the DR4 run use DC sweeps, where they
   converge from point to point.

Loop state lost between analyses
   ngspice opens a new plot with every analysis, and vectors made with let
   belong to the plot that was current. The DC and AC benches keep their loop
   state in the const plot and carry results across in shell variables, as
   residuals from code x 100 nA so that the carries keep their digits.

A vector of one value cannot be indexed
   compose with a single value makes a scalar, and indexing it as codes[k]
   fails. The dnl bench reads a one-code list as the vector itself.

Comparisons read as redirection
   In a let expression ngspice reads ``<`` and ``>`` as file redirection, so
   the settling bench's time window was empty. The benches use ``lt``,
   ``gt`` and ``ge``.

Placement model and logic
-------------------------

The figures in this section come from work-tree runs of the benches named, at
tt unless a corner is named, on the commits from b3f1c7a to a08fa25, or from
the clean-clone CI runs that are named.

Forty op-amp followers from zero
   The model's first cells run held forty op-amps as followers beside the unit
   sinks and resistors. Started from zero they needed dynamic gmin stepping,
   about 18 s for each operating point, so one run of the model took two
   minutes. A single pilot follower now sits in the cells run, and the forty
   copies run in a deck of their own with the pilot's net voltages as
   nodesets. That deck solves in about 4 s.

Noise operating point at slow
   The noise deck first set full scale in the whole core and solved from
   zero. At slow one mismatch sample stayed in gmin and source stepping for
   more than eight minutes, and under the planted unit-length fault a sample
   at slow did the same in the clean-clone CI run of e1b2aae, which was
   stopped after 36.8 minutes. The noise run now holds the pin at 0.8 V and
   NODE at the dump bus level, with the bias, the array and the ladder with
   its legs at full scale, and reads both currents through current-controlled
   sources. It solves like the cells run and gives 5.18 nA over 1 Hz to
   1 MHz at tt (clean-clone CI run of a08fa25), against 5.17 nA from the
   whole core (work-tree run of b3f1c7a), so the op-amp, M_rc and the
   keep-alive pair that it leaves out add little.

Output noise band
   Over 1 Hz to 1 MHz the output current noise at full scale is 5.2 nA at tt
   (work-tree run of b3f1c7a),
   mostly the thermal noise of the unit sinks and the degeneration. Drawn on
   each code, its 0.052 LSB rms would reach about 0.17 LSB at the worst of
   1024 codes (3.3 sigma), an INL that a static trim current never shows. The model draws the noise of 1 Hz to 10 kHz (1.1 nA at
   tt) and prints the 1 MHz figure beside it.

Branch degeneration without the body effect
   The model's branch degeneration used gm R. When a unit's source rises,
   its gate-source, bulk-source and drain-source voltages all fall, so the
   loop gain is (gm + gmb + gds) R, 3.12 at tt instead of 2.39 (gmb is 0.30
   of gm). With gm R the model's carry DNL ran 1.14 times the transistors'
   over the 280 carries of the agreement bench's two samples. With the body
   and output terms the fit is 0.021 + 0.997 times the model, and
   model_agreement fell from 0.084 LSB and 0.098 LSB to 0.044 LSB and
   0.036 LSB (work-tree runs before 49d7467).

Op-amp offset predicted from the drawn values
   The agreement bench fed the model each copy's simulated NODE - DUMPBUS,
   so it could not catch an error in the model's own offset. The model now
   steps every drawn value (delvto, factuo, l and w) of each of the op-amp's
   17 devices in an undrawn follower, and predicts a copy's offset from that
   copy's draws through those slopes. ngspice's @ probes cannot name a
   device with a bus index (XMT[3]), so the drawn values are read with show.
   The predictions sit 5 uV above the simulated offsets on average (RMS
   error 5.1 uV and 5.4 uV in the two samples, against spreads of 136 uV and
   107 uV), probably because the follower's output sits at 0.52 V and the
   core's GATE at 1.23 V. That costs about 0.002 LSB.

A seed after the header does not draw again
   A second ``.option seed`` placed after the corner's header left every
   delvto unchanged, because the mismatch is drawn when the netlist is read.
   Each agreement copy gets a copy of the header with a seed line of its own.

Drawn values read one by one
   Reading 550 drawn values of a copy with one let and echo each took 6 s.
   One print line of forty probes reads them all in 0.8 s.

Agreement copies start from zero
   Each copy of the core first stepped from zero to its start point for about
   10 s. Every copy now starts from the typical start point in the nodesets,
   and that start point, code 0 with the pin at 0.8 V, is read as the copy's
   code 0.

Agreement points solved from the last point
   To save the reset of every point, a trial moved the switch lines' sources
   with alter and solved from the last point, resetting only where a latch or
   NODE was wrong. Copies then took about twice as long, most points stepped
   gmin, and copy 2 of sample 1 read carry 640 at -1.60 LSB against -0.21 LSB
   with a reset, with every latch and NODE passing its check. Every point
   resets again.

A pair moved within the resistor row
   Under a 1 % gradient across the array, swapping two resistors of
   different branches within the row, or putting one branch's pair side by
   side at the row's end, moves the MSB-segment INL by at most 0.08 LSB in the
   model with its tt parameters,
   because the row spans only 60 um of the array's 274 um. The planted fault
   therefore moves a pair out of the row, above the cascodes.

CI time with the agreement bench
   The agreement bench costs 11 to 13 minutes of one core for each of its two
   samples, because each copy resets and solves the core at 16 codes. To keep
   the whole sign-off near 30 minutes on 8 cores, the dnl bench no longer
   solves ladder codes 1, 2, 4, 8 and 16 at both pin ends, which it printed as
   DC bit weights beside its rows. The project's row ladder_bit_weights reads
   every ladder bit from the function bench at every corner, as before.
   signoff queues the benches in
   the order of the locked rows, so the agreement bench starts once the dnl
   samples are done and sets the end of the run. The clean-clone CI run of
   a08fa25 took 29.3 minutes. Its agreement bench ran for 11 minutes after the
   dnl samples, and the four planted faults for the last 2. The clean-clone
   run of ff55e1f gave the same figures in 31.4 minutes, because its dnl
   samples ended 1.7 minutes later, so the run is not yet reliably within 30
   minutes.

   Exact nodesets do not shorten a point. A point started from its own
   solution still took 43 Newton iterations, so nodesets taken from the first
   copy at each code would save nothing. Resetting is the larger part, about
   1 ms for each MOS instance, because the kit's mismatch subcircuit expands
   its parameter library inside every instance (1000 instances took 1 s to
   parse). The parallel unit devices of bias_mirror, out_stage and the
   ladder's arm dummies were drawn as buses of separate instances. They are
   now single devices with m = N, which the kit's mismatch scales by
   1/sqrt(m), so their statistics are those of N separately drawn units. Only
   the 3 nm width and length draws become common to the N units, 0.06 % of a
   5 um width. The core fell from about 1020 instances to 870. At the corners,
   where nothing is drawn, the two forms are the same circuit, and the
   clean-clone CI run of ace51cd repeated every corner figure of ff55e1f
   within 0.01 % except function_corners at slow (0.134 % against 0.131 %).

   With the typical start point as well, the clean-clone CI run of 582caf4
   took 26.2 minutes (ace51cd, with the op-amp's devices also merged, 25.1
   minutes). Its dnl samples took 120 s on average against 160 s in the run
   of ff55e1f, the agreement bench started 14.3 minutes into the spec check
   and ran for 9.5, and the planted faults took 1.8 minutes after it.

   With the array's wires, the holder bench, compliance at every corner and
   the switch cascodes added, the clean-clone CI run of e6dba2b took
   30.7 minutes. Its settling bench at slow started 15 minutes into the spec
   check, behind the queued work of the function, dnl, model and agreement
   benches, and ran 10 minutes, and the transients at slow run about 16 %
   longer than before the switch cascodes (9.6 minutes against 8.3 minutes
   for settling at slow, run side by side). A
   mismatch sample of the dnl bench now reads the carries at the pin's high
   end alone and code 0 at both ends (benches/dnl.sp gives the measured
   reason), 28 operating points instead of 52, the agreement bench simulates two
   copies side by side, and msb_array's sign-off runs beside the whole
   circuit's. The clean-clone CI run of 914000b took 27.0 minutes, with the
   spec check in 1419 s and the planted faults in 164 s, while one ngspice
   run of a record shared the machine for its first 9 minutes. The run of
   68064dc, alone on the machine, took 22.1 minutes with the same figures.

Power-down mode
---------------

power_control makes OFF in the VDD domain from three detectors: a level
shifter of EN whose latch is reset to EN low while VDDD is absent, a VDDD
detector (an NMOS gated by VDDD against a 0.1 uA pull-up of eight 50 um PMOS
in series, with a second pull-up that adds hysteresis while VDDD is absent),
and a bias detector (a VBN-gated NMOS against the same kind of pull-up). OFF
is entered at once by the steering gates and the keep-alive return, then by
GATE and G2 after a starved-inverter delay, then by VBP and VBC after a second
one. It is left in the reverse order: the bias lines first, then GATE and the
steering when a first timer runs out, then the return when a second one does.
The figures below come from ``signoff sim`` runs of the power benches at the
named corners, on the working tree between commits e7ff219 and the merge of
the final sheets, with the cells as scratch netlists; the clean-clone CI run
named in the closing note repeats them on the committed sheets.

1. Thermometer switches forced to dump. With the first cut, which forced
   each thermometer branch to its dump side as the plan says, COMI sat near
   VDD in OFF, and at the release it emptied into IOUT through MSON: 53 uA
   for a few nanoseconds and 0.28 pC. The switch cascode's gate VCS and the
   branch cascodes' gates, rising under an open branch, then pushed a
   further 100 nA to 150 nA into the pin for microseconds. In OFF both
   switches of a thermometer branch are now open (OFF is a third input of
   both NOR gates), and the steering is released only with GATE, once VBC
   has risen. The ladder legs are still forced to the dump bus, because the
   ladder must never see an open leg.

2. Sourcing after a release at code 0. Released with GATE, the keep-alive
   return sourced into IOUT while NODE was still falling from its overshoot
   towards DUMPBUS: 478 nA averaged over 1 us at tt. The return now has its
   own, later timer. Its cascode source CPO also floated up to VDD in OFF
   and emptied into IOUT at the release (150 nA at slow). XMOD now holds CPO
   at VSS while GATE is held. The release that ends a power-up with VDD,
   VDDD and EN rising together still sources this way, because GATE rails
   high while NODE sits at VSS, M_rc lifts NODE above DUMPBUS, and the
   second timer runs out before NODE is back. It is not fixed, and
   signoff/pending lists it.

3. v(IREF) at the release. The VBP leg's series switch MVS lifted its drain
   from VSS to about 2 V within a nanosecond at the release, and through
   MCP's gate to drain v(IREF) reached 1.58 V at slow. OK_B now rises
   through a starved PMOS into a 15 um x 15 um gate capacitor, and v(IREF)
   stays at or below 1.40 V at every corner of the power benches.

4. The timers and the DC operating point. The first timers were charged
   from VBP. With any nodeset given, the core's operating point then failed
   in dynamic and true gmin stepping, source stepping and the transient
   operating point: gmin held the weakly charged timer node low, so the
   whole core had to change state as gmin fell. The timers are now held at
   VDD in OFF and run out towards VSS through NMOS sinks (behind a switch,
   so that they draw nothing in OFF), which agrees with gmin. The sinks
   mirror 1/16 of the VBP leg (item 5).
   scripts/nodesets.py gives power_control's nets their levels with EN high
   for the solve from zero, and takes them from the start point after that,
   so every dnl point converges without a fallback again. The series nodes
   that the OFF inputs added between off transistors in the steering cells
   (SGON2, SGDUMP2, PGON) float in one of the two switch states, and with
   rail nodesets every point with the ladder legs at the dump bus stepped
   gmin at slow_hot (20 fallbacks in the dnl bench). They were then left to
   the captured start point, and a dnl run at slow_hot needed no fallback
   at any measured point. But the start point is taken at code 0, so at
   codes with a leg's or a branch's line high those nodesets were far from
   the rail that then drives the node: in the clean-clone CI run of 8f88a95
   (stopped after 30 minutes) the dnl bench's mismatch samples at tt failed
   every fallback, transient operating point included, at code 1023 and
   other high codes, and each sample ran for more than 20 minutes. The
   branch's SGON2 and SGDUMP2, which the OFF switch joins to SGON and SGDUMP
   in normal operation, again follow their switch line as those do. The
   leg's PGON and SGDUMP2 take their rail while the leg's line is high and
   the start point while it is low (scripts/nodesets.py, HALF_DRIVEN_NETS).
   With that, signoff sim runs of the dnl bench on the working tree solved
   both mismatch samples at tt without a fallback, and slow_hot without a
   fallback at any point.

5. The wake-up. The wake-up is set by VBC and by VBN. As VBC rises and the
   branches start, the unit drains of about 370 VBN-gated devices rise from
   VSS, and the gate charge that they give up lifts VBN by some tens of mV,
   so the full-scale current overshoots by up to 44 % and settles with the
   reference loop's time constant of about 1 us. The follower's tail was
   doubled to 10 uA (wake_bias 7.2 us to 8.7 us). Four timer settings were
   run at the corners:

   - timers charged from VBP (0.6 uA, 1 pF and 2 pF): EN-rising wake 9.6 us
     at tt and 10.3 us at slow, v(IREF) 1.58 V at slow;
   - VBN-gated sinks of 2 um (1 pF and 2 pF): the return was released before
     NODE had settled, and 1.09 uA was sourced at tt;
   - 1 um sinks (1 pF and 2 pF): sourcing at most 25 nA, but the wake at
     code 0 after VDDD's arrival took 12.3 us at fast;
   - 1.5 um sinks with 1.4 pF for the return: 1.08 uA sourced at tt;
   - 1 um VBN-gated sinks again, with OK_B slowed (item 3): 910 nA sourced
     and v(IREF) 1.52 V at slow, because the VBN-gated sinks run fastest
     there;
   - sinks mirrored from the VBP leg (0.6 uA at every corner), 1 pF and
     2 pF: sourcing at most 25 nA and v(IREF) at most 1.49 V at tt, slow_hot
     and fast, but the wake at code 0 after VDDD's arrival takes 10.7 us to
     11.3 us and the EN-rising wake more than 13 us, because the output
     is still settling when the bench's window closes.

   The last is built, because it keeps the output from sourcing at every
   corner run. The sourcing limit and the wake-up limit pull the
   return's timer in opposite directions across the corners, because a
   timer runs on a current whose spread over the corners is about 1.7 to 1,
   while NODE's settling does not follow it. A release of the return that
   waits for NODE to settle, rather than a fixed time, is the next step.

6. The IREF-late bench at slow stopped with "timestep too small" at 1.6 us,
   while VDD ramped with no reference current and the reference node
   floated. Neither a 1 TOhm shunt at every node, 1 nA of leakage in the
   absent reference nor a 5 ns largest step helped. gmin at 1e-10 S (at most
   0.3 nA a junction) and trapezoidal integration both ran through, and the
   bench now sets gmin, with the 1 nA of leakage kept.

7. Recovery after the reference drops out. In power_iref, IREF leaves for
   6 us and comes back at 45 us with code 1023 held and EN high. 12 us to
   13 us later the output still reads 107.6 uA at tt and 111.8 uA at fast
   instead of 102.2 uA, and the wake-up from a power-up into OFF (EN rising
   at 25 us) took 10.8 us at tt, 11.6 us at slow_hot and more than the
   13 us window at fast, against 10 us. These come from signoff sim runs of
   power_iref at each corner on the working tree with the built timers. The
   cause of the slow recovery after a dropout was not found; it is printed
   (wake_iref_us) and judged by no row yet.

8. Whole-IP transients at slow. In the clean-clone CI run of 8f88a95 the
   function bench at slow was still running after 28 minutes, while tt,
   slow_hot and fast had finished in about 7. ngspice's rusage over the
   first 4 us of that bench showed the same iterations and time points at
   slow and at tt (1969 and 1679 iterations, 501 and 462 accepted points),
   but 89 s of factoring at slow against 3.4 s at tt: at -40 C the
   power-down logic's nearly idle nodes leave small pivots, and Sparse 1.3
   reorders and fills in. With KLU as the linear solver the same 4 us took
   20 s instead of 120 s. The whole-IP transient benches (function,
   settling, supply and the three power benches) now run with KLU. The
   power benches at slow then gave every printed figure to the last digit
   of the Sparse runs (power_en, power_iref and power_vddd at slow), in 131
   s to 223 s instead of 14 to 19 minutes.

9. Codes written during the wake-up. The function bench's first code-0
   window ended at 17 us, within the wake-up that follows VDDD's arrival
   (item 5), so code 0 read 82.8 nA there at tt and ladder_bit_weights,
   taken against that window, read 0.81 LSB (limit 0.5 LSB). The
   function, settling and supply benches now hold RST_N low until 24 us and
   write their first code at 25 us, more than 5 us after the slowest
   wake-up that the power benches gave, and the datasheet asks the same of
   a user.

10. Operating points at slow and slow_hot after the nodeset repair. The
    clean-clone CI run of 70158d3, with the branch's SGON2 and SGDUMP2 again
    following their switch line (item 4), gave no value for compliance at
    slow and slow_hot and for phase_margin at slow_hot: their first
    operating point failed every fallback. SGON2 floats near VDD while its
    line is low, under the leakage of MPAGON, so a nodeset at VSS there
    was wrong. It now takes VDD while its line is high and the start point
    while it is low, and SGDUMP2, driven to VDD at code 0, keeps the start
    point's value. signoff sim runs on the working tree then solved
    stability at slow and slow_hot and the dnl bench at tt (two samples)
    and slow_hot without a fallback. The compliance bench at slow still
    found no zero-scale point at reltol 1e-5 from its own start point, in
    any fallback. KLU, which mended the transients (item 8), cannot take
    the elements that nodesets add to the matrix. Sparse with a pivot ratio
    of 1e-2 instead of its default 1e-3 solved every point of compliance at
    slow without a fallback, and a ratio of 0.1 did not, so the bench runs
    at 1e-2.

11. Records that found no operating point. After item 10, the record
    dr4_pin_sweep (``make dr4``, runs/runs.toml, commit 78919c0) found no
    start point at slow in any fallback, with the start point solved at
    reltol 1e-4 and Sparse's pivot ratio at 1e-2 as in the compliance
    bench, and crossings_compliance (``make crossings``, 9b1fa71) found no
    operating point at ss_bcs. Both ran at b45e436, with the branch's series
    nodes at their rails. CI's compliance bench, with the drawn cells
    extracted, solved every corner at 9b1fa71. The cause of the two
    failures was not found in this issue; their records keep them, and
    signoff/pending lists them.

12. The planted fault vcp_leg_switch (MBS left out of out_stage) is not
    caught. In the clean-clone CI run of 9b1fa71 its build failed: the
    core's start point from zero (``make nodesets``) found no operating
    point in any fallback with the fault applied, and a build that fails is
    no catch. ``make netlists nodesets`` on a patched clone failed the same
    way with the nodesets of 9b1fa71 and of bf6b917. It stays in as a listed
    miss in signoff/pending until a start point reaches the faulty core.
