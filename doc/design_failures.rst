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
started, with the pass gate back at VDH by 546 us. The runs that could be probed
showed that, in the gap before M3, every switch was open, INN floated to -0.22 V,
INP was pulled to 0 V by its sink and the OTA output sat at its upper rail. The
suspected cause is that S3 then closes on an OTA whose inputs have not recovered,
but this was not shown.

Change: INN stays on RB through the gap between M2 and M3, where it has no reason to
be open, so it no longer floats there. The same variant of the deck still fails
after this change, and the cause is not found, because any added probe or measure
changes its time steps and the run then comes up. Every run of the sign-off benches
came up, including the 16 mismatch samples and the three frame runs. This failure
stays open.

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

The glitch stays open. The hold row is kept as it is, and a second project row
holds the level averaged over M1 and M2.

Impact ionisation in the mirror and the OTA
-------------------------------------------

The g5v0d10v5 NMOS models carry substrate current of 0.2 % of the drain current at
3.5 V and 1 % at 4 V. With one output cascode the sense mirror's ratio moved by 0.3 to
1 % with the IMEAS voltage. Two outer cascodes now share the IMEAS swing.

In the OTA the same effect held the output resistance to about 17 MOhm at 3.8 V.
The NMOS output cascode gate now follows the larger of the output and its bias
through two source followers, which gives about 500 MOhm. A0 is still 72 to 75 dB
over the drive range at tt (block bench), short of the 80 dB first-cut target.
