Design review
=============

The plan was reviewed before any design work, by reviewers who had only the
specification and the plan. Each finding below was worked through a concrete case.
The table keeps the failing case, its severity, the fix and the test or run that
covers it. A run marked pending is not built yet and stands in ``signoff/pending``.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - At VTG 3.5 V, ss, -40 C, VDH 4.75 V the mirror's VB of 1.15 V and a 5 Ohm
       pass device leave VDUT 87 mV low.
     - Misses accuracy_range
     - Wider mirror for VB of at most 1.0 V at 27.3 mA, pass device of at most
       2 Ohm. The block benches give 0.983 V and 1.68 Ohm at ss, -40 C.
     - Row accuracy_range at ss_cold. ``make compliance`` sweeps the largest VTG
       against R at VDH 4.75 V, ss, -40 C and at typical, which holds 3.56 V or
       more at every R from 80 to 160 Ohm (schematic, ``doc/compliance.png``).
   * - 2
     - The first calibration after reset can't settle: CB starts at VDH and MP1
       needs 54 us to turn on within a 40 us M2.
     - Misses the function rows
     - Start frame with M1 and M2 of 200 cycles, regular phases of 100 cycles,
       OTA output current of 7.7 uA or more, MP1 at gm/Id near 10.
     - Rows function_typical, function and accuracy_mismatch from power-up. The
       cycle bench prints each phase's input and its residue.
   * - 3
     - In the first M3 both inputs sit near 0 V, so a positive random offset
       would keep the pass device off.
     - Blocks the function
     - Built-in OTA offset of about -17 mV toward pass-on, removed by
       calibration.
     - Row accuracy_mismatch (16 samples), and ``make findings`` with the net
       offset of each sign. At tt both first drives reach 19.56 mA and VDUT of
       2.5 V by 546 us, since C3 now leaves the start frame precharged.
   * - 4
     - With VDDL absent every cross-coupled shifter half-closes its switch, and
       in a held reset C3 alone holds the pass gate.
     - Damages or blocks the function
     - pomir_supply_ok forces every shifter open below about 1.1 V of VDDL, and
       drive_en, low in reset, pulls the pass gate to VDH.
     - The cycle bench (VDH before VDDL), and ``make findings`` with VDDL before
       VDH and with a held reset. At tt IRTD stays below 0.73 uA until reset is
       released in every order, and stays at 1 nA with the pass gate at 5 V
       through a 300 us held reset.
   * - 5
     - With the whole of IA held on CA (gm times RA near 30) each calibration
       freezes about 200 uV rms at INP.
     - Misses the noise goal in use
     - IA split into a coarse share from VREF1 through RA' and a held trim share
       with gm times RA near 1.2. Calibration loops cross over at 17 and 24 kHz
       (loop_cal at tt).
     - Row noise (.noise, 2.60 mOhm at tt). The model (``make model`` and the
       sign-off bench model) adds what each calibration freezes,
       sigma^2 = S_in(f_u) pi/2 f_u: 83 uV rms at INP from M2 at tt, while M1's
       sample is taken up by the M2 that follows. With it the total is 4.9 mOhm at
       tt and 5.0 mOhm at ss, -40 C (model), above 4 mOhm, so
       ``noise_sampled_term`` stays in ``signoff/pending``.
   * - 6
     - Three minimum diffusions leak 2.7 pA from CA at 105 C, which gm times RA
       of 30 turns into 1.35 mV of droop in 1 ms.
     - Misses droop
     - Trim share near 1.2, CA of 100 pF, no test-mux switch on a hold node.
     - Row droop at 105 C with junction areas on every device and atest at 0 V.
   * - 7
     - atest at 0 V charge-shares CA down by 0.25 V, and a driven node loads the
       OTA.
     - Blocks the production procedure
     - Source followers on the observed nodes, enabled by tmux_en, ahead of the
       gates.
     - ``make tester`` steps through M1, M2 and M3 and reads CA, the OTA output,
       CB and the pass gate at atest, then runs a free frame with the mux off. At
       tt (schematic, cells of b95d4a3) CA of 1.585 V reads 2.864 V, the other
       reads 2.16 to 2.23 V, VDUT stays within 0.52 mV of VTG in both, and the
       gain trim is 1.000299. Each window is the node's range plus its follower
       type's shift over the corners and both temperature ends
       (``make tester-ranges``), and all three corners pass.
   * - 8
     - No current limit: a shorted force_hi draws 0.32 to 0.58 A.
     - Damages the part
     - A replica current limit of 60 to 90 mA in pomir_pass, which holds 74.7 to
       80.0 mA (limit bench).
     - Project rows limit_low, limit_high and pm_limit, and ``make wire-faults``
       with force_hi shorted, the RTD shorted and each sense wire open at the
       three corners (``doc/wire_faults.rst``).
   * - 9
     - The noise and loop_drive operating points leave CA and CB to leakage, so
       the loop saturates and the figures mean nothing.
     - The noise and pm rows measure nothing
     - CA from M1, CB from M2, both pinned through 1 TOhm for M3, and the bench
       fails unless that point regulates within 10 mV.
     - Rows noise, pm_drive, pm_drive_full_scale.
   * - 10
     - CI time was under-counted.
     - Degrades margin
     - Runs recounted, and the time of every whole CI run kept.
     - The CI log's time, recorded in the README.
   * - 11
     - IMEAS is not VTG/(32 R) during M1, M2 and the gaps.
     - Misleads the user's measurement
     - The sequencer raises valid in M3 only.
     - The cycle bench measures 100 us into M3 with valid high. The logic bench
       (row logic_bench) checks on every cycle that valid is high only in a
       settled M3, never while the limit acts and never in step mode; the
       planted fault sequencer_gap, which lets two modes overlap, is caught.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The frame had no gap from M3 to M1, so S3 and SA could overlap for an
       edge and pull the held pass gate toward CA.
     - Heats the RTD during calibration
     - A 2-cycle gap after M3 (M3 of 794 cycles). Every control comes from one
       registered mode, so no two phases overlap.
     - Project rows frame_hold, frame_hold_average, frame_valid and frame_drive (frame bench, through
       the first regular frame at each corner).
   * - R2
     - valid rose with M3 while the drive loop was still slewing.
     - Misleads the user's measurement
     - valid rises 20 cycles into M3, and 80 cycles into the first M3. C3 leaves
       the start frame at the M2 output level.
     - Project row valid_settled (cycle bench, VDUT as valid rises).

