emeladder datasheet
===================

emeladder is a 10-bit current-sink trim DAC for sensor-conditioning ASICs on
IHP SG13G2. It sinks code x 100 nA, up to 102.3 uA at code 1023, into any node
between 0.8 V and VDD - 0.8 V. It runs from 3.0 V to 3.6 V over -40 C to
125 C and is monotonic without trim. The code is loaded through a 1.2 V update
register, so all ten bits change together.

The three MSBs switch seven equal thermometer branches of 12.8 uA into IOUT.
The seven LSBs steer an R-2R ladder that is fed by an eighth branch of the same
array, and a regulated cascode holds the ladder's output node at its dump bus.
Every MSB carry therefore compares two branches of one common-centroid array,
which is what keeps the carries small without trim.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 54

   * - Port
     - Direction
     - Range
     - Function
   * - VDD
     - supply
     - 3.0 V to 3.6 V
     - analog supply
   * - VDDD
     - supply
     - 1.08 V to 1.32 V
     - logic supply
   * - VSS
     - ground
     - 0 V
     - ground and substrate
   * - IREF
     - input
     - about 1.1 V
     - 10 uA reference current into the DAC
   * - IOUT
     - output
     - 0.8 V to VDD - 0.8 V
     - sinks code x 100 nA
   * - D[9:0]
     - input
     - VDDD logic
     - code, D[9] is the MSB
   * - UPDATE
     - input
     - VDDD logic
     - a rising edge loads D
   * - RST_N
     - input
     - VDDD logic
     - asynchronous reset to code 0, active low
   * - EN
     - input
     - VDDD logic
     - high: the DAC sinks its code; low: power-down, the register keeps
       its code

Using it
--------

Feed IREF with 10 uA from the start of the supply ramp. The reference leg
conducts with VDD absent, so IREF stays below 1.5 V during the supply ramp,
but at slow the release that ends the power-up lifts it above 1.5 V. Hold
RST_N low until both supplies are up. The output then sinks the zero-code
current, at most 50 nA, once the wake-up that follows VDDD's arrival is over
(up to 15 us after the VDDD detector releases OFF, see Power-up, power-down
and EN). The benches of the table below write their first code 25 us after
the start of a 10 us supply ramp.

Set D and give UPDATE a rising edge. D must be stable 25 ns before the edge and
may change at once after it, and UPDATE may run at up to 20 MHz. RST_N must be
released at least 5 ns away from an UPDATE edge. All fourteen switch lines move
together within 5 ns of the edge. A full-scale step settles to 0.5 LSB within
2 us into a 1.5 V node held through 1 kOhm with 5 pF.

Keep the IOUT pin itself between 0.8 V and VDD - 0.8 V. Any resistance between
IOUT and the node that holds it moves the pin by code x 100 nA times that
resistance, and full scale loses accuracy once the pin drops below 0.8 V.

Power-up, power-down and EN
---------------------------

The DAC has one off state, OFF. It is held while EN is low, while VDDD is
below the VDDD detector's trip and while no reference current flows, so you
may bring up VDD, VDDD and IREF in any order. In OFF the output neither sinks
nor sources more than 10 nA at either end of the pin range, the VDD current is
below 1 uA (the two detectors draw about 0.24 uA), and the update register
keeps its code while VDDD is present. Tie EN to VDDD if you do not use it.

The figures come from the clean-clone CI run of commit 9b1fa71, which runs
the benches benches/power_vddd.sp, power_en.sp and power_iref.sp, each a short
transient of the whole IP with msb_array, bias_mirror and power_control
extracted (see the design notes, Power-down mode), at the four corners. The
plot below shows the sequence of power_en at tt.

.. figure:: img/datasheet_power.png

   EN, VDDD, the IOUT pin and the IOUT current through the power_en bench's
   sequence at tt: supplies up in 5 us, code 1023 written at 7 us, EN low
   from 14 us to 30 us with the pin moved to VDD - 0.8 V and back while OFF
   holds, then the wake-up (record datasheet_power). The lowest panel shows
   the current in nA against the standby_leakage limit.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Item
     - tt
     - worst
     - limit
   * - VDDD level at which OFF releases (rising), power_control drawn
     - 0.72 V
     - 0.61 V (fast) to 0.79 V (slow)
     - 0.5 V to 1.0 V
   * - VDD current in OFF, EN low, code 1023 held
     - 0.24 uA
     - 0.29 uA (fast)
     - 1 uA
   * - IOUT in OFF, pin at 0.8 V and VDD - 0.8 V
     - 1.7 nA
     - 4.8 nA (fast)
     - 10 nA
   * - IOUT with VDD up and VDDD absent, IREF on
     - 0.02 nA
     - 1.5 nA (fast)
     - 50 nA
   * - current sourced into IOUT at EN falling and rising, VDDD arriving
       late and IREF arriving, 1 us average
     - 27.7 nA
     - 27.7 nA (tt)
     - 50 nA
   * - wake-up after VDDD arrives, to I(0) within 50 nA
     - 13.3 us
     - 14.6 us (fast), missed
     - 10 us
   * - wake-up at EN rising after a power-up into OFF, to code 1023 within
       0.5 LSB
     - more than 13 us, because the output is still settling when the
       bench's window closes
     - more than 13 us, because the output is still settling when the
       bench's window closes, missed
     - 10 us
   * - peak v(IREF) through every sequence
     - 1.45 V
     - 1.62 V (slow), missed
     - 1.5 V

