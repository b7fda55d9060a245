Design failures
===============

Each failure met while the circuit was built is kept here with its cause and fix.
Figures are from the schematic, with the run named beside them.

First drive crawled out of reset
--------------------------------

In the first M3 after reset the pass gate starts at VDH, the sense nodes sit at 0 V
and both level-shift sinks are out of compliance, so INP and INN lie together near
ground. The OTA then sees only its built-in offset of about -17 mV and, being
degenerated, sources about 0.15 uA instead of slewing. In the cycle bench at tt the
pass device took about 80 us to start conducting, and VDUT reached VTG only just
before the 100 us measurement.

Fix: S3 also closes during the M2 of the start frame, so that C3 leaves the start
frame at the M2 output level. MP1 is biased near the pass gate's working voltage, so
the first M3 starts within a few hundred millivolts of its operating point. The
first M3 now settles to 0.1 mV in about 5 us at tt and 4 us at ss_cold (hand runs of
the cycle bench).

Drive stuck off at the start of M3
----------------------------------

One variant of the cycle deck (the same circuit with other saved vectors and
measures, from ``make findings`` at tt) left the pass device off after the first M3
started, with the pass gate back at VDH by 546 us. In the runs that could be probed,
every switch was open in the gap before M3, INN floated to -0.22 V, INP was pulled
to 0 V by its sink and the OTA output sat at its upper rail.

INN now stays on RB through the gap between M2 and M3. The variant was later rebuilt
and run at tt from three committed trees, with the old sequencer that leaves INN
floating, with make's variables in the environment and with the present circuit,
and every run came up with VDUT at VTG by 546 us. Its cause was not found. The deck
is kept as ``tests/cases/stuck_drive.sp``, which ``make startup`` runs and fails
unless the drive comes up. An M3 operating point and a transient started from the
gate at VDH regulate at every corner and at the mismatch samples of largest
offset (``doc/startup.rst``), so the drive has no stable state with the pass
device off.

Clock edges counted twice at ss_cold
------------------------------------

The adc_bridge that hands the kit buffer's clock to the sequencer had separate low
and high thresholds. At ss_cold a time step landed inside the band between them,
so Icarus saw 0, x, 1, and counted two rising edges. M1 lasted 199 cycles and the
gap after it one cycle.

Fix: the bridge uses one threshold at VDDL/2, so an edge never passes through an
unknown state.

Measured-resistance noise of the first cut
------------------------------------------

The first cut gave 13.7 mOhm at tt against the 4 mOhm limit (noise bench). The
flicker noise of the level-shift sink mirrors, 20 um2 units, appears at INP and INN
multiplied by the 100 kOhm resistors and made up most of the total.

Fix: the sink, trim and IB mirror devices got 16 times the gate area at the same
W/L (w=40 l=8 units), which keeps their compliance and the trim's gm times RA. That
gave 3.64 mOhm at tt but 4.10 mOhm at ss_cold, where the coarse and trim mirrors and
the cascode bias diode still made up most of the total. The coarse and trim mirror
units then went to w=80 l=16 and the bias diode to w=8 l=12. The noise bench now
gives 2.60 mOhm at tt, 2.91 mOhm at ss_cold and 2.33 mOhm at ff_hot.

Held nodes lost their pins in the operating points
--------------------------------------------------

The noise and loop_drive benches pin CA and CB through 1 TOhm for the M3 operating
point. Four faults met there:

- The default gmin of 1 pS equals the pin's conductance, so CA settled halfway to
  ground (0.39 V instead of 1.55 V). The benches now set gmin to 1 fS.
- At 105 C the junction leakage through 1 TOhm moves a pinned node by volts. The
  benches now trim each pin's source until the node sits at its held value.
- The operating point of .noise failed to converge when it started from the last
  one. The benches reload the circuit before .noise and ac.
- At ss_cold the M1 and M2 operating points fell back to ngspice's 10 us transient
  operating point, which stops before CA and CB settle (CA read 0.59 V instead of
  1.67 V). The benches run that fallback for 500 us, and hold CA hard in M2.

