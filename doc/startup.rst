Start-up
========

POMIR starts its drive only through a start frame. Hold ``rst_n`` low until VDH is
within its range, at power-up and whenever VDH has fallen below it, because a start
frame that runs while VDH still rises leaves a wrong calibration. The VDH detector
in ``pomir_supply_ok`` gives ``vdh_ok`` at the VDDL level, and the sequencer holds
itself in reset while either ``rst_n`` or ``vdh_ok`` is low. This page describes the detector, the sequencer's reset, and the runs that
show the start-up cases of findings 13 and 17 of the plan review. Every figure here
is from the schematic.

VDH detector
------------

A divider of high-resistance poly (912 kOhm, 5 uA at 5 V) puts 0.44 of VDH on an
NMOS pair, which compares it with VDDL itself. VDDL is the only regulated voltage
in the cell, so the threshold is 2.28 times VDDL and follows the logic supply's
own tolerance. Process and temperature move it by less than 10 mV. Once VDH is good,
a PMOS shorts the top 33 kOhm of the divider, which gives the hysteresis. The
mirror's diode sits on the divider side, so the comparator output stays low while
VDH is too low to bias the pair, and the output stage runs from VDDL with its first
gate driven from the VDH domain, so ``vdh_ok`` is low whenever VDH is absent.

The thresholds below are from ``tests/cases/vdh_detector.sp`` (a ramp of VDH up to
5.25 V and down to 3 V, each in 1 ms) at tt, ss, ff, sf and fs, each at -40, 27 and
105 C, 15 runs a row.

.. list-table::
   :header-rows: 1

   * - VDDL
     - vdh_ok rises at VDH
     - vdh_ok falls at VDH
     - Hysteresis
   * - 1.62 V
     - 3.683 to 3.690 V
     - 3.571 to 3.578 V
     - 104 to 118 mV
   * - 1.80 V
     - 4.092 to 4.099 V
     - 3.967 to 3.972 V
     - 119 to 132 mV
   * - 1.98 V
     - 4.501 to 4.509 V
     - 4.364 to 4.368 V
     - 135 to 145 mV

Over eight mismatch samples at tt with VDDL at 1.98 V the rising threshold lies
between 4.498 and 4.512 V and the falling one between 4.354 and 4.375 V. The
highest rising threshold leaves 0.24 V below the 4.75 V floor of VDH and the
highest falling threshold 0.38 V, so a supply inside its range never resets the
sequencer. Both detectors together draw 20 to 27 uA from VDH.

Sequencer reset
---------------

``rst_n`` and ``vdh_ok`` are combined into one asynchronous reset, which clears a
two-flop synchroniser. The frame counter and every output register are reset by the
synchroniser's output, so a drop of either input resets the sequencer at once
(``drive_en`` low, the pass gate pulled to VDH), and the release comes two clocks
later on a clock edge. Every output still comes from a flop. The d_cosim wrapper
takes one input vector, ``{clk, rst_n, vdh_ok}``, and ``benches/power_up.sp`` brings
``vdh_ok`` in through a kit buffer and the input bridge. The bench releases ``rst_n``
at 38 us, and with the 250 kHz clock phi1 rises on the fourth clock edge after, at 53 us.

The start frame holds M1 for 25 cycles and M2 for 30 (``CAL_START_A`` and
``CAL_START_B``), and valid rises 139 cycles into the first M3 (``SETTLE_START``). Each
count is 1.3 times or more the cycles that its phase needs to settle within 0.1 mV at
its slowest case: M1 18.4 cycles at ff_hot, VTG 1.0 V and M2 22.7 cycles at ss_cold
(cycle bench with the slew aid, raw files read by hand, schematic with the extracted
mirror), and the first M3 106.5 cycles at ss_cold, VTG 3.5 V on 80 Ohm, on the slowest
of 16 mismatch samples (106.0 without mismatch; frame bench, raw files read by a
script, schematic). The first M3 starts from the M2 output level
that C3 holds, and on 80 Ohm at VTG 3.5 V the pass device works near dropout, where
the drive loop settles slowly. ``doc/design_failures.rst`` gives the reasons for the
slew aid and for that count.

Start-up runs
-------------

You run the cycle-bench cases with ``make findings CORNER=tt VDH=5.0 TEMP=27``, or one
case with ``build/venv/bin/python -m pomir.findings --corner tt CASE``. A case fails
unless a start frame of 25 and 30 cycles runs after its event and VDUT lies within
3 mV of VTG as valid rises and at the end of the run.

