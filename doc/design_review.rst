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
     - First cut: a = 0.81, tap chain 3.5 um wide. Now a = 0.76 with the
       window leaning toward ss and a chain 10.5 um wide (see R19 below).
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
     - ``function`` bench at every corner. The planted fault
       ``tests/faults/loop_load_mirror.patch`` leaves the macro mistuned, and
       the trim bench, the shortest that sees it, fails at all five corners.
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
     - ``offset`` row on 20 samples, which prints sigma beside the worst, and
       ``make offset-200`` (``doc/offset_200.md``).
   * - Triode linearity is worst at ff_cold, where the trim saturates at
       code 15 and Vgst is smallest.
     - serious
     - The units sit in deep n-well pockets, which lowers Vt and raises Vgst
       at the same vtune, with each resistor's body on its own midpoint (R22).
       Splitting units into more cells in series does not help, since a
       series string of equal cells is one longer channel.
     - ``im3`` bench at every corner, which prints the product after each
       section.
   * - A channel step pulls vtune down, five pins at once to about 1 V.
     - minor
     - Reservoir on vtune (16 pF since commit a74a6da, 12 pF before),
       break-before-make gate switches.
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
     - Fixed by the 45 mV replica drop of R11 and R17 below. The drift left is
       the tap chain's own.
     - ``trim`` bench, unit against replica at 0, 27 and 85 C.
   * - Broken at the CMFB input, the common-mode loop reads 180 degrees at DC
       because the section closes a second, positive common-mode path through
       the amplifier's tail.
     - minor
     - Loops are broken at the amplifier outputs with the CM sense on the
       load side, where every path passes.
     - ``stability`` bench.

Review of the first cut
-----------------------

The first cut was run at its corners and at crossings outside CI, and the
revised plan was read again. Figures name the bench, corner and commit of
the run that made them. Each fix is in the design now.