Glitch on the held drive as M2 starts
-------------------------------------

The frame bench watches VDUT while C3 alone holds the drive through the first
regular frame's M1 and M2. The held level stays within 0.72 mV of VTG at tt, but as
the M2 switches close VDUT jumps for about 1 ns, by 3.85 mV at tt and 4.01 mV at
ss_cold, against the project's own 3 mV limit on the hold. Three attempts were run
at tt, with the frame bench cut to the second M2:

- S3 as two gates in series with the middle node held at VDH while open: worse,
  24.8 mV, because the middle node's clamp turned on while the second gate was still
  closing and moved the held gate.
- S3 at a quarter of its width: worse, 4.68 mV, so S3's off capacitance is not the
  path.
- The test mux taken out: 3.82 mV, so the followers are not the path either.

The hold row was kept as it is, and a second project row holds the level averaged
over M1 and M2.

A later run of a variant of the frame deck at tt to 1350 us, with the mode
multiplexer's nodes saved, points at its path; no fix has been run yet. The peak of 3.79 mV comes
about 0.8 ns after the VDDL edge of phi12 at the start of M2. The pass gate moves by
30 uV and rtd_lo by 50 uV, while force_hi and sense_hi move by 3 mV, so the charge
enters at sense_hi rather than through the pass gate. Through the 2-cycle gap from
M1 to M2 no switch holds RA's top, and the IA sink pulls it and INP from 3.40 V to
0 V within about 0.5 us. When phi12 closes the VREF1 switch, RA's top steps back by
3.4 V in about 0.3 ns, and the open sense_hi switch of the same mux (50 um NMOS and
120 um PMOS) couples that step into sense_hi. The gap from M3 to M1 also leaves RA's
top with no switch closed; that gap was not read from the run. The fix is described
in the next section.

Impact ionisation in the mirror and the OTA
-------------------------------------------

The g5v0d10v5 NMOS models carry substrate current of 0.2 % of the drain current at
3.5 V and 1 % at 4 V. With one output cascode the sense mirror's ratio moved by 0.3 to
1 % with the IMEAS voltage. Two outer cascodes now share the IMEAS swing.

In the OTA the same effect held the output resistance to about 17 MOhm at 3.8 V.
The NMOS output cascode gate now follows the larger of the output and its bias
through two source followers, which gives about 500 MOhm. A0 is still 72 to 75 dB
over the drive range at tt (block bench), short of the 80 dB first-cut target.

Start frame's M2 too short at ss, -40 C
---------------------------------------

At ss, 4.75 V, -40 C the start frame's M2 came within 0.1 mV of its final value only
6 us before it ended, because the OTA must first slew CB and C3 down from VDH (hand
runs of the cycle bench). The start frame now gives M1 150 cycles and M2 250, the
same 400 in all, so M1 settles 40 us and M2 46 us before their ends, and M3 starts
at the same time as before.

Gate release from VDH skipped silently
--------------------------------------

In the deck that starts M3 from the gate at VDH, the ``.ic`` operating point did not
converge at ss, -40 C for one mismatch sample. ngspice fell back to its transient
operating point and the run started from the regulating point without a message.
The deck now also holds the gate at VDH with 10 uA for 200 us, and fails unless the
gate sat at VDH when it was released. Holding CA and CB through 1 TOhm was not
enough there either, because the gate's new level changed their leakage and moved
them by 3.4 mV of error, so the release run holds them hard.

Replica too narrow for its models
---------------------------------