With the 250 kHz clock, the slew aid and valid 139 cycles into the first M3 only two
cases were rerun, at tt (schematic, the cells of commit 8889ed9 with ``SETTLE_START``
at 139). In nominal the start frame's M1 begins at 53.0 us, M3 at 289.0 us and valid
rises at 845.0 us with VDUT 0.519 mV from VTG. In vdh_dip, VDH falls to 3.5 V for
10 us 115 us into the first M3, the sequencer is reset, and a new start frame begins
at 429.0 us with M1 of 25 and M2 of 30 cycles. Valid rises again at 1221.0 us with
VDUT 0.513 mV from VTG, the same as after power-up. The other cases
were not rerun, so the table below still holds the runs at 1 MHz with a start frame
of 150 and 250 cycles.

The runs below were made at tt, VDH 5.0 V, 27 C, VTG 2.5 V and 128 Ohm.

.. list-table::
   :header-rows: 1

   * - Case
     - Event
     - Start frame M1
     - valid rises
     - VDUT - VTG as valid rises
     - At the end of the run
   * - ``nominal``
     - VDH at 10 us, VDDL from 20 to 30 us, reset released at 38 us
     - 41.5 us, 150 + 250 cycles
     - 525.5 us
     - 0.384 mV
     - 0.383 mV at 546 us
   * - ``vddl_first``
     - VDDL at 10 us, VDH from 20 to 30 us, reset released at 38 us
     - 41.5 us, 150 + 250 cycles
     - 525.5 us
     - 0.384 mV
     - 0.384 mV at 546 us
   * - ``reset_before_vdh``
     - VDDL at 10 us, reset released at 15 us, VDH from 20 to 30 us
     - 31.5 us, 150 + 250 cycles
     - 515.5 us
     - 0.384 mV
     - 0.384 mV at 546 us
   * - ``vdh_dip``
     - VDH down to 3.5 V from 561 to 571 us, in the first M3
     - 574.5 us, 150 + 250 cycles
     - 1058.5 us
     - 0.383 mV
     - 0.382 mV at 1100 us
   * - ``vdh_ramp_1us``
     - VDH, references and bias ramped in 1 us
     - 41.5 us, 150 + 250 cycles
     - 525.5 us
     - 0.384 mV
     - 0.383 mV at 546 us
   * - ``vdh_ramp_1ms``
     - VDH, references and bias ramped in 1 ms
     - 823.5 us, 150 + 250 cycles
     - 1307.5 us
     - 0.385 mV
     - 0.385 mV at 1330 us
   * - ``offset_flipped``
     - Net OTA offset turned to +15 mV in the copy
     - 41.5 us, 150 + 250 cycles
     - 525.5 us
     - 0.395 mV
     - 0.395 mV at 546 us

With reset released before VDH, the sequencer stays in reset until ``vdh_ok`` rises
at about 28.2 us, and the whole start frame follows. The dip takes ``vdh_ok`` low at 560.7
us, which sets ``drive_en`` low at once, and a new start frame begins two clocks
after VDH returns. In every case IRTD stays below 0.73 uA until the sequencer leaves
reset, except in the 1 us ramp, where it peaks at 6.5 uA, and in a reset held for
300 us (``held_reset``) IRTD is 1 nA with the pass gate at VDH. With the 1 ms ramp
``vdh_ok`` rises at about 820 us, so the start frame's M1 runs while VDH rises
through its last 0.9 V.

In the dip run the d_cosim shim printed seven ``time reversal`` messages at
560.76 us, each under 1 ns, as the reset reached Icarus inside a step that ngspice
then rejected. ``pomir.findings`` keeps such a run and says so, because a reset
that lands 1 ns early changes nothing here. Any other error, or a longer reversal,
still fails the run.

Drive with the pass device off
------------------------------

With the pass gate at VDH the sense nodes sit at 0 V, both level-shift sinks leave
compliance, and INP and INN lie together near ground. The OTA then sees only its
built-in offset, which is the M1 input with its sign turned, and sources about Gm
times that offset into C3. ``tests/cases/m3_gate_high.sp`` takes CA from an M1
operating point and CB from an M2 one, holds both, and then solves M3 twice from the
gate at VDH: an operating point with a ``.nodeset`` there, and a transient that
releases the gate from VDH and runs 500 us beyond. You run it with ``make startup`` (which also runs the
detector deck and the stuck-drive deck) or
``build/venv/bin/python -m pomir.findings --corner ss --vdh 4.75 --temp -40 --seed 13 m3_gate_high``.

The operating point from the gate at VDH converged to the regulating point at every
corner and sample below, and in every transient the gate left VDH at once. The drive
crawls out, because the OTA sources only about Gm times its offset until the pass
device conducts, and then settles within 20 us. The slowest case, ss, -40 C with
the sample of smallest offset, conducts 355 us after the release. This state is
met only if the drive is turned off inside M3, since every start frame leaves C3 at
the M2 output level.

