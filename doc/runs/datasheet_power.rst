Run datasheet_power
===================

Command: ``make`` target running ``signoff sim signoff/emeladder.toml power_en --corner tt --out build/runs/datasheet_power -j 1``

Commit: 9b1fa71

Result: signoff sim finished.

::

   power_en tt: i_on=0.00010295, fs_ua=102.95, idd_off=-2.3867e-07, standby_ua=0.23867, leak_low=1.7e-09, leak_high=8.5996e-10, leak_low_na=1.7, leak_high_na=0.85996, leak_na=1.7, iref_peak=1.4398, iref_peak_v=1.4398, wa=-2.2562e-08..0.00019124, src_en_fall_na=-0, src_en_rise_na=22.562, sourcing_na=22.562, wake_en_us=12
   row standby_current, met on the schematic: 0.238666 uA (at most 1) at tt
   row standby_leakage, met on the schematic: 1.7 nA (at most 10) at tt
   row release_sourcing_en, met on the schematic: 22.5624 nA (at most 50) at tt
   row standby_iref, met on the schematic: 1.4398 V (at most 1.5) at tt
   Not a sign-off. Schematic of sg13g2_and2_1, sg13g2_o21ai_1, sg13g2_inv_1, sg13g2_or2_1, sg13g2_a21o_1 and 6 more; runs in build/runs/datasheet_power/spec