The first replica of the current limit, 2.8 um wide at l=0.5, read 1.17 times (tt),
1.80 times (ss_cold) and 0.86 times (ff_hot) the pass device's current density,
because the kit's bins fit such narrow devices badly. The limit would have moved
far outside 60 to 90 mA. The replica is now 5 um wide (1/560, within 1 % of the pass
device's density), and a 3:5 NMOS mirror scales its current down before the
comparison.

Limit flag taken from the clamp
-------------------------------

A flag taken from the clamp's current stayed low with force_hi shorted, because the
sense wires then sit at ground, the OTA sees only its built-in offset and the clamp
carries almost nothing. The flag now compares its own copy of the replica current.
With its threshold only 7 % below the limit's, its node then settled mid-rail and the
VDDL inverter set the trip (73.7 mA at ss_cold), because the IBIAS copies gain about
5 %/V of VSD. The flag now uses 11 bias units against the limit's 15 and is squared
up by two inverters at VDH.

Mirror extraction took hours
----------------------------

With the generator's full-length contacts on 600 um fingers the mirror held about
1.6 million contact cuts. signoff flattens the layout, and Magic's read of the flat
GDS grew roughly with the square of the shape count, so the extraction had not
finished after 15 minutes. The units are now drawn without the generator's
contacts, and the layout contacts each strip every 3 um. Extraction takes 65 to
85 s, at a cost of about 0.3 Ohm a unit, equal in every unit.

Latch-up spacing in the mirror
------------------------------

With 600 um fingers and a guard ring only around the array, diffusion lay more than
15 um from a substrate tap (rule LU.2, 824 places). A contacted tap strip now sits
beside every unit, and the unit pitch grew from 14.4 to 15 um.

Output strap shorted to its own landing
---------------------------------------

When the pitch grew, the output unit's strap reached the track band and touched its
own landing. The strap was then shorter than drawn, and the first version of the
layout fault still passed LVS. The track band is now placed below the deepest strap,
and ``make pex`` refuses straps that touch.

Noise frozen by each calibration
--------------------------------

The model (``make model`` at tt and at ss, 4.75 V, -40 C, schematic blocks with the
extracted mirror) puts the noise at the OTA's input at about 420 nV/rtHz near the
calibration loops' crossover of 16 to 25 kHz, not the 200 nV/rtHz that the plan
assumed. Most of it is the current noise of the coarse IA share and its mirror,
about 375 nV/rtHz once multiplied by RA, with the OTA's own 170 nV/rtHz beside it.
The error that M2 freezes is then about 84 uV rms, or 4.3 mOhm at 128 Ohm, and the
total with the .noise figure comes to 4.9 mOhm at tt and 5.0 mOhm at ss, -40 C.
The noise row itself, which is the .noise estimate, is still met at 2.3 to 2.9 mOhm.

M1's frozen error does not reach VDUT. It moves IA before M2, and M2 sets IB around
it, the same way that SA's charge is removed.

The sinks in ``pomir_shift`` are now degenerated by high-resistance poly, and the
trim share is folded into the coarse replica's diodes, so that INP carries one sink
(``doc/calibration_noise.rst``). The model then gave a frozen error of 48 to 52 uV
and a total of 3.18 to 3.24 mOhm at the three corners, inside the 4 mOhm of the
project row noise_total, but the variance was cut by only 2.36 to 2.61 times, short
of the 2.5 times aimed at for tt and ff_hot. A 10 kOhm degeneration under MP1 then
slowed the M2 loop from about 25 to 20 kHz and cut MP1's noise, which brings the
frozen error to 43 to 48 uV and the cut to 2.82 to 3.28 times (``make model``,
schematic blocks and mirror).

Model noise from a mis-biased level-shift deck
----------------------------------------------

The model's level-shift block deck sank IBIAS with a bare current source and no
reference diode. The cascode-bias copy in ``pomir_shift`` was then fully on, its
gate sat at 3.85 V, and the model read the frozen error as 83.5 uV where a deck
biased as in the circuit gives 78.2 uV at tt. The OTA's reference diode was added
to the shift and inject decks of ``benches/model``.

Degenerated sink without a cascode
----------------------------------

The first degenerated IA sink had no cascode and relied on its degeneration for
output resistance. That fell from 16 MOhm to 2.7 MOhm, which is 4.4 mV of error
over the shift of INP from calibration to M3 at tt (block run, schematic). A
cascode was added on a bias that follows VREF1, with wider and shorter units for a
small saturation voltage.

Multiplexer nodes floating in the gaps
--------------------------------------

phi12 opened with SA at the end of M1, so RA's top floated through the 2-cycle gap.
The IA sink pulled it and INP toward ground, and when the VREF1 switch closed at M2
the step back coupled into sense_hi through the open sense switch.

Every multiplexer node now keeps one switch closed through every gap, and INN's
VREF3 switch has a sequencer control of its own (ref3, ref3_n). The first version
moved the resistor tops in the last cycle of the gaps before and after M3, as the
plan's gap table has it. That made the hold far worse, 40.1 mV at tt and 50.8 mV at
ss_cold, because the sense switches kick sense_hi by 30 to 40 mV for a few ns as
they open or close, and they then did so while C3 held the drive. A run of the
frame deck at tt with the multiplexer nodes saved put the peaks 6 ns after the tops
returned to the references and 5 ns after they went to the sense wires. In the
drivers' break-before-make, RB's top fell from 0.885 V to 0.31 V and RA's top by
70 mV. The resistor tops now move at the edges where S3 closes and opens, when the
OTA drives the pass gate, and INN moves in the last cycle of the gap after M3 and
at the start of M2.

The frame bench (schematic with the extracted mirror, before the level-shift sinks
were degenerated) then gave, in mV:

==================  =====  =======  ======
Row                 tt     ss_cold  ff_hot
==================  =====  =======  ======
frame_hold          0.655  1.14     0.558
frame_hold_average  0.636  1.13     0.512
frame_drive         0.375  0.135    1.06
==================  =====  =======  ======

The CI run's figures with both changes are in the README.

The kicks have not gone. They now fall at the S3 edges themselves, where valid is
low and C3 does not yet or no longer holds the drive, so the hold window of
frame_hold (1240 to 1445 us, from 0.5 us after S3 opens to 0.5 us before it closes)
does not see them. The frame plot of ``make plots`` at tt (commit 528971a) puts
40.1 mV at the edge where S3 opens and 30.5 mV where it closes, each above 3 mV for
about 2.5 ns. A reading taken while valid is high is not touched by them, but VDUT
does carry them at every M3 boundary. Their source, the sense switches' charge as
the resistor tops move, has not been designed out; smaller sense switches or
dummies on them are the next steps.

Time reversal in the d_cosim shim
---------------------------------

A longest step of 1 us in the whole-circuit decks saved 6 % of their time points.
In the CI run the frame deck at ss_cold then stopped with five errors of the form
"time reversal in Icarus Shim VPI", up to 0.9 ns at 1240.5 us, where M3 ends and
S3 and the multiplexers switch. ngspice had rejected a step after Icarus had run
past its clock edge, and the shim can't go back. The same deck ran clean with KLU
alone and with neither change, but again stopped with the longer step alone, so
the decks keep the 0.1 us step that ``.tran 0.1u`` sets.

Start frame's M2 spent 100 us slewing
-------------------------------------

At 1 MHz the start frame's M2 needed 222 of its 250 cycles at ss, 4.75 V, -40 C,
and about 100 us of that did not depend on MP1's degeneration. A saved-node run of
the cycle bench at ss_cold (250 kHz, M2 of 63 cycles, schematic with the extracted
mirror) shows why. When M2 starts, the OTA output, CB and the pass gate all sit at
VDH and INP - INN is -183 mV, so the degenerated pair sinks only 1.6 to 1.8 uA and
CB falls by about 10 mV/us. MP1 reaches 0.1 uA only 111 us into M2, after CB has
moved 1.18 V, and a linear approach with a time constant of about 13 us (C3 is in the
loop) follows, so M2 came within 0.1 mV after 55.6 cycles. M1 is different: with CA
at 0 V the input is +734 mV, the OTA gives its full 7 uA, and most of M1's 25.9
cycles is the linear approach from a large error.

Fix: a slew aid (``cells/pomir_start_aid.spice``) adds output current only while
INP - INN lies outside a window of about -14 to +46 mV, pushing in M1 and pulling in
the start frame's M2. M1 now settles in 14.4 cycles and M2 in 22.7 at ss_cold. The
window's lower edge needed own-well PMOS cut-offs, because at ff_hot the leakage of
the aid's mirror diodes moved M1's balance by 0.31 mV inside the window. Three
windows were tried before the kept one, and none brought the phases to 20 cycles
with 30 % margin, since the linear approach from the window's edge remains (the
settling figures are in ``doc/startup.rst``). Left open: the aid's pull in the start
frame's M2 brings VDUT about 0.2 V above VTG for a few microseconds at tt (``make
sim`` at ffccb43), while valid is low.