Findings on the built circuit
-----------------------------

These findings came from a review of the circuit as built at three corners on the
schematic, and of the plan's additions for protection, start-up and the drawn
mirror. Their runs are recorded in ``doc/wire_faults.rst``, ``doc/startup.rst`` and
``doc/crossings.rst``. Row U came later, from runs of the conditions of use.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - At ss, -40 C, VDH 4.75 V, VTG 3.5 V on 128 Ohm the pass device runs in
       triode, while a replica with its drain at the comparator stays saturated
       and reads 53 to 70 uA against the threshold, so the limit would act at
       full scale.
     - Misses accuracy_range
     - A replica of 1/560 of the pass device with the same gate and source, its
       drain held at the pass drain's voltage by a PMOS follower, so its share
       holds in triode. Three fifths of its current are compared with 75 uA.
     - Row accuracy_range at ss_cold with the limit built (cycle bench, the clamp
       current printed beside it as clamp_na). Project rows limit_low and
       limit_high (limit bench, force_hi at 0 V) and pm_limit (limit_loop bench,
       the loop broken at the clamp output) at every corner.
   * - 13
     - With VDDL first and rst_n released before VDH, the sequencer is already in
       regular frames when VDH rises, so no start frame runs and valid rises on an
       uncalibrated drive.
     - Blocks the function with valid high
     - pomir_supply_ok gives vdh_ok at the VDDL level, which resets the sequencer
       through a two-flop synchroniser, so every arrival of VDH runs the start
       frame.
     - ``make findings`` cases vddl_first, reset_before_vdh and vdh_dip (a dip to
       3.5 V in the first M3), and the detector deck ``tests/cases/vdh_detector.sp``
       run by ``make startup``.
   * - 14
     - A short lasts as long as the fault, with 0.3 to 0.4 W in the pass device and
       the limit current in metal sized for 27 mA.
     - Damages the part
     - The limit raises the flag limit at the VDDL level, project row limit_flag.
       Force and mirror metal are sized for 90 mA. An M3 spent in limit (the
       flag on every cycle after its first 10) is followed by a hiccup of 63
       frames with drive_en low and then a start frame, so a lasting short
       draws the limit for 1 ms in every 64.
     - ``make wire-faults`` records peak and average dissipation. The logic bench
       drives shorts of several lengths and checks that only a whole M3 in limit
       starts a hiccup (7 hiccup and 3 no-hiccup checks, no failure).
   * - 15
     - A source-path difference of 0.5 Ohm between mirror units breaks the 0.2 %
       row, and a capacitance-only extraction can't show it.
     - Misses a named row on silicon while CI passes
     - Every unit returns its source through a strap of the same length, width and
       via count to one star plate. ``make pex`` computes each unit's path from the
       drawn geometry and the kit's sheet and via resistances.
     - ``make pex`` prints the largest path difference (0.071 Ohm) and its ratio
       error (0.05 to 0.064 %). The layout fault mirror_strap_via, caught by LVS.
   * - 16
     - An open sense_hi lets the IA sink pull INP to ground, so the pass device
       turns fully on with valid high.
     - Degrades the function silently
     - 1 kOhm of high-resistance poly from force_hi to sense_hi and from force_lo
       to sense_lo in the top level, so an open sense wire falls back to two-wire
       sensing.
     - ``make wire-faults`` with each sense wire open: IRTD stays at 19.3 to
       19.7 mA and VDUT within 23 mV of VTG (the force wire's drop).
   * - 17
     - One variant of the cycle deck left the pass device off after the first M3.
     - Blocks the function
     - The variant could not be reproduced from any committed tree. An M3
       operating point and transient from the gate at VDH regulate at every
       corner and mismatch sample, so the drive has no stable off state. The start
       frame now gives M1 150 and M2 250 cycles, so M2 at ss, 4.75 V, -40 C
       settles 45.8 us before its end.
     - ``tests/cases/m3_gate_high.sp`` and ``tests/cases/stuck_drive.sp``, run by
       ``make startup``; ``make findings`` cases vdh_ramp_1us and vdh_ramp_1ms.
   * - 18
     - signoff's extraction keeps every finger as a device, so a mirror of 24 + 12
       fingers a unit would break CI's 30 minutes.
     - Breaks CI's time
     - Each unit is drawn as a main device of 4 fingers of 600 um and a cascode of
       2, with 2-finger dummies at the row ends.
     - The cycle bench at tt took 322 s with the extracted mirror against 219 s on
       the schematic, run one after the other. A whole CI run on a clean clone took
       54 minutes, so the 30-minute aim is still missed and stands in
       ``signoff/pending``.
   * - U
     - Reset released while VDH rises (first M3 440 mV off), references through
       100 Ohm (4.97 mV off), references up before VDH (293 mA into VDH).
     - Fails in use
     - The datasheet and README state each condition of use.
     - None, documents only.

Findings on the plan's additions
--------------------------------

With the specification built, the plan gained a noise budget that counts each
calibration's frozen error, a timing of the mode multiplexers through the gaps and
a plan for CI's time. One reviewer, with no part in them, read these additions
without simulating. A fifth row records where the built timing departs from the
plan's gap table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 21
     - Slowing the calibration loops in the held shares or the hold capacitors
       also slows the start frame, whose M2 at ss, -40 C already needs 204 of its
       250 cycles.
     - Misses function and accuracy at ss_cold
     - The sinks were degenerated, and the M2 loop was slowed by a fifth in every
       frame, start frame included, by 10 kOhm under MP1's source, which touches
       no hold node and also cuts MP1's noise. 20 kOhm, which slowed it by a
       third, was not kept because the start frame's margin became too thin.
     - Rows function and accuracy_range at ss_cold. ``make sim CORNER=ss VDH=4.75
       TEMP=-40`` (schematic mirror) before and after: the start frame's M2 came
       within 0.1 mV of its end value 202 cycles into its 250 before, 222 with
       10 kOhm and 236 with 20 kOhm, and cal_b_residue_mv was 0.0016, 0.016 and
       0.066 mV. The README gives the CI run's figures.
   * - 22
     - Degenerated sinks checked at 0.7 V only. In M3 INP sits near 0.57 V at
       ff, 105 C, VTG 3.5 V on 160 Ohm, where the sink leaves saturation.
     - Misses accuracy at ff_hot and high VTG
     - The IA sink's degeneration, main device and cascode are sized at that
       level, with the cascode biased from a share of VREF1 so that it follows the
       sink's drop. The IB sink has no cascode. VREF3 stays at 0.7 V.
     - Row accuracy_range at ff_hot. The cycle bench at ff_hot, VTG 3.5 V on
       160 Ohm gave 2.70 mV with INP at 0.60 V and 7 MOhm of sink output
       resistance. ``make compliance`` after the change holds 3.56 V or more at
       every R at ss, 4.75 V, -40 C, and ``make crossings`` missed 0 of 66
       figures (``doc/crossings.rst``), both from the schematic. An amplifier on
       the IA sink's cascode gate (commit adfd045) now keeps the sink saturated
       there, and the cycle bench gives 0.65 mV at ff_hot, VTG 3.5 V (CI run of
       d0fce7d). Rerun at d0fce7d, with MP1 degenerated, the 250 kHz frame and the
       slew aid, ``make compliance`` holds 3.56 V or more at every R at ss,
       4.75 V, -40 C (3.81 V or more at tt) and ``make crossings`` misses 0 of 66
       figures.
   * - 23
     - Fewer extracted fingers can't bring CI to 30 minutes, because a cycle run
       can't lose its power-up, start frame or read point.
     - Misses CI's 30-minute aim
     - A cycle run was measured part by part (``doc/ci_time.rst``). KLU cut a
       cycle run from 296 s to 211 s with the same figures, and the mirror bench's
       DC sweep, which fell back to gmin stepping at every point, became a slow
       gate ramp, 24 times cheaper. A longer quiet step saved 6 % more but let the
       d_cosim shim stop a frame run on time reversals, so it was dropped.
     - The CI log's time and its per-bench table (``make ci-times``), kept in the
       README. The aim of 30 minutes on this machine is recorded in
       ``signoff/pending`` while it is missed.
   * - gaps
     - Built as the plan's gap table has it, with the resistor tops moving in the
       last cycle of the gaps before and after M3, the sense switches kick
       sense_hi by 30 to 40 mV while C3 holds the drive.
     - Misses frame_hold (40.1 mV at tt)
     - Every multiplexer node keeps one switch closed through every gap, with a
       control of its own (ref3) for INN's VREF3 switch, and the resistor tops move
       at the edges where S3 closes and opens.
     - Project row frame_hold at every corner. The logic bench checks on every
       cycle that RA's top, RB's top and INN each have exactly one switch closed.
       The kicks remain at the S3 edges, outside the hold and with valid low:
       40.1 and 30.5 mV for about 2.5 ns at tt in the frame plot of ``make
       plots`` (``doc/design_failures.rst``).

Findings on the clock and the start frame
-----------------------------------------

The plan's clock dropped to 250 kHz and its start frame gained a slew aid. A
reviewer with no part in those changes worked the cases below through them. Row 28
came later, from a run of the first M3 on 80 Ohm.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - A start-frame M2 of 15 cycles at ss, -40 C, 4.75 V. CB starts at VDH with
       MP1 off, and the OTA gives about 1.9 uA into CB, C3 and the pass gate, so
       MP1 conducts only after about 110 us.
     - Blocks the function at ss_cold after every reset, hiccup and VDH dip
     - A slew aid in the OTA's output (``cells/pomir_start_aid.spice``) that acts
       only outside a window of about -14 to +46 mV of INP - INN. M1 of 25 and M2
       of 30 cycles, each at least 1.3 times its slowest settling to 0.1 mV.
       Three attempts at the aid did not bring the phases to 20 cycles, so they
       are sized from the settling (``doc/startup.rst``).
     - Rows function and accuracy_range at ss_cold. The cycle bench prints the
       residue of the start frame's M1 and M2 (cal_a_residue_mv and
       cal_b_residue_mv). ``make findings`` case vdh_dip at tt: a VDH dip to 3.5 V
       in the first M3 runs the start frame again.
   * - 25
     - A degeneration under MP1 that the start frame bypasses changes the current
       that the same held CB gives, so INN moves by about 125 mV when it opens.
     - Blocks the function, or corrupts the trim
     - No bias or degeneration changes between frames. The aid's push half acts in
       every M1 and its pull half only in the start frame's M2, and both are silent
       near balance. MP1 stays on 10 kOhm in every frame.
     - Rows frame_hold and function at every corner. ``make tester`` passes at tt,
       ss_cold and ff_hot with the aid.
   * - 26
     - At 250 kHz a simulated microsecond costs about 20 time points, so without a
       shorter start frame the CI estimate had no margin.
     - Misses the CI aim, and can hit the 120-minute stop
     - The cycle deck was measured with ``.options acct`` before and after each
       change. The noise and loop_drive decks find their operating points without
       ngspice's transient fallback, and the model's drive sweep became a slow gate
       ramp. The power and model decks still run the start frame.
     - The cycle deck's time points, the per-bench table in the README and
       ``doc/ci_time.rst``.
   * - 27
     - A short in M3 at 250 kHz. A synchronised valid falls only on the third clock
       edge after the limit flag, 8 to 12 us later.
     - Misleads the user's measurement during a fault
     - The limit flag clears the valid flop asynchronously, so valid still comes
       from a flop.
     - The logic bench checks valid 1 ns after every rise of the flag. ``make
       wire-faults`` at tt (commit 34c5dd1, schematic): valid fell 3.2 ns after the
       flag with the RTD shorted and 2.9 ns with force_hi shorted.
   * - 28
     - First M3 after a start frame, VTG 3.5 V on 80 Ohm, ss, -40 C: valid rose
       26 cycles in with VDUT 12.0 mV off.
     - Misleads the measurement
     - valid waits 139 cycles in that M3.
     - Rows first_drive and first_valid_time, frame bench, three corners.