.. list-table::
   :header-rows: 1
   :widths: 28 9 38 25

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R11. The loop matches the replica's drop over its current, the filter
       uses its units' small-signal resistance. With 150 mV across the
       replica a unit read 1.1 to 10.6 % below it, most at code 15.
     - serious
     - Most of the gap came from the replica's joint, which sits below the
       middle of its ends because the lower cell has forward body bias. The
       servo holds the joint at vcm, so the replica's Vgst is low. Held this
       way, a linear and a square term cancel near 45 mV, so the replica
       carries 30 uA for 45 mV at code 6 (``doc/notes/replica-tracking.md``).
       Worst unit against replica 0.72 % (trim bench, five corners, loop
       commit cc68b8e).
     - ``trim`` bench: unit against replica at the chosen code and codes 0
       and 15, at 0, 27 and 85 C, with the predicted residual beside the
       error at 27 C.
   * - R12. Linear interpolation of dB over 40 points a decade reads the
       cutoff up to 0.3 % low.
     - serious
     - The crossing is taken from a cubic spline of dB against log
       frequency.
     - ``tests/test_measure.py``: sixth-order Butterworth at 40 points a
       decade, three offsets of the grid, read within 0.05 %.
   * - R13. 40 to 43 dB of open-loop gain into the 750 ohm section load cost
       up to 0.5 dB of passband gain, -1.12 dB at ff_hot.
     - serious
     - Input pairs at L = 1 um, wide drivers, fixed loads at L = 3 um and
       more current in the output stage (``doc/notes/amp-gain-ff-hot.md``).
       Lowest gain 48.2 dB (biquad_q071, ff_hot, trim code 0, stability
       bench at amp commit c80de73).
     - ``stability`` bench prints each section's open-loop gain into its load
       and its gain error at code 10.
   * - R14. A 300 ohm nulling resistor put the Miller zero near 0.55 GHz,
       under a 0.8 to 1.1 GHz crossover, 42.4 deg at ss_cold.
     - serious
     - Less first-stage current into a larger Miller capacitor, so the loop
       crosses at 0.19 to 0.45 GHz, and the zero on the output pole
       (``doc/notes/pm-diff-ss-cold.md``).
     - ``stability`` bench: zero, its parts, crossover and margin of each
       amplifier at codes 5 and 10, trim codes 0 and 15.
   * - R15. No schematic carried wire loads.
     - serious
     - Plain capacitors as estimated wire loads in fd_amp_lite, tuning_loop
       and bias, and at section level in biquad_q071 and biquad_q052, scaled
       from the extraction of biquad_q193. Every block is now drawn and its
       schematic carries none, since its extraction takes their place, and
       the top-level routes' loads come from the assembly's extraction.
     - Every bench, on the loaded schematics and the extraction.
   * - R16. The stability bench edited a schematic copy of fd_amp, which the
       drawn section no longer uses.
     - serious
     - The bench splits the output nets inside the flat extraction: every
       MOSFET on the output but the triode cells, and the Miller capacitors,
       go to the driver side. The zero is read from the extracted driver
       fingers and nulling resistor.
     - ``stability`` bench at every corner on the extraction.
   * - R17. The 1 % tracking rule sets the drop at code 15, not over a
       50 to 75 mV window.
     - serious
     - As R11. The drop is 45 mV at code 6 and at most 68 mV (ss, code 15,
       85 C).
     - As R11.
   * - R18. A midpoint or section common mode dV above vcm moves the units'
       Vgst by about 1.2 dV.
     - serious
     - Servo and loop pairs with lvt loads, so both keep their gain at 85 C.
       Joint within 0.1 mV of vcm nominal and 0.79 mV on mismatch samples
       (loop commit cc68b8e). Larger CMFB pair and mirror for the section
       common modes (``doc/notes/cmfb-offset-mismatch.md``).
     - ``trim`` bench prints the joint and every section's common mode
       against vcm, on the mismatch samples too.
   * - R19. Mismatch at 2.3 sigma, drift understated, window narrower than
       the spread.
     - serious
     - a = 0.76 and capacitors 0.95455 of the first cut, so the window leans
       toward ss. The unit cell stays at W/L = 1.4/0.75, because ss_hot keeps
       only 15 to 25 mV of headroom above its row.
     - ``trim`` bench and ``f3db_trimmed_mismatch`` at every corner; the
       crossings (``doc/crossings.md``).
   * - R20. A smaller drop slows the loop's recovery from a channel step.
     - moderate
     - 12 pF reservoir kept then, loop output stage at 20 uA, 6 pF bootstrap
       from sel to return. Dip 72 to 79 mV (function bench, tt and ff_hot,
       loop commit 12d0d34). The reservoir is 16 pF since commit a74a6da,
       for the loop's margin at a crossing (``doc/notes/crossing-margins.md``).
     - ``function`` bench prints the dip and measures the tones after the
       switch.
   * - R21. The body pocket was left undecided.
     - minor
     - Every cell, the replica's included, has its body on its resistor's
       own midpoint, in a p-well pocket of its own.
     - LVS of biquad_q193, whose schematic ties every cell's body to its
       midpoint.
   * - R22. With every body at vcm, IM3 builds up in every section, -42.5 dBc
       at ff_hot.
     - serious
     - Body on the resistor's midpoint. Each pocket's junction to the deep
       n-well (38.7 fF as drawn) is an estimated capacitor at the macro level,
       because Magic extracts no such junction and the kit's pw2dn diode
       stalls the transient.
     - ``im3`` bench at every corner.

Review of the start-up guard
----------------------------

Both amplifiers had a second DC state with their outputs at vdd
(``doc/notes/fd-amp-lite-latch.md``). The guard that removes it, a detector on
the CM sense node that turns the fixed first-stage loads off, was read by one
reviewer who saw only the specification, the plan and the two amplifier
netlists, and who ran the schematic macro from a forced state with every
section output and amplifier input at 1.55 V.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Fix
     - Covering run
   * - R23. With 100 kohm before the fixed loads of fd_amp_lite, biquad_q052
       cycles between 0 V and vdd with a 2.4 us period after the guard fires,
       at ss and 1.62 V, 0 C (codes 5 and 7) and 27 C (code 5). The CMFB
       output winds up to 1.21 V while the fixed loads come back, and C2 lifts
       the amplifier inputs into the starved region again.
     - serious
     - 250 kohm in fd_amp_lite. From the forced state 13 cases then settle at
       0.498 to 0.500 V (ss 0 C codes 5 to 10 and trim 15, ss 27 C codes 5, 7
       and 9, ss 85 C, tt, ff 0 C and 85 C). Noise at tt moved from 112.04 to
       112.02 uV and the CM crossover of biquad_q052 by less than 0.1 MHz.
       Drawn, biquad_q052 cycled again at ss_cold from power-up with 250
       kohm, and the filter is 357 kohm since
       (``doc/notes/q052-startup-cycle-drawn.md``).
     - The forced-state transient at ss 0 C and 27 C, codes 5 and 7, and the
       ``function`` bench, which powers up through a 1 us ramp at every
       corner.
   * - R24. Comment figures did not match simulation: the detector trips at a
       sense voltage of 1.10 to 1.28 V, the rest device sinks 3.8 to 11.4 uA,
       the filter carries 8.7 uA (fd_amp_lite) and 19 uA (fd_amp), and the
       filter does nothing for differential noise.
     - minor
     - Comments corrected in both amplifiers.
     - None beyond the reviewer's runs.

