Simulation time
===============

Almost all of CI's time goes to ngspice. The whole-circuit decks (cycle, frame,
droop, power and the model's own cycle run) run the sequencer in d_cosim against
every analog block, so their cost is the number of time points, times the Newton
iterations at each, times the devices loaded at each iteration. This page records
where that time goes and what was done about it. ``make ci-times`` prints the
seconds of every bench of a sign-off run, and the README keeps that table for the
last CI run.

Where a cycle run spends its time
---------------------------------

The cycle deck at tt (VTG 2.5 V, 128 Ohm, extracted mirror) was run alone with
``.options acct``, from the deck that ``signoff sim signoff/pomir.toml cycle
--corner tt`` composes:

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Equations
     - 3810 (3090 with the schematic mirror)
   * - Time points, accepted and rejected
     - 31,567, of which 4,464 rejected by the truncation error
   * - Newton iterations
     - 134,645, 4.3 a time point
   * - Analysis time
     - 251 s: 170 s loading the devices, 43 s factoring, 19 s solving
   * - Share of the run in d_cosim and the bridges
     - 0.2 % of the samples in ``perf`` (Icarus, the bridges and the digital
       code models together)

The time points were read back from a raw file of the same deck. Of the 49.6
accepted points a clock cycle, 21 fall within 100 ns after the rising edge and 19
within 100 ns after the falling edge, and only 9 in the rest of the cycle. Each
corner of the clock source is a breakpoint, after which ngspice restarts with a
tenth of the step before it and then at most doubles the step at each point, so an
edge costs about 20 points whatever the analog part does. The number of saved
vectors made no difference (266 s with two saved vectors against 253 s with
fifteen). The extracted mirror's 222 devices add 720 equations and about a third
of the time.

What was tried
--------------

Each change was run beside the deck before it, at tt, in one batch.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Change
     - Before
     - After
     - Outcome
   * - KLU in place of Sparse 1.3 in the transient decks (``.options klu``)
     - 296 s
     - 211 s
     - Kept. Factor and solve time fall from 68 s to 33 s, and VDUT - VTG stays
       0.383494 mV. Load time fell too in that batch (205 s to 153 s), which is
       partly the machine's other load. KLU is not used in the .noise decks, where it fails.
   * - A longest step of 1 us instead of the 0.1 us that ``.tran 0.1u`` sets
     - 31,567 points
     - 29,842 points
     - Dropped. It saved 6 % of the points with the same figures at tt, but in
       the CI run the frame deck at ss_cold then took a step that ngspice
       rejected after Icarus had run past it, and the d_cosim shim stopped the
       run with five time reversals of up to 0.9 ns at 1240.5 us. The same deck
       with KLU alone, and with neither change, ran without one.
   * - Device bypass (``.options bypass=1``)
     - 0.383 mV
     - 0.269 mV, and 0.575 mV with KLU
     - Dropped, because it moves the drive error and the calibration residue.
   * - More Newton iterations a step (``itl4`` of 30 and 100)
     - 131,258 iterations
     - 131,258 iterations
     - Dropped. The rejected points are rejected by the truncation error, not
       by Newton.
   * - The mirror bench as a 10 ms gate ramp in place of a 201-point DC sweep
     - 84 s
     - 3.4 s
     - Kept. Every point of the DC sweep failed Newton and fell back to dynamic
       gmin stepping, even with the schematic mirror, with 0.01 mV steps, with
       300 iterations a point, and with KLU. Without ``nf`` on the mirror's
       devices the same sweep converges, so the fault lies in how the multi-finger
       devices load in a DC sweep, not in the circuit. The ramp is slow enough
       to read as a DC sweep: ramps of 2, 4 and 10 ms give linearities of
       0.0009 %, 0.0010 % and 0.0015 % at tt against 0.0019 % from the DC sweep,
       and the 32 mismatch samples give at most 0.0702 % against 0.069 %.

Run side by side at tt in one batch, the cycle run took 317 s before these changes
and 219 s with KLU and the longer step, with the same VDUT - VTG of 0.383494 mV.
The same deck with the schematic mirror took 169 s. With the longer step dropped, a
frame run at ss_cold took 568 s with KLU, against 691 s with the longer step alone,
run side by side.

The 250 kHz clock and the short start frame
------------------------------------------