Findings on the two-level drive
-------------------------------

The plan's two-level drive for a thermal sigma-delta loop was reviewed before it was
built, and the review also reopened two results of the single-level circuit that the
new mode depends on. The rows below give each case with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 19
     - Two levels with one shared CB. In a frame that calibrates level L, M2
       matches INN to the INP that CA_L left, so level H carries the difference of
       the two M1 errors, about 144 uV (7.4 mOhm) at 128 Ohm, VTG 2.5 V, tt.
     - Misses the noise total in the two-level mode
     - Each level has its own held IA trim share and IB share (CA_H, CB_H, CA_L,
       CB_L), steered by lev onto INP and INN or into dummy diodes at the same
       voltages, and a frame runs M1 and M2 of one level.
     - The model's noise with each level's own frozen share (level_noise_high_mohm,
       level_noise_low_mohm in the model bench). The bitstream bench measures both
       levels with valid high after the start frame and after a regular frame of
       each level (rows level_high and level_low). The logic bench checks which
       hold switch closes in which frame.
   * - 20
     - A level step from 1.0 to 3.5 V on 160 Ohm near dropout (ss, -40 C, 4.75 V)
       settles slowly, so valid would rise on a fixed count while VDUT is still
       off.
     - Misses the 10 us settling goal, and valid lies
     - valid falls at every level change and rises 14 cycles (56 us) later, 1.3
       times the slowest step found, 40.3 us on 128 Ohm at ss_cold (160 Ohm took
       6.4 us there). The rows on settling stand at the largest VTG_H that holds
       10 us at every corner, and the datasheet gives that VTG_H for each load.
     - The level_step bench at the three corners (rows level_settle_rise_80,
       level_settle_fall_80, level_settle_rise_160, level_settle_fall_160) and at
       ss_cold with VTG_H 3.5 V on 128 and 160 Ohm (row level_settle_dropout). The
       logic bench checks valid against every level change.
   * - T
     - make tester rejected a good part at ss, -40 C, 4.75 V, because CA's PMOS
       follower shifts by 1.41 V there against the window's 0.8 to 1.3 V.
     - Fails good parts in production
     - Every window is the node's range plus its follower type's shift over the
       corners and both temperature ends, with a 50 mV guard from 20 mismatch
       samples of the followers. ``make tester-ranges`` checks the ranges again.
     - ``make tester`` at tt, ss_cold and ff_hot and ``make tester-levels`` at tt
       and ss_cold, schematic, with every read in the README's production test
       section.
   * - H
     - A held drive follows VDH through the pass device's output conductance, and
       in the two-level mode the held slots deliver power that the decimator
       counts.
     - Moves the delivered energy that a modulator counts
     - Measured, not changed: ``make bitstream`` repeats the bitstream run with VDH
       stepping by 0.15 V in a held slot and reports the change of the record's
       energy against level_now's count.
     - ``make bitstream`` at tt (schematic with the extracted mirror, commit
       8c127be): the record of 21 bits ran 5,011 ppm below level_now's count
       without the step and 2,827 ppm above it with the step, a move of 7,838 ppm.