.. list-table::
   :header-rows: 1

   * - Corner
     - M1 input
     - Point from VDH: VDUT - VTG, gate
     - RTD conducts after
     - Within 3 mV after
     - VDUT - VTG after 500 us
   * - tt, 5.0 V, 27 C
     - 17.37 mV
     - 0.372 mV, 3.722 V
     - 131.9 us
     - 150.6 us
     - 0.371 mV
   * - ss, 4.75 V, -40 C
     - 17.37 mV
     - 0.130 mV, 3.320 V
     - 253.4 us
     - 271.3 us
     - 0.130 mV
   * - ff, 5.25 V, 105 C
     - 16.65 mV
     - 1.07 mV, 4.145 V
     - 30.1 us
     - 52.9 us
     - 1.07 mV
   * - sf, 5.0 V, 27 C
     - 17.24 mV
     - 0.567 mV, 3.625 V
     - 168.3 us
     - 187.6 us
     - 0.567 mV
   * - fs, 5.0 V, 27 C
     - 17.49 mV
     - 0.053 mV, 3.819 V
     - 96.4 us
     - 114.6 us
     - 0.053 mV
   * - tt, 16 mismatch samples
     - 12.24 to 22.30 mV
     - 0.362 to 0.392 mV, 3.721 to 3.723 V
     - 113.5 to 158.5 us
     - 131.5 to 178.0 us
     - 0.362 to 0.391 mV
   * - tt, sample 13
     - 12.24 mV
     - 0.371 mV, 3.721 V
     - 158.5 us
     - 178.0 us
     - 0.371 mV
   * - ss, 4.75 V, -40 C, sample 13
     - 10.94 mV
     - 0.135 mV, 3.319 V
     - 354.6 us
     - 373.7 us
     - 0.135 mV
   * - ss, 4.75 V, -40 C, sample 6
     - 15.49 mV
     - 0.114 mV, 3.319 V
     - 279.6 us
     - 297.9 us
     - 0.114 mV

The mismatch samples are those of ``signoff sim signoff/pomir.toml offset --samples 16``
(seeds 1 to 16). The offset bench draws the OTA alone, so the same seed gives
another OTA offset in the whole circuit. Seeds 6 and 10, whose OTA alone has the
smallest offset there (11.0 and 12.6 mV), read 15.39 and 15.60 mV in the whole
circuit. The sample of largest positive random offset in the whole circuit is
therefore taken from the M1 input of each run, which is sample 13 at 12.24 mV.

The transient starts from an ``.ic`` on the gate, and 10 uA holds the gate at VDH
for the first 200 us, so INP and INN settle to the off state before the release.
The times in the table are counted from the release. At ss, -40 C with sample 13
the ``.ic`` operating point did not converge, ngspice fell back to its transient
operating point, and a run with the ``.ic`` alone started from the regulating point,
which is why the deck holds the gate with a current as well and fails unless the
gate sat at VDH when it was released. The two ss samples come from that deck. The
other rows come from the ``.ic`` alone, with the gate at VDH at the start of each.
The deck as it stands gives 133.8 and 152.5 us at tt and 255.1 and 273.0 us at ss,
within 2 us of the rows above.

The cycle bench with VDH, the references and the bias ramped in 1 us and in 1 ms is
in the table of start-up runs above (``vdh_ramp_1us`` and ``vdh_ramp_1ms``).

Stuck-drive variant
-------------------

``doc/design_failures.rst`` describes a variant of the cycle deck, built by
``pomir.findings`` for the nominal case at tt, that left the pass device off at the
end of the first M3. The same variant was rebuilt and run at tt from the trees of
three commits (the first commit, the commit that enlarged the level-shift mirrors,
and the last commit before this work), with the sequencer changed back so that INN
floats in the gap before M3, with make's operating-point variables in the
environment, and with the present circuit. Every run came up with IRTD of 19.54 to
19.56 mA and VDUT at VTG by 546 us, so the failure could not be reproduced, and its
cause was not found in any committed tree.

The deck is kept as ``tests/cases/stuck_drive.sp``, with the saves, probes and
measures of the failing variant and the present benches included, and ``make
startup`` fails if VDUT there ends more than 3 mV from VTG. At tt it gives 19.54 mA
and VDUT of 2.5 V at 546 us. Since the drive has no stable state with the pass
device off (previous section), a run that ends with the drive off can only be a
drive still crawling out of that state, or a sequencer held in reset.