Each pair below ran at the same moment at tt, VTG 2.5 V, 128 Ohm, from the deck
that ``signoff sim signoff/pomir.toml cycle --corner tt --samples 0 --at vtg=2.5``
composes (schematic blocks), with ``.options acct`` in the deck.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Change
     - Before
     - After
     - Outcome
   * - Clock from 1 MHz to 250 kHz, the start frame kept at the same times (38
       and 63 cycles), ba85e45 against 9e4e989
     - 31,425 points, 134,070 iterations, 188.2 s
     - 13,294 points, 47,255 iterations, 73.5 s
     - Kept. VDUT - VTG 0.60846 and 0.60863 mV.
   * - The slew aid and a start frame of 25, 30 and 26 cycles, with the sink's
       amplifier, ba85e45 against d0fce7d
     - 31,425 points, 134,070 iterations, 184.3 s
     - 9,950 points, 35,411 iterations, 54.2 s
     - Kept. The aid and the amplifier add 370 equations (4,245 against 3,875),
       and the run is 404 us long against 546 us. The aim of 8,000 points is
       missed.
   * - A longest step of 0.25 us and of 0.5 us against 0.1 us (250 kHz, start
       frame of 38 and 63 cycles, three runs at once)
     - 13,294 points, 64.0 s
     - 10,380 points, 57.4 s at 0.25 us; time reversals at 0.5 us
     - Dropped. At 0.5 us the d_cosim shim stopped on time reversals at 205, 213
       and 465 us even at tt, where the modes change. At 0.25 us the run was
       10 % shorter and clean at tt, too little to risk the other corners.
   * - The model's drive sweep as a 10 ms gate ramp in place of a 101-point DC
       sweep (model_range at tt)
     - 30 to 33 s a sweep, 112 s for the bench
     - 2 to 4 s a sweep, 25 s for the bench
     - Kept. The DC sweep fell back to gmin stepping at every point, as the
       mirror bench once did. range_error_mv 0.088852 against 0.088818, IMEAS
       610.277 against 610.276 uA, the model's linearity 0.0017 against 0.0015 %.
   * - The noise, loop_drive, loop_cal and psrr decks without ngspice's transient
       fallback, the pass gate pinned through 1 TOhm and ngspice-45's own 10 us
       fallback switched off (``optran 1 1 1 0 0 0``)
     - noise 17.0 s, loop_drive 124.5 s for its five runs
     - noise 9.0 s, loop_drive 54.3 s
     - Kept. Every operating point converges at every corner and row condition.
       pm_deg, r_noise_mohm and the held CA and CB are unchanged, loop_gain_1hz_db
       falls by at most 0.006 dB and op_error_mv moves by at most 10 uV.

At 250 kHz about half of a cycle run's points lie at the 0.1 us longest step and
half within the clock's edges, about 20 points an edge. The power and model decks
still run the start frame, as the cycle deck does.

Whole CI runs
-------------

Each row is one ``.ci/run`` on a clean clone with an empty HOME, on 8 cores. The
sum is that of every run's own analysis time, as ``make ci-times`` reads it.

.. list-table::
   :header-rows: 1

   * - Commit
     - Machine
     - Whole run
     - Spec check of ``signoff/pomir.toml``
     - Sum of the runs
     - Outcome
   * - 08545e2 (KLU, the longer quiet step, the mirror ramp)
     - the earlier one
     - 38 minutes
     - 29 minutes
     - 11,523 s
     - SIGNOFF FAIL for pomir: the frame run at ss_cold stopped on time reversals
       in the d_cosim shim, so its four rows had no value
   * - ada89e4 (the longer quiet step dropped)
     - this one, with other runs of up to three threads beside it for its first hour
     - 100 minutes
     - 85 minutes and 8 of faults
     - 35,054 s
     - SIGNOFF PASS for both configurations
   * - 528971a (MP1 degenerated)
     - this one, with nothing else running
     - 107 minutes
     - 89 minutes and 10 of faults
     - 35,687 s
     - SIGNOFF PASS for both configurations
   * - d0fce7d (250 kHz, the slew aid, the drive ramp, direct operating points)
     - this one, with nothing else running
     - 14.5 minutes
     - 11 minutes, faults included
     - 3,604 s
     - SIGNOFF PASS for both configurations
   * - 57a7d4a (the two-level drive and its benches)
     - this one, with nothing else running
     - 30 minutes
     - 25 minutes, faults included
     - 8,852 s
     - every row met; pomir SIGNOFF FAIL on the level-steering fault alone, pomir_mirror SIGNOFF PASS