The reviewer found no fault in normal operation. The detector leaks at most
69 pA at vcm (ff 85 C), kill stays below 7 uV with 0.27 V peak on each output,
and 8 power-ups through a 1 us ramp at ss settled in 3.85 to 4.43 us. At ss
every section latches during the ramp and is released only once vtune passes
about 1.2 V, so an event that latches biquad_q052 alone with vtune settled was
not tried (an overload or a supply dip).

Review of the behavioural model
-------------------------------

The model and its fit were read by one reviewer who saw only the
specification, the plan and the plan of the model, with the model's sources
and its bench, and who worked each case in a nodal model of the three
sections of its own. The reviewer ran no ngspice. The model bench figures
below are the model's f-3dB against the transistors' at codes 5 to 10 at the
transistors' trim code.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Fix, or reason for none
     - Covering run
   * - R25. The model is refitted from the same cells as the transistors, so a
       planted fault inside a fitted block moves both. Of the slips that the
       block runs cannot see, a ch4 gate inverted in the first section moves
       the transistors by at most 4.5 % and would not be caught.
     - moderate
     - The planted fault is a channel switch wired to the wrong pin in
       biquad_q071 and its copy biquad_q052, which moves the transistors'
       cutoff at code 6 by about 8 % and leaves every block run as it was
       (``doc/notes/model-fault.md``).
     - The [[fault]] ``tests/faults/channel_pin.patch``, which reruns the
       model bench at tt in CI.
   * - R26. The model's loop has no ceiling on vtune and the spread record
       did not read the headroom. At ss, 1.62 V, 85 C, code 0 the loop keeps
       only about 206 mV, and each 10 mV that the real loop falls short costs
       about 2.5 % of cutoff.
     - moderate
     - The spread record reads the model's vtune of every part at 0, 27 and
       85 C and counts the parts within 200 mV of a rail. The codes that the
       block runs left out of the tap line are listed there. No ceiling was
       added to the model, because the binding row tune_headroom is judged on
       the transistors.
     - ``make spread`` (``doc/trim_spread.md``, its headroom section).
   * - R27. Where the trim saturates (codes 0 and 15) the model's own error
       goes into the spread record unchanged, and two trims that choose one
       code prove little.
     - moderate
     - The model bench prints the untrimmed difference at codes 5, 8 and 10
       and the model's own trim code beside the transistors', and the
       datasheet carries the model bench's difference at every corner beside
       the spread record.
     - ``model`` bench at every corner in CI.
   * - R28. 200 uniform draws never reach the corners of the box, and the
       parabolas have no cross terms. A share within a limit says nothing
       outside the assumed law.
     - moderate
     - The record adds the eight corners of the box at each supply and states
       the law and the confidence of each share. The transistor corners of
       the specification (ss_hot, ff_cold) remain the judged figures, and the
       datasheet sets the box corners beside them.
     - ``make spread``; ``trim`` bench at every corner in CI.
   * - R29. The model is linear, noiseless and static, so it can carry no
       linearity, noise or switching record.
     - moderate
     - None in the model. The datasheet states that every linearity, noise,
       start-up and switching figure comes from the transistors, and that the
       model serves the cutoff and the trim only.
     - None.
   * - R30. With the gates off, the capacitance run misses 147 to 174 fF of
       channel capacitance per resistor. As a uniform RC line that is C/2 at
       each end and -C/6 across, and leaving it out reads f-3dB 0.3 to 0.6 %
       low.
     - minor
     - The gate sweep reads each unit's gate capacitance at 1.3 V and 10 MHz
       (15.5 fF at tt), and every resistor of the section model carries cg/2
       of each unit at either end and -cg/6 across.
     - ``model`` bench at every corner in CI.
   * - R31. The replica-to-unit difference is indexed by the trim code and
       loses its dependence on the sheet resistance. A low-sheet part at code
       15 reads about 0.5 % low.
     - minor
     - None. The loop's line and its difference are fitted at each corner of
       the model bench, and the spread interpolates them along the process
       axis only.
     - None.
   * - R32. A same-side coupling from an amplifier input to its own output
       acts as a negative C2 in the differential half circuit but was lumped
       to ground.
     - minor
     - C2 is now the cross coupling less the same-side one. In the extracted
       biquad_q193 the same-side coupling is about 16 fF beyond the
       amplifier's own (model bench capacitance run at tt), and none in the
       schematic sections.
     - ``tests/test_fit.py`` and the ``model`` bench.