At the release that ends a power-up with VDD, VDDD and EN rising together,
the output sources current into IOUT, failing the 50 nA limit of
release_sourcing.

The OFF lines move in this order (times at tt, from the design notes'
signoff sim runs of the power benches):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - entering OFF
     - leaving OFF
   * - steering switches and the keep-alive return
     - at once
     - steering with GATE; the return after a second timer, about 4 us
       after GATE
   * - GATE and the holder's G2
     - about 0.1 us after the steering
     - after a first timer, about 2 us after the bias lines
   * - VBP and the array's cascode line (VBC)
     - about 0.2 us after GATE, about 0.3 us in all
     - at once
   * - code 1023 back within 0.5 LSB (wake_up)
     -
     - more than 13 us after EN rises, because the output is still
       settling when the bench's window closes (CI run of 9b1fa71)

Every figure in this section was simulated with IREF at 10 uA only. The
timers run on the reference current, so they stretch as it falls, and the
9 uA to 11 uA range of the ports table was not run for this section.

Characteristics
---------------

The table gives each row of the specification and of the project at the four
sign-off corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, -40 C, wcs resistors),
slow_hot (ss, 3.0 V, 125 C, wcs resistors) and fast (ff, 3.6 V, 125 C, bcs
resistors). Mismatch rows give the worst of their fixed-seed samples at tt, or
at each corner for inl_yield. The MSB segment (msb_array) is simulated from its
extracted layout, the other analog blocks from their schematics, and the
update register as kit cells. inl_yield, inl_stretch and gradient_inl come from
the placement model, model_agreement from the model against 20 drawn copies of
the core, and the logic rows from Icarus and the OpenROAD flow.

.. include:: datasheet_table.rst

wake_up is more than 13 us, because the output is still settling when the
bench's window closes, and the table prints the length of that window.

Accuracy model
--------------

The placement model (emeladder/model.py) places every unit sink and branch
resistor at its centre in layout/placement.csv, the table that draws
msb_array. A branch's current is its 32 units' mean drive error divided by
1 + g R, less g R / (1 + g R) times the error of its resistor pair, where g is
the unit's gm + gmb + gds. The ladder is solved node by node with each
resistor and switch, fed with the feed branch's own current, and the op-amp's
offset enters through the ladder's conductance between NODE and the dump bus.
The unit, resistor and op-amp spreads, the branch and feed currents and the
operating point come from ngspice runs of the drawn cells at the same corner,
and each code gets a draw of the output current noise over 1 Hz to 10 kHz
(1.08 nA rms at tt in the clean-clone CI run of commit 9b1fa71). That noise is
an estimate from a .noise analysis of the bias, the array and the ladder at
full scale, without the op-amp, M_rc and the keep-alive pair. Over 1 Hz to
1 MHz it gives 5.16 nA in that run, against 5.17 nA from a .noise analysis of
the whole core at tt in a work-tree run of commit b3f1c7a, before the netlist
changes since, so the parts left out add little.

Model against transistors
-------------------------

The agreement bench draws 20 copies of the analog core at tt, each with its
own seed, and feeds the model each copy's drawn unit thresholds and mobility
factors and resistor values. The model predicts each copy's op-amp offset
from the values that copy's op-amp devices drew, through slopes from its own
follower runs, so the offset is the model's and not read from the copy's
solution. In the clean-clone CI run of commit 9b1fa71 the worst paired
difference at the seven MSB carries is 0.044 LSB (sample 1) and 0.036 LSB
(sample 2), against 0.15 LSB. Over the 140 carries of each sample the model
reads 0.026 LSB and 0.018 LSB below the transistors on average, with a
spread of 0.008 LSB.

The recorded run sweep_1024 (``make sweep``, commit 43a21a7) solves all 1024
codes of one drawn copy at tt for each of two seeds. The transistors give a
worst |DNL| of 0.170 LSB and 0.261 LSB and a worst |INL| of 0.188 LSB and
0.468 LSB, and the model fed with the same draws agrees within 0.038 LSB in
DNL and 0.032 LSB in INL at every code.

Curves
------

The curves below come from the recorded runs of ``make sweep`` at commit
43a21a7, not run again since, and of ``make plots`` at commit 9b1fa71.

.. figure:: img/sweep_1024.png

   Current, DNL and INL against code for one mismatch draw at tt, on
   transistors and from the model fed with the values that ngspice drew for
   that copy (record sweep_1024).

.. figure:: img/datasheet_compliance.png

   Full-scale current against the IOUT pin voltage at the slow corner
   (record datasheet_compliance).

.. figure:: img/datasheet_settling.png

   Full-scale steps at the slow corner into 1.5 V through 1 kOhm with 5 pF
   (record datasheet_settling).

.. figure:: img/datasheet_stability.png

   Loop gain and phase of the regulated cascode at ladder code 0 with the pin
   at 0.8 V, at the four corners (record datasheet_stability). At slow the
   gain stays within a few dB of 0 dB from about 1 MHz to 7 MHz, so its
   crossover moves far with small changes, and the stability bench judges
   every 0 dB crossing.

.. figure:: img/msb_array_layout.png

   The msb_array layout: the 16 x 16 unit grid with its
   dummy ring, the cascode row above it, and the resistor row below it with
   its width-matched leads and, at its right, the tail bar and its VSS strap.