The runs of ada89e4 and 528971a were on a machine about three times slower than those of 08545e2 and d0fce7d: cycle runs took 689 s
on average against 222 s, and the frame runs 1633 s against 608 s. On this machine
a CI run comes within 13 minutes of the 120 that CI allows. The frame runs, each
about 10 minutes of analysis on the earlier machine and 27 minutes here,
start only after every cycle run, so they also set the end of the spec check.

At d0fce7d the sum is 33 % of ba85e45's 10,943 s on a machine of the same speed (the cycle deck of ba85e45 took 184 s beside it here, 211 s there), short of the 30 % aimed at, and ``ci_time`` stays in ``signoff/pending``.

Before the 250 kHz clock: KLU cut a whole-circuit run by about 1.4 times in the side-by-side
runs above, and the mirror bench by 24 times. With the bench counts of CI, that
cuts the sum of the runs by about 1.5 times against the decks before (estimated
from those ratios, not from a side-by-side whole CI run), well short of the three
times aimed at. ``ci_time`` stays in ``signoff/pending``.

What is left
------------

A cycle run is now set by its clock edges and its device count, and neither can
go without changing what the deck shows. The extracted mirror is the largest
single share of devices (222 of about 720 transistors). Drawing each unit with
fewer, longer fingers would save up to about a tenth of a run, and would need the
mirror's layout, its source straps and its sign-off to be redone. The bench's own
kit cells (the clock and pin buffers and the 24 inverters that drive the level
shifters) are another 162 devices, which stay, because they are the controls'
real drivers.

The two-level drive
-------------------

The two-level mode added 18 kit inverters and one buffer to every whole-circuit
deck (the controls of the per-level hold switches, the steering level and the new
test reads) and three level shifters, two shares, two dummy diodes and four
followers to the cells. Side by side at tt on this machine, the cycle deck of the
single-level circuit took 9,951 time points, and with the two-level circuit and
sequencer 10,016 (``.options acct``, schematic with the extracted mirror), with
|VDUT - VTG| at 0.516 and 0.518 mV. The device count rose, so a run costs a few
percent more at the same point count.

The new benches and what they cost are in the README's per-bench table of the CI
run. The level_step bench finds both levels' operating points and runs 220 us
with no clock, so a run takes 30 to 60 s. The level_droop bench runs the
two-level start frame and then holds for 2 ms with the clock stopped, at ff_hot
only. The bitstream bench is the costly one: it must run the two-level start
frame and two regular frames (2.75 ms) with the clock, and the level edges every
100 us add their own points. A trial run of it at tt took 129,367 time points and
1,011 s of analysis, loaded beside four other runs, against 10,016 points for the
cycle deck.

An event-domain clock was tried to cut the points that the clock edges cost. With
the clock from an XSPICE d_osc, and again with the clock generated inside the
cosimulation wrapper, the cycle deck at tt took 5,500 time points against 9,950,
but the d_cosim shim stopped both runs on time reversals of 25 to 40 ns at 53 us,
where the sequencer's outputs first change. A 10 ns output delay on the
cosimulation did not help. The clock stays an analog pulse through a kit buffer.

Valid's count after a start frame
---------------------------------

valid now rises 139 cycles into the first M3 after a start frame instead of 26, so
every deck that reads after valid in that M3 (the cycle runs, the power runs and the
model's own cycle run) runs 452 us longer. Side by side at tt on this machine, from
the deck that ``ngspice.compose`` makes for the cycle bench at VTG 2.5 V and 128 Ohm
with the extracted mirror and ``.options acct``, the count of 26 took 10,016 time
points, 35,726 iterations and 143 s of analysis, and the count of 139 took 19,751
points, 69,859 iterations and 258 s, with |VDUT - VTG| at 0.5182 and 0.5187 mV. Seven
other ngspice runs shared the machine, so the seconds are longer than in CI. The
frame bench's length does not depend on the count. The new rows first_drive and
first_valid_time run the frame bench at VTG 3.5 V on 80 Ohm at the three corners, a
run of about 230 to 300 s each on the schematic here. In the CI run of 16f504d the
simulation summed 15,334 s against 8,852 s at 57a7d4a, with the cycle runs at 252 s
each against 107 s (the README's per-bench table).