Static error grew with VTG at ff_hot
------------------------------------

The degenerated IA sink's output units sat at a drain-source voltage of 0.124 V
against a saturation voltage of 0.129 V at ff_hot, VTG 3.5 V, so the sink's output
resistance between INP's M1 level (0.717 V) and its lowest M3 level (0.603 V) was
only 4.7 MOhm. IA then differed between M1 and M3, and |VDUT - VTG| reached 2.20 mV
(CI run of 528971a), against the error budget's 1.5 mV.

Fix: an amplifier on the cascode's gate holds the output units' drains 0.2 V above
the replica diodes' degeneration node, so they stay saturated down to 0.12 V across
the cascode. The sink's output resistance at ff_hot, VTG 3.5 V rose to 1.2 GOhm, and
the cycle bench gave 0.63 mV there (``signoff sim ... cycle --corner ff_hot --at
vtg=3.5``, schematic with the extracted mirror, commit adfd045). RCO and RCD rose by
5 % to keep the noise that each M2 freezes at its former level. VREF3 stays at
0.7 V. ss_cold at VTG 3.5 V stays above the 1 mV aim (1.14 mV), set by the replica
current of RA' through the board's 10 Ohm on VREF1 and the OTA's input shift
between M2 and M3.

Droop row's rise since d5c7fb4
------------------------------