The reviewer found the single-pole amplifier with its output resistance
fitted at 10 MHz good to -0.62 to +0.08 % of f-3dB in its own nodal model,
the schematic amplifier fair for the drawn first section (a 10 % slower
amplifier moves f-3dB by -0.17 %), and the parabola of the loop difference
good to 0.04 % where a code is left out.

Review of the second-release plan
---------------------------------

The plan for the second release adds two parts: the cutoff held over
temperature by a temperature-dependent share of the tap current, and every
block drawn and the macro assembled. One reviewer read it with the
specification and the release's circuits, records and check configuration,
and worked each case by reading and arithmetic. No circuit was simulated. The
entries below give each finding with what the design now carries and the run
that covers it. The share, every drawn block and the assembly are built.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Fix, or reason for none
     - Covering run
   * - R33. Both planted circuit faults stop being caught once the blocks
       that they touch are drawn. ``tests/faults/loop_load_mirror.patch``
       widens a load device of the loop amplifier in the tuning loop, and
       ``tests/faults/channel_pin.patch`` moves unit 7's switch to ch0 in
       biquad_q071 and biquad_q052. The faulted copy keeps the GDS drawn
       from the clean schematics, so LVS fails on the width or the gate net,
       the extraction loses the schematic's net names and the bench stops.
       A crash is no catch, so the fault check would fail on every run, as it
       did once for the release's first model fault.
     - serious
     - Every layout script takes each device's W, L, finger count and nets
       from the block's schematic (``layout/drawing.py`` reads the
       subcircuits, and fd_amp and fd_amp_lite carry their finger counts as
       nf, and so does the tuning loop). Both circuit faults carry ``build =
       "make extracted PYTHON_EXE=python3"``, so each faulted copy redraws
       and re-extracts every block. The channel pin fault first stopped the
       redraw, since no device of the faulted sections used ch1 any more; a
       port without devices now gets a trunk of its own
       (``doc/notes/fault-port-without-devices.md``). The loop fault's patch
       was written again against the loop's netlist with finger counts, and
       its faulted copy redraws the loop with the wider load.
     - The fault check of ``signoff/tatrim.toml`` in the CI run that the
       README names (commit 221f588), with every block listed as drawn:
       channel_pin caught by model_agreement, 7.69 % at tt;
       loop_load_mirror caught by f3db_trimmed, 23.0 to 237.7 % at all five
       corners.
   * - R34. The assembly's LVS cannot pass with estimates in the top-level
       schematic. ``circuits/tatrim.sp`` holds 18 pocket-junction estimates
       of 38.7 fF, and the tuning loop holds one on replica_mid, which is no
       port. LVS of the assembly fails on the ideal capacitors, and the drawn
       loop either fails its own LVS or drops the replica's junction from
       every bench.
     - serious
     - The assembly's LVS reads a copy of ``circuits/tatrim.sp`` without the
       estimates, written by make and held to the original by a test.
       replica_mid becomes a port of tuning_loop, so that its estimate moves
       up to ``circuits/tatrim.sp`` (net loop_mid, 43 fF). The copy is
       ``build/netlists/tatrim.sp`` from ``tools/lvs_schematic.py``, which
       drops every capacitor line, held to the original by
       ``tests/test_lvs_schematic.py``. The route estimates that the
       assembly's extraction gives back sit beside the pocket estimates and
       are dropped the same way. The whole macro's own row reads the merged
       extraction with the pocket estimates appended.
     - LVS of the assembly (1292 devices, 18 ports) and of the drawn tuning
       loop (245 devices) in the CI run of 221f588.
   * - R35. CI grows past its 30 minutes once every block is extracted finger
       by finger. The release spent 1,106 s on the specification check and
       232 s on faults for ``signoff/tatrim.toml`` on 8 cores, about 8,400 s
       of job time, 4,733 s of it in function, p1db, im3 and restart. The
       extraction of biquad_q193 holds 911 MOSFETs against 193 in its
       schematic, and drawn the same way the macro goes from 1,471 to about
       2,500, which puts the check at about 32 to 37 minutes before the
       leaf and assembly configurations are added.
     - serious
     - ``make extracted`` merges each extraction's parallel fingers into one
       instance with m and mult (``tatrim/extraction.py``, 14 tests), which
       signoff reads through each section's own-extraction key: biquad_q193
       goes from 1,034 instances to 221, biquad_q071 from 697 to 230 and
       biquad_q052 from 705 to 230. On biquad_q193 alone the merge halved the
       trim, stability and function runs at tt with the same figures
       (``doc/notes/bench-run-time.md``). One function run at ss_cold with
       all three sections extracted and merged took 192 s on one core,
       beside seven other runs, and 246 s with the loop extracted too,
       beside two other runs. The loop goes from 567 instances to 164. The
       block and assembly configurations run one job each beside the
       macro's configuration in ``.ci/run``. No transient was shortened and
       no row moved. ``.ci/run`` prints its wall time.
     - The CI run that the README names: 14 min 00 s for the whole of
       ``bash .ci/run`` on 8 cores (commit 221f588), of which the
       specification check of ``signoff/tatrim.toml`` took 660 s and its
       faults 128 s.
   * - R36. The area budget of 0.5 mm2 does not hold at the release's
       density. biquad_q193 is 0.203 mm2 with 35,600 um2 of MIM and
       7,430 um2 of gate. The blocks still to draw hold about 98,500 um2 of
       MIM, gate and chain poly, so the macro reaches about 0.67 mm2 at the
       same density, and about 0.56 mm2 with every new MIM over devices. The
       share's R_x alone is about 2 Mohm at 0.4 uA, some 6,500 squares.
     - minor
     - The macro is budgeted at 0.6 mm2 and every new block is drawn denser
       than biquad_q193: biquad_q071 and biquad_q052 place their MIM grids
       partly over the device rows. The share runs at 1 uA through seven
       followers onto an R_x of 2.85 x 912 um and is mirrored 16:1 into the
       tap. The loop was first drawn at 862.5 x 214.5 um (185,000 um2),
       which put the assembly at 0.671 mm2 in every arrangement tried
       (``doc/notes/macro-area-budget.md``). It was drawn again at 841.7 x
       138.2 um with narrower bus spacing, the tap lines over the chain's
       bodies and the replica pocket beside an amplifier row. The budget is
       a goal of ``signoff/macro.toml``.
     - Areas from the signoff runs in the CI run of 221f588: biquad_q193
       201,761 um2, biquad_q071 80,473 um2, biquad_q052 83,290 um2,
       tuning_loop 116,334 um2, bias 628 um2, and the assembled tatrim
       913.9 x 655.6 um, 599,123 um2, under 0.6 mm2 by 877 um2.
   * - R37. The plan's section on the cutoff held over temperature had wrong
       figures at ff_cold, for the share and for its residual. Its draft put
       ff_cold at +4.0 % at 27 C, from an older commit, where the release's
       trim bench reads a scale of 1.366 against code 15's reach, +6.6 % at
       27 C. Cancelling the drift alone then leaves about 7 %, so the stretch
       row rests on the narrowed spread, which holds (1.692 to about 1.62
       against the window's 1.592). The kit's pnp gives -2350 ppm/K, so q is
       about 0.18 and not 0.15, and the spread of q with the junction's
       curvature leaves 0.3 to 0.9 % of drift at 85 C, not 0.1 to 0.3 %.
     - minor
     - The share is 0.174 of the tap current at tt (model bench), and the
       window was centred again on the spread that remains (base 0.745 R0,
       nominal code 7), once more after the sections were drawn (the
       capacitor scale 0.9786 lower), and the base became 0.75 R0 when the
       chain was drawn from unit segments (R40). The binding rows won where they pulled
       apart from the stretch row: the share was not raised beyond the
       kit's figure.
     - The trim bench in the CI run that the README names: the bench prints the share's current at 0, 27
       and 85 C (0.432 uA at 27 C at tt) and the drift from 27 C at every
       corner (-2.01 % at ss_hot, within 0.31 % elsewhere). f3db_trimmed_tight
       is met at every corner (2.96 % at worst, ff_cold), tune_headroom at
       ss_hot reads 210.0 mV and im3 at ff_cold -46.5 dBc. The crossings, the
       spread and the IM3 tone record are summed up in the datasheet.
   * - R38. Drawn, the lite sections' common-mode loop lost its margin at
       one crossing of the ranges: ss transistors with low resistors and
       capacitors, 0 C and 1.62 V (``make crossings`` on commit 1a104da).
       biquad_q052 read 29.1 deg and biquad_q071 32.4 deg against 45 deg,
       where the five corners read 51.3 deg or more. The first stage's tail
       sits 0.36 V below vdd there, near the edge of saturation.
     - serious
     - The CMFB zero resistor of fd_amp_lite goes from 4.7 to 7.0 kohm
       (``doc/notes/pm-cmfb-lite-crossing.md``). Variants of the zero network,
       the CMFB mirror and the sense bypass were run at that crossing and at
       the five corners; 7.0 kohm raised the crossing to 45.3 deg and the
       worst of the five corners from 51.3 to 54.7 deg, and left every other
       crossing at 54.9 deg or more. More headroom for the tail was not
       tried.
     - ``make crossings`` and the stability bench at every corner in the CI
       run that the README names: pm_cmfb 54.7 deg at worst (ss_cold).
       ``make crossings`` on commit 221f588, every block drawn: 45.3 deg
       at x_ss_lorc_cold_lv, 54.8 deg or more at the other six.
   * - R39. Drawn, the replica servo lost most of its margin. With the
       loop extracted the servo read 48.5 deg at tt and 45.4 deg at ff_cold
       against 45 deg. xsink's 0.26 mS put the Miller capacitor's zero at
       4 MHz in the right half plane, which cost about 15 deg at the 1.1 MHz
       crossover already in the schematic, and the 800 um rows added 425 fF
       on servo_diode, 171 fF of it to sink_gate.
     - serious
     - A 5 kohm res_high_po (xrzero) in series with xccomp moves the zero
       into the left half plane (``doc/notes/servo-miller-zero.md``). The
       tune loop, not the servo, now sets pm_tune at every corner.
     - The stability bench in the CI run of 221f588: servo 59.1 to 73.8 deg,
       pm_tune 51.9 deg at worst (ff_cold).
   * - R40. The tap chain drawn from the schematic's two long base segments
       and fifteen short steps could not be matched, since the base was 24.8
       steps once the contact heads were counted.
     - minor
     - The chain is 40 identical segments of 10.5 x 18.25 um, 25 below tap
       0, so every tap is exactly 25 + k segments and the trim's tap base is
       0.75. The heads are now about 5 % of every tap rather than the plan's
       2 %. They are the same fraction at every tap, so R(k) keeps its law,
       and the chain's simulated temperature coefficient falls by about
       26 ppm/K, which the trim benches include
       (``doc/notes/chain-unit-segments.md``).
     - The loop's own row replica_ratio, 0.34 % at tt, and its planted
       fault, caught at 1.40 %, in the CI run of 221f588; f3db_trimmed at
       every corner in the same run.

Review of the self-trim plan
----------------------------

The self-trim adds an on-chip tone, a phase detector, a transistor interface
and a synthesised controller, so that the macro trims itself without a
tester. One reviewer read the plan with the specification and worked each
case by reading and arithmetic. The entries below give each finding with
what the design now carries and the run that covers it. The four blocks are
built on transistors and RTL and sit in the macro's schematic. None of them
is drawn yet.

.. list-table::
   :header-rows: 1

   * - Finding
     - Severity
     - Fix, or reason for none
     - Covering run
   * - R41. A successive approximation of four bits from the MSB never
       tries code 0 and reaches 15 only by keeping the last bit, so four
       decisions cannot tell a saturated search from a good one. ss_cold
       trims correctly at code 0, ss_hot is 2.56 % slow there and ff ends at
       15 with 2.96 %, so cal_err would rise on three or four of the five
       corners on parts that pass.
     - serious
     - A result of 0 or 15 takes a fifth decision at that code with its
       threshold moved outward by the self-trim budget of 4.1 %, and only a
       part beyond it raises cal_err. A threshold at code 15 leads -270 deg
       at channel codes 5 and 6, so those entries demodulate on the
       inverted quadrature LO. At channel code 7 the wanted phase falls in
       the gap that no pair with N of 28 to 36 reaches, and the threshold
       sits 0.22 % inward (``doc/notes/selftrim-high-end-pairs.md``).
     - The logic bench's cases at both ends, saturated and nearly
       saturated, at every channel code (logic_failures 0); cal_err printed
       by the selftrim bench at every corner (CI run of 49455b3: 0 at four corners, 1 at ff_cold on a part within the budget, ``doc/notes/selftrim-err-ff-cold.md``, in signoff/pending).
   * - R42. The tone's sources followed cal_en, not the search, so 0.6 mA
       a side stayed in 50 ohm after cal_done with cal_en high, about 58 mV
       at the output. cal_en falling mid-search left the tree on a trial
       code, and trim_src low kept every trial code from the tree.
     - serious
     - The tone and detector enables are cal_en AND busy, made on
       transistors in cal_interface, and the tone's pins are disconnected
       while not busy. The tree takes the trial code while cal_en and busy
       are both high, whatever trim_src says. cal_en falling aborts the
       search and restores the register from a shadow.
     - The logic bench (abort, trim_src low, clock stopped) and its planted
       fault, an abort that forgets the shadow; interface_bits 0 over
       every selection case; the selftrim bench's offset after cal_done
       with cal_en high (0.06 mV at worst in the CI run of 49455b3).
   * - R43. With N = 32 the decision steps by 2.5 to 3.2 deg near the
       targets, a fixed half-step offset leaves 2.54 % at the low end, and
       the single-code trim carries the code 5 to 10 shape. The worst sum
       was 4.9 %. A code held after a power-up trim still drifts.
     - serious
     - Each entry is a pair (m, N) with N of 28 to 36, generated by
       ``tools/target_table.py`` from the trim bench's AC tables at the five
       corners: the corners' middle of the phase at f-3dB, centred on the
       code 5 to 10 shape, plus half of the trial code's own step. The
       worst trial entry rounds by 0.45 deg. The datasheet states the drift.
       The transistors now read -280.5 to -293.2 deg at tt at codes 5 to 10,
       some 3 to 5 deg beyond the plan's figures, which came from earlier
       circuits, and the table uses the measured phases.
     - selftrim_f3db and selftrim_f3db_tight at every corner
       (0.24 to 2.95 % in the CI run of 49455b3, the code reached equal to the production trim's at every corner); the self-trim over spread on the model in
       ``doc/trim_spread.md`` (600 parts within 5 %, worst 4.34 %).
   * - R44. The plan took 8 s of one core a us of the whole macro, while
       the project's notes measured about 14 s at ss_cold, and a 40 MHz
       clock adds breakpoints.
     - serious
     - The calibration starts from the settled macro (nodeset from a
       transient of the idle macro, cal_en rising at 0.5 us) and stops
       0.9 us after cal_done. The clock is a 40 MHz sine through 50 ohm,
       since a pulse source's corners held the run at breakpoints, and
       the self-trim job is listed first. The 5 us stub at ss_cold took
       138 s (``doc/notes/selftrim-stub-time.md``).
     - ``.ci/run``'s printed wall time (42 min 27 s in the CI run of 49455b3, 36 min 25 s in that of 9039e4c, over the 25 minutes, in signoff/pending; one calibration takes 13 to 17 minutes of one core).
   * - R45. d_cosim holds every controller output at 0 in an operating
       point and at time zero, and unknowns before rst_n drive the
       interface at mid-level.
     - minor
     - The register-or-pins selection is on transistors in cal_interface.
       d_cosim runs only in the selftrim bench, with rst_n low for the first
       0.1 us. Every other bench takes an idle view of the controller whose
       outputs are held low by transistors, with cal_en and trim_src low,
       so the tree takes the pins. The interface bench drives the
       controller's outputs at half the supply with cal_en low and reads
       every output on its rail.
     - Every row of the specification at every corner with the self-trim in
       the macro (SIGNOFF PASS for signoff/tatrim.toml in the CI run of 49455b3); interface_bits 0.
