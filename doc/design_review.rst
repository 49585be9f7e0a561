Design review of the plan
=========================

This table keeps the failing cases found in the plan before the first circuit
and on a second reading of the plan, together with those that the first cut
met on its own, each with the fix that the design carries and the bench or
run that covers it. Figures named here come from the benches of
``signoff/tatrim.toml`` in the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Noise at code 10 reaches 234 to 290 uV with 2 pF capacitors and the
       sections in rising Q, against 200 uV.
     - serious
     - Sections in falling Q, biquad_q193 first. Capacitors from the noise
       integral in ``design/sections.py``; R = 1.5 kohm at code 10 in every
       section gives C2 = 1.83 pF in the first section.
     - ``noise`` bench, every corner, with each section's share.
   * - Nothing drives the replica's return node. Returned to vss it settles
       with vtune near 0.73 V and every filter unit is off.
     - serious
     - A servo holds the replica midpoint at vcm by sinking the return node.
     - ``trim`` bench prints the midpoint against vcm and one filter
       resistor against the replica at 0, 27 and 85 C.
   * - At the stacked RC corners the trimmed cutoff error sums to about 10 %.
     - serious
     - a = 0.81, tap chain 3.5 um wide in long segments. The error is larger
       than planned (see the temperature drift row below).
     - ``trim`` bench at every corner: error per code, ratios, spread, fit
       residual and saturation flag.
   * - The amplifier's bandwidth error grows with the cutoff, so codes 5 and
       10 sit apart and the ratio spread can trip the trim's refusal.
     - serious
     - Predistortion at 7.5 MHz, refusal threshold 10 %. The first
       amplifier's in-circuit unity-gain frequency is 707 MHz at ss_hot in
       its worst configuration (stability bench), against the 400 MHz floor.
       The trim ratios spread by 0.59 to 0.78 % at the five corners (trim
       bench), against the 10 % refusal.
     - ``trim`` bench (spread), ``stability`` bench (unity-gain frequency
       beside each margin).
   * - Resistors ratioed by width fall in different model bins and drift
       apart by several percent over temperature.
     - serious
     - One triode_res for every resistor and the replica, one cell size.
       Capacitors take up the ratios.
     - ``trim`` bench, filter resistor against replica at 0, 27 and 85 C.
   * - The function and start-up rows pass a mistuned macro.
     - serious
     - The function bench trims first, switches from code 5 to 10 while
       running, and measures 5 and 20 MHz tones. Start-up counts to vtune
       within 5 mV and every section's output common mode within 10 mV, and
       prints nothing when that never happens.
     - ``function`` bench. The planted fault on the loop amplifier is not
       built yet and stands on the pending list.
   * - An 8 us IM3 record is not coherent and reads a linear filter at
       about -13 dBc.
     - serious
     - 3 us of settling, then exactly 5 us on a 1 ns grid, rectangular.
     - ``im3`` bench; unit tests on a linear record (below -100 dBc) and on a
       planted -50 dBc product.
   * - Offset sized at 2.5 sigma fails one seed in five.
     - serious
     - Input pairs of 280 and 120 um2 per device; amplifier input sigma
       0.86 and 1.58 mV in block runs.
     - ``offset`` row on 20 samples, which prints sigma beside the worst.
       The 200-sample run outside CI has not been made.
   * - Triode linearity is worst at ff_cold, where the trim saturates at
       code 15 and Vgst is smallest.
     - serious
     - The units sit in deep n-well pockets with the body at vcm from a
       follower, which lowers Vt and raises Vgst at the same vtune. Splitting
       units into more cells in series does not help, since a series string of
       equal cells is one longer channel. Still short at ff_cold.
     - ``im3`` bench at every corner; the row stands on the pending list.
   * - A channel step pulls vtune down, five pins at once to about 1 V.
     - minor
     - 12 pF reservoir on vtune, break-before-make gate switches.
     - ``function`` bench prints the dip at the switch.
   * - Second reading: where the trim saturates, tuning-loop mismatch is not
       trimmed out and no row sees it.
     - serious
     - The project's own row ``f3db_trimmed_mismatch`` holds the trimmed
       cutoff on fixed-seed mismatch samples at ff_cold and ss_hot.
     - ``trim`` bench with mismatch samples.
   * - Second reading: the contact heads of the tap chain have no
       temperature coefficient in the model, so short segments hide drift.
     - serious
     - Long segments: the heads are at most 1.7 % of any tap (code 15),
       computed from the kit's model expressions for the drawn segments, so
       the untracked part of the drift is below 0.1 % at 85 C.
     - The tap geometry in ``circuits/tuning_loop.sp``; no bench.
   * - The cutoff drifts by more than the tap chain's own coefficient: about
       -5 % from 27 to 85 C at tt, against the -3 % planned.
     - serious
     - Not fixed yet. The replica's 150 mV drop reads 3.3 % below a unit's
       small-signal resistance at 27 C, and that gap moves by 2.4 % from 0 to
       85 C. A smaller drop shrinks it, at the cost of offset.
     - ``trim`` bench, unit against replica at 0, 27 and 85 C.
   * - Broken at the CMFB input, the common-mode loop reads 180 degrees at DC
       because the section closes a second, positive common-mode path through
       the amplifier's tail.
     - minor
     - Loops are broken at the amplifier outputs with the CM sense on the
       load side, where every path passes.
     - ``stability`` bench.