The droop row rose from 0.015 to 0.020 mV at ss, 105 C between d5c7fb4 and the
commit before the sink's amplifier (schematic mirror, the droop bench of each commit
with its hold nodes saved). No leakage rose: CA leaks 2.45 pA and CB 0.12 pA at both
commits. Over the 1 ms hold CA falls about 62 uV and CB rises about 33 uV, and the
droop is the difference of their effects on VDUT. MP1's 10 kOhm degeneration cut
CB's gain to VDUT from 1.54 to 1.28, so CB's rise cancels less of CA's fall. Most of
CB's rise comes from ngspice's default gmin of 1e-12 S on the floating hold node,
since with gmin at 1e-15 S CB moves 1 uV. The droop bench keeps the default gmin, so
its figure is pessimistic.

Sequencer outputs beyond 32 bits hung the cosimulation
------------------------------------------------------

With the two-level outputs the sequencer's cosimulation wrapper had one output
vector of 46 bits, and the first cycle run reached signoff's 20-minute limit
without finishing. Cutting the vector showed that 32 bits ran and 33 hung, since
ngspice's Icarus connector keeps one 32-bit word a port and drops the bits above it.

Fix: the wrapper has two output ports, the single-level outputs (27 bits) and the
two-level ones (19 bits). The decks still list one 46-node vector in the same order.

False operating point of a held level
-------------------------------------

The level bench's operating points in M3 at level H once converged to a point with
the pass gate at 0.39 V and VDUT 478 mV off (tt, 128 Ohm), and the point at level L
on 160 Ohm once failed after an earlier point in the same ngspice session. Fix: the
hold-point search sets node sets on the pass gate and the amplifier's output from
the level's own calibration points, and ngspice's transient fallback is off, so a
point that does not converge voids the run rather than leaving it to chance. A
transient that pulled the gate to ground for 30 us did not latch, but VDUT was
still recovering 110 us after release (2.67 V against 3.5 V), so no proof was made
that the held drive has no second stable state.

Level step from L to H at 3.5 V
-------------------------------

A level edge from VTG_L 1.0 V to VTG_H 3.5 V leaves the drive 3.1 mV off at 80 Ohm
and 4.4 mV off at 160 Ohm 10 us after the edge at tt, and 11.3 mV at 128 Ohm, while
the edge from H to L settles in about 5 us (level_step bench, schematic). The
amplifier slews the pass gate down through C3 on its 10 uA tail, and near dropout
the pass device's gain to VDUT falls, so at ss, 4.75 V, -40 C on 128 Ohm the rise
takes 40.3 us. The rows on settling therefore stand at the largest VTG_H that holds
10 us at every corner (2.18 V on 80 Ohm, which is the top of the IRTD range, and
3.25 V on 160 Ohm), the datasheet gives that VTG_H for each load, and valid's count
after a level change is 14 cycles (56 us), 1.3 times the slowest rise.

Idle level's holds in the single-level mode
-------------------------------------------

With two_level low, CA_L and CB_L are never sampled and float. CB_L starts with
VDH on its bottom plate, but if leakage pulls it down, level L's idle MP1 conducts
into its dummy diode through its 10 kOhm and can draw hundreds of microamperes from
VDH. This costs power, not accuracy. It is open in the pending list
(single_level_idle_holds).

First M3 near dropout outran valid
----------------------------------

At ss, 4.75 V, -40 C with VTG 3.5 V on 80 Ohm (43.75 mA), valid rose 26 cycles into
the first M3 after the start frame with VDUT 12.0 mV from VTG, and it fell within
3 mV only 65 cycles in (row first_drive, ``signoff sim`` of the frame bench at
ss_cold, schematic with the extracted mirror, and the same bench on the schematic).
On the same load it was 4.5 mV at ss, 4.75 V, 105 C and 3.6 mV at tt, 4.75 V, -40 C.
The start frame's M2 leaves the pass gate on C3 at the M2 output level, 3.30 V
there, while this load needs about 2.47 V. Near dropout a step of the pass gate
moves VDUT by only about 0.13 times as much, so the degenerated amplifier (about
9 uS into C3) closes the drive loop with a time constant of 60 to 70 us, and VDUT
came within 0.1 mV of its settled value 106 cycles into M3. ``SETTLE_START`` had been
sized on 128 Ohm, where the first M3 settles in 19.4 cycles, and the cycle bench runs
128 Ohm only. A faster loop near dropout would need more amplifier Gm or less
capacitance on the pass gate, which the phase margin and the hold set, or a wider
pass device.

Fix: valid rises 139 cycles into the first M3 after every start frame, 1.3 times the
slowest settling found, the rule of the other start-frame counts. A first count of
138 was sized from the corner alone and left only 29.6 % margin on the slowest of 16
mismatch samples at ss_cold, which needs 106.5 cycles. The frame bench prints the
largest error with valid high over the whole first M3, judged at VTG 3.5 V on 80 Ohm
at the three corners (rows first_drive and first_valid_time). On the schematic at
VTG 3.5 V and 80 Ohm the row gives 2.04 mV at ss_cold, 0.94 mV at tt, 0.90 mV at
ff_hot, 1.18 mV at ss, 4.75 V, 105 C and 1.17 mV at tt, 4.75 V, -40 C, and over 16
mismatch samples 0.93 to 0.95 mV at tt and 1.78 to 2.46 mV at ss_cold (frame bench
with the count of 139, run outside CI with seeds 1 to 16). The bitstream bench's
pattern now starts from the LFSR state 458, so that both levels still have valid
high in the first M3's last 55 cycles. The cost is in CI's time: side by side at tt, the cycle
deck took 19,751 time points against 10,016 (extracted mirror, ``.options acct``,
``doc/ci_time.rst``), since it reads 19.5 us after valid.
