# POMIR

POMIR is constant-voltage RTD drive and current-sense IP in SKY130 for an industrial
thermal flow-meter chip. It holds a target voltage VTG of 1.0 to 3.5 V across an
external Pt100 and returns the RTD current through a 32:1 mirror, so that the
resistance is R = VTG/(32 IMEAS). The error amplifier's offset is removed by
periodic self-calibration: in modes M1 and M2 the amplifier sets the level-shift
currents IA and IB, which are held on capacitors for the drive mode M3. A
SystemVerilog sequencer repeats M1 and M2 every millisecond.

```
 VDH ── pomir_pass ── force_hi ── wire ── Pt100 ── wire ── force_lo ── pomir_mirror ── VSS
          │ gate (C3, S3),      │  1 kOhm      │  1 kOhm                │
          │ replica limit    sense_hi       sense_lo                 imeas = IRTD/32
 pomir_ota ◄── INP ◄── RA ◄── MUX ◄──┘ or VREF1  │
     out   ◄── INN ◄── RB ◄── MUX ◄─────────────┘ or VREF2 (VREF3 on INN in M1)
     ├── SA ── CA ── IA trim share on INP (coarse share from VREF1 through RA')
     └── SB ── CB ── MP1, MN5 ── IB sink on INN
 pomir_sequencer (VDDL, reset by vdh_ok, hiccup on limit) ── level shifters, forced open by pomir_supply_ok ── every switch
 source followers ── pomir_test_mux ── atest
```

## Results

Every figure below comes from one whole run of `signoff run signoff/pomir.toml` and
`signoff run signoff/pomir_mirror.toml` in the CI run on a clean clone of commit
16f504d, as CI runs them. The sense
mirror is drawn, so every run simulates its extracted layout (capacitance only),
while the other blocks are simulated from their schematics. A figure marked
schematic and extracted mirror comes from such a run. The corners are those of
`signoff/pomir.limits.toml`: tt (5.0 V, 27 C), ss_cold (4.75 V, -40 C) and ff_hot
(5.25 V, 105 C).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Source |
|---|---|---|---|---|---|---|
| \|VDUT - VTG\| 19.5 us after valid rises in the first M3, VTG 2.5 V, 128 Ohm (function) | 3 mV | 0.52 | 0.64 | 0.42 | cycle | schematic, extracted mirror |
| \|VDUT - VTG\| at VTG 1.0 V (accuracy_range) | 3 mV | 0.066 | 0.18 | 0.34 | cycle | schematic, extracted mirror |
| \|VDUT - VTG\| at VTG 3.5 V (accuracy_range), limit built | 3 mV | 0.79 | 1.16 | 0.68 | cycle | schematic, extracted mirror |
| \|VDUT - VTG\| over 16 mismatch samples (accuracy_mismatch) | 3 mV | 0.51 to 0.52 | | | cycle | schematic, extracted mirror |
| \|VDUT - VTG\| as valid rises (project row valid_settled) | 3 mV | 0.52 | 0.64 | 0.42 | cycle | schematic, extracted mirror |
| Largest \|VDUT - VTG\| while valid is high in the first M3 after the start frame, VTG 3.5 V, 80 Ohm (project row first_drive) | 3 mV | 0.94 | 2.04 | 0.90 | frame | schematic, extracted mirror |
| Time with valid high in that M3 (project row first_valid_time) | 20 us | 220 | 220 | 220 | frame | schematic, extracted mirror |
| VDUT droop over a 1 ms hold at 105 C | 1 mV | 0.022 | 0.020 | 0.033 | droop | schematic, extracted mirror |
| Measured-resistance noise, 1 Hz to 1 kHz, estimate from .noise | 4 mOhm | 1.91 | 2.13 | 1.75 | noise | schematic, extracted mirror |
| Measured-resistance noise with the share that each calibration freezes (project row noise_total) | 4 mOhm | 2.98 | 3.03 | 3.00 | model | model, from the schematic's blocks |
| Mirror linearity after a one-point trim at 19.5 mA | 0.2 % | 0.0015 | 0.00061 | 0.0042 | mirror | extracted mirror |
| Mirror linearity over 32 mismatch samples | 0.2 % | 0.070 | | | mirror | extracted mirror |
| Mirror linearity, the mirror alone (pomir_mirror configuration) | 0.2 % | 0.0020 | 0.0010 | 0.0048 | mirror | extracted mirror |
| Drive-loop phase margin, worst of 80 and 160 Ohm, VTG 1.0 and 2.5 V | 55 deg | 67.8 | 72.6 | 58.3 | loop_drive | schematic, extracted mirror |
| Drive-loop phase margin at VTG 3.5 V, 160 Ohm | 55 deg | 76.3 | 87.8 | 63.4 | loop_drive | schematic, extracted mirror |
| M1 and M2 calibration loop phase margins | 45 deg | 87.4, 87.0 | 87.6, 87.2 | 87.2, 86.7 | loop_cal | schematic, extracted mirror |
| Share of VDH power in the RTD, VTG 3.5 V, 128 Ohm, VDH 5.25 V | 62 % | 64.0 | 63.9 | 63.9 | power | schematic, extracted mirror |
| Quiescent power, RTD and IMEAS excluded | 4 mW | 1.24 | | | power | schematic, extracted mirror |
| Pass current with force_hi at 0 V (project rows limit_low, limit_high) | 60 to 90 mA | 78.3 | 80.0 | 74.7 | limit | schematic, extracted mirror |
| Limit flag while the limit acts (project row limit_flag) | 1.4 V | 1.80 | 1.62 | 1.98 | limit | schematic, extracted mirror |
| Current-limit loop phase margin (project row pm_limit) | 45 deg | 88.7 | 87.5 | 89.5 | limit_loop | schematic, extracted mirror |
| Largest \|VDUT - VTG\| while C3 holds the drive through the first regular frame's M1 and M2 (project row frame_hold) | 3 mV | 0.55 | 0.65 | 0.45 | frame | schematic, extracted mirror |
| The same, averaged over M1 and M2 (project row frame_hold_average) | 3 mV | 0.52 | 0.62 | 0.39 | frame | schematic, extracted mirror |
| Largest \|VDUT - VTG\| while valid is high in the first regular frame (project row frame_drive) | 3 mV | 0.51 | 0.64 | 0.40 | frame | schematic, extracted mirror |
| Model against transistors on IMEAS at VTG 2.5 V, 128 Ohm (model_agreement) | 0.3 % | 0.017 | 0.022 | 0.012 | model | model against schematic, extracted mirror |
| \|VDUT - VTG\| from the model at VTG 1.0 and 3.5 V (project row model_range) | 3 mV | 0.089 | 0.20 | 0.19 | model_range | model |
| Droop over a 1 ms hold at 105 C from the model (project row model_droop) | 1 mV | 0.026 | 0.026 | 0.026 | model_range | model |
| Sequencer self-checking bench: failures (logic_bench) | 0 | 0 | | | sequencer | RTL |
| Sequencer outputs unknown after reset (logic_reset) | 0 | 0 | | | sequencer | RTL |
| Routing and DRC violations in the stock OpenROAD flow (flow_violations) | 0 | 0 | | | flow | sequencer's layout |
| Worst setup slack, slow and fast corners, 5 % derate (flow_setup_slack) | 0 ns | 18.01 (judged once) | | | flow | sequencer's layout |
| Worst hold slack, slow and fast corners, 5 % derate (flow_hold_slack) | 0 ns | 0.141 | | | flow | sequencer's layout |
| Two-level mode: \|VDUT - VTG_H\| with valid high after the start frame and a regular frame of level H, VTG_H 3.5 V, VTG_L 1.0 V, 128 Ohm (project row level_high) | 3 mV | 0.79 | 1.70 | 0.75 | bitstream | schematic, extracted mirror |
| Two-level mode: \|VDUT - VTG_L\| with valid high after the start frame and a regular frame of level L (project row level_low) | 3 mV | 0.068 | 0.18 | 0.34 | bitstream | schematic, extracted mirror |
| Two-level mode: \|VDUT - VTG_H\| 10 us after a level edge from L to H, 2.18 V on 80 Ohm (project row level_settle_rise_80) | 3 mV | 0.39 | 0.33 | 0.36 | level_step | schematic, extracted mirror |
| Two-level mode: \|VDUT - VTG_L\| 10 us after a level edge from H to L, 80 Ohm (project row level_settle_fall_80) | 3 mV | 0.11 | 0.18 | 0.17 | level_step | schematic, extracted mirror |
| Two-level mode: \|VDUT - VTG_H\| 10 us after a level edge from L to H, 3.25 V on 160 Ohm (project row level_settle_rise_160) | 3 mV | 0.31 | 2.88 | 0.24 | level_step | schematic, extracted mirror |
| Two-level mode: \|VDUT - VTG_L\| 10 us after a level edge from H to L, 160 Ohm (project row level_settle_fall_160) | 3 mV | 0.013 | 0.15 | 0.49 | level_step | schematic, extracted mirror |
| Two-level mode near dropout: rise to within 3 mV of 3.5 V on 128 and 160 Ohm (project row level_settle_dropout) | 43 us | | 40.2, 6.3 | | level_step | schematic, extracted mirror |
| Two-level mode: droop at level L over a 2 ms hold at 105 C (project row level_droop) | 1 mV | | | 0.0036 | level_droop | schematic, extracted mirror |
| Two-level mode: droop of either level's holds over 2 ms at 105 C from the model (project row model_level_droop) | 1 mV | 0.053 | 0.053 | 0.052 | model_range | model |

The drawn mirror passes DRC and LVS, and its layout fault (the output unit's source
strap without its via) is caught by LVS. The current-limit fault (the replica drawn
twice as wide) is caught by limit_low. The model fault (CA drawn at 22 um by 22 um
instead of its 100 pF) is caught by model_droop, and the logic fault (a gap left
out, so two modes overlap) by logic_bench. Before calibration the drive offset over 16
mismatch samples at tt (offset bench, schematic) spans 11.0 to 22.3 mV. The 2 mOhm
stretch rows for noise, from .noise and with the frozen share, are missed.

The level-shift sinks are degenerated, and MP1's degeneration slows every M2 from
about 25 to 20 kHz, so the noise that each M2 freezes is 43 to 48 uV at the input,
and the model's total with the .noise figure is 2.99 to 3.04 mOhm, within the noise
row's 4 mOhm at every corner (noise_total). The frozen variance is 2.8 to 3.3 times
smaller than with the former sinks (model). `make calnoise` checks the formula for
the frozen error on transistors, and `doc/calibration_noise.rst` gives its results.
The multiplexer nodes no longer float in the gaps, so frame_hold is met at every
corner.

The datasheet, `doc/datasheet.rst`, is written as a user guide with every row's
limit, worst value and source from a named sign-off run, and its main curves.

![The sense mirror as drawn](doc/pomir_mirror_layout.png)

The mirror is one row of 33 units with the output unit at its centre and 2-finger
dummies at both ends. Each unit is a main device of 4 fingers of 600 um under a
cascode of 2, and returns its source through a strap of equal length, width and via
count to one star plate. `make pex` gives 23.1 pF of wiring capacitance and a
largest source-path difference of 0.071 Ohm between units, a ratio error of 0.05 to
0.064 % computed from the drawn geometry and the kit's sheet and via resistances.

The rows not met yet, and every part of the specification not built yet, are listed
with their reasons in `signoff/pending`.

## Operation

![VDUT, IMEAS and the modes from power-up into the first M3](doc/cycle_tt.png)

The plot was written by `make sim CORNER=tt VDH=5.0 TEMP=27` from the schematic at commit 8c127be. In
the start frame's M2 the OTA already drives the pass gate, so VDUT is near VTG when
the first M3 begins. As the slew aid pulls the pass gate down early in that M2, VDUT
overshoots VTG by about 0.2 V for a few microseconds, while valid is low.

VTG is set by the references, VTG = VREF1 - VREF2, with VREF2 = 0.9 V and
VREF3 = 0.7 V. The sequencer is held in reset while rst_n or vdh_ok is low, and
leaves it two clocks after both are high. The clock is 250 kHz. The sequencer runs a
start frame with M1 of 25 cycles and M2 of 30, then regular frames of 250 cycles
(1 ms):

| Mode | Cycles | Time | Closed | Pass gate |
|---|---|---|---|---|
| M1 | 25 (25 in the start frame) | 100 us | RA top to VREF1, RB top to VREF2, INN to VREF3, SA | held on C3 |
| gap | 2 | 8 us | RA top to VREF1, RB top to VREF2, INN to VREF3 | held on C3 |
| M2 | 25 (30 in the start frame) | 100 us (120 us) | RA top to VREF1, RB top to VREF2, INN to RB, SB | held on C3 (driven by the OTA in the start frame) |
| gap | 2 | 8 us | RA top to VREF1, RB top to VREF2, INN to RB | held on C3 |
| M3 | 194 | 776 us | RA top to sense_hi, RB top to sense_lo, INN to RB, S3 | driven by the OTA |
| gap | 2 | 8 us | RA top to VREF1, RB top to VREF2, INN to RB in the first cycle and to VREF3 in the second | held on C3 |

No multiplexer node is left open in a gap, because an open RA top lets the IA sink
pull INP toward ground. The resistor tops move between the references and the sense
wires at the edges where S3 closes and opens, since the sense switches kick
sense_hi by 30 to 40 mV for a few nanoseconds as they switch, which a drive held on
C3 would keep. INN has its own VREF3 control (ref3), apart from SA's phi1. In reset
every switch is open, and through the hiccup the nodes stay on the references.

IMEAS equals VTG/(32 R) only in M3, so you must sample it only while valid is high.
valid rises 5 cycles (20 us) into M3, and 139 cycles (556 us) into the first M3 after
a start frame, because that M3 starts from the M2 level on C3, and near dropout (VTG
3.5 V on 80 Ohm at ss, -40 C) the drive needs up to 106.5 cycles to settle within
0.1 mV.
The limit flag clears valid at once, without waiting for the clock: in the wire-fault
runs valid fell 2.9 to 3.2 ns after the flag rose (`make wire-faults` at tt,
schematic, commit 34c5dd1).

The start frame has a slew aid (`cells/pomir_start_aid.spice`). An undegenerated
PMOS pair senses INP - INN, and only the part of its current beyond a fixed share of
its 20 uA tail reaches the OTA output, pushed in during M1 and pulled out during the
start frame's M2. The aid is silent while INP - INN lies between about -14 and +46 mV,
which holds the OTA's balance at every corner and mismatch sample, so the held
gates keep the same law in every frame and no switch touches a hold node.

## Protection and start-up

A replica of 1/560 of the pass device, with its drain held at the pass drain's
voltage, limits the drive current to 60 to 90 mA. Above the limit a clamp sources
current into the pass gate toward VDH, and the flag limit rises at the VDDL level
from about 62 to 68 mA with force_hi at ground. A short dissipates 0.27 to 0.39 W
in the pass device (`doc/wire_faults.rst`). When the flag is seen on every cycle of
an M3 after its first 3, the sequencer follows that M3 with a hiccup of 63 frames
with drive_en low and then a start frame, so a lasting short draws the limit for
1 ms in every 64. 1 kOhm on chip joins force_hi to sense_hi
and force_lo to sense_lo, so an open sense wire falls back to two-wire sensing.

pomir_supply_ok compares 0.44 of VDH with VDDL and raises vdh_ok at 2.28 times
VDDL (3.68 to 4.51 V of VDH over the VDDL range), with about 0.1 V of hysteresis.
Hold rst_n low until VDH is within its range, at power-up and whenever VDH has fallen
below it, since a start frame that runs while VDH still rises leaves a wrong
calibration. The start-up cases and the drive from a pass gate at VDH are recorded in
`doc/startup.rst`.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdh, vss | supply | 4.75 to 5.25 V | Analog supply and ground |
| vddl | supply | 1.62 to 1.98 V | Logic supply, sensed by pomir_supply_ok |
| force_hi, sense_hi | out, in | up to VDH | Pass drain to the RTD top, and its sense wire |
| force_lo, sense_lo | in, in | 0.6 to 1.0 V | RTD return into the mirror, and its sense wire |
| imeas | out | 2 V to VDH | Mirror output, sinks IRTD/32 |
| vref1, vref2, vref3 | in | | VREF2 = 0.9 V, VREF1 = VREF2 + VTG, VREF3 = 0.7 V. No reference may rise above VDH, before VDH arrives either, because each reference pin then conducts into VDH through junctions, limited only by its source impedance |
| ibias | in | | 10 uA sunk by the chip's bias from a PMOS diode in pomir_ota |
| atest | out | | Test mux output |
| vdh_ok | out | VDDL | High once VDH passes 2.28 times VDDL; holds the sequencer in reset until then |
| limit | out | VDDL | High while the current limit acts |
| phi1, phi2, phi3, phi12, phi23, ref3, s3, drive_en and their _n | in | VDDL | Sequencer controls in both polarities |
| mux_en, t0 to t3 and their _n | in | VDDL | Test mux controls from the sequencer |

The sequencer (`rtl/pomir_sequencer.sv`) runs at VDDL:

| Pin | Direction | Description |
|---|---|---|
| clk | in | 250 kHz clock, 2 ns edges |
| rst_n | in | Reset, low active; released two clocks after both rst_n and vdh_ok are high |
| vdh_ok, limit | in | From POMIR, each through a two-flop synchroniser |
| step_mode | in | Production test: holds M1, M2 and M3 until a step pulse |
| step | in | One pulse moves from each held mode to the next, through its gap |
| tmux_en, tsel[1:0] | in | Test mux on, and its selection: 0 OTA output, 1 CA, 2 CB, 3 pass gate |
| the controls above | out | Each straight from a flop |
| valid | out | High in a settled M3 only, never while the limit acts or in step mode |

With tmux_en low, mux_en and every t are low and the followers are off. A change
of tsel opens every gate for one cycle before the new one closes. The tester reads
atest only in step mode's held modes, and takes IMEAS with the mux off.

## Using it

On a fresh machine of this project's kind, these two commands set up the Python
environment, build the sequencer and run the whole circuit, then run the tests:

```
make sim CORNER=tt VDH=5.0 TEMP=27
make test
```

`make sim` writes a plot of VDUT, IMEAS and the modes under `build/`. An unknown
corner, a supply or temperature outside the specification's range or a missing kit
stops it with a message. The other targets are:

| Target | What it runs |
|---|---|
| `make noise` | The noise bench, printing the integrated measured-resistance noise, an estimate from .noise |
| `make findings` | The start-up and supply-order cases, each a variant of the cycle bench |
| `make startup` | The VDH detector deck, the M3 drive released from the gate at VDH, and the kept stuck-drive deck |
| `make wire-faults` | force_hi shorted, the RTD shorted and each sense wire open, at the three corners |
| `make compliance` | The largest VTG within 3 mV against R, at ss, 4.75 V, -40 C and at typical, plotted in `doc/compliance.png` |
| `make crossings` | Each block's shortest bench at the crossings of the specification's ranges, recorded in `doc/crossings.rst` |
| `make layout` | Draws the sense mirror in Magic under `build/layout/` and plots it to `doc/pomir_mirror_layout.png` |
| `make pex` | Extracts the mirror and prints its wiring capacitance and the spread of its units' source paths |
| `make model` | Fits the model from block runs at one corner (for example `make model CORNER=ss VDH=4.75 TEMP=-40`), prints its parameters and figures, and writes them with its linearity sweep, spectra and 2000 frames under `build/model/` |
| `make bitstream CORNER=tt` | The bitstream bench at one corner, again with VDH stepping 0.15 V in a held slot, and the plot `doc/bitstream_tt.png` |
| `make tester` | The production procedure at one corner: step mode with test-mux reads, a free frame, IMEAS against a known resistor and the gain trim; fails on a read outside its window |
| `make tester-levels` | The production procedure in the two-level mode at one corner: step mode through the two-level start frame with reads of both levels' hold nodes, then IMEAS and a gain trim at each level |
| `make tester-ranges` | The held nodes over VTG, VDH and RTD and the test mux followers' shifts at tt and at ss and ff at both temperature ends, checked against the ranges behind the tester's windows |
| `make calnoise` | The transistor check of the frozen calibration noise at one corner: 128 M2 calibrations with a seeded noise source in series with INP, against sigma^2 = S_in (pi/2) f_u, recorded in `doc/calibration_noise.rst` |
| `make ci-times` | The seconds of every bench of the last `signoff run` under `build/signoff/`, as the table below |
| `make logic` | The sequencer's self-checking bench and reset test in Icarus |
| `make flow` | The sequencer through OpenROAD-flow-scripts (sky130hd, slow and fast corners) |
| `make datasheet RUN=... MIRROR_RUN=... NAME=...` | Writes `doc/datasheet.rst` from a sign-off run's spec table and values |
| `make plots CORNER=tt` | The datasheet's plots, from the schematic with the extracted mirror and from the model |

The runs that CI does not make (findings, startup, wire faults, compliance,
crossings, calnoise, the tester, its two-level run and its ranges) were run outside CI from the schematic, and their results
are kept in `doc/`. CI's sign-off fits the model at every corner in the bench model.

The project needs `signoff`, the sign-off command installed on this machine. CI
builds everything from source (the sequencer and the mirror's layout), runs `make
test`, then `signoff run` whole on `signoff/pomir.toml` and `signoff/pomir_mirror.toml`,
and prints `signoff/pending`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

A whole CI run on a clean clone of commit 16f504d with an empty HOME took 47 minutes
on this machine's 8 cores (06:05 to 06:53 by the CI log), of which `signoff run
signoff/pomir.toml` took 43 minutes and `signoff run signoff/pomir_mirror.toml` 3.
Every row passed, including the new rows first_drive and first_valid_time. pomir ended
SIGNOFF OPEN, since its only failure is the level-steering fault that stands in
`signoff/pending`, pomir_mirror ended SIGNOFF PASS, and `.ci/run` exited 0.

The simulation summed 15,334 s against 8,852 s at 57a7d4a. Valid now rises 139
cycles into the first M3 after a start frame instead of 26, and the cycle, power and
model decks read after it, so the cycle runs took 252 s each against 107 s (19,751
against 10,016 time points side by side at tt, `doc/ci_time.rst`), the power runs
252 s against 135 s and the model runs 287 s against 173 s. The frame bench runs at
three more points for first_drive (six runs of 380 s against three of 327 s).
Benches whose runs kept their length ran slower too (bitstream 810 s against 653 s,
droop 114 s against 95 s), which was not traced. The sum is 140 % of ba85e45's
10,943 s, far from the aim of 30 %. A machine three times slower with 2 cores would
need about 6.4 hours, beyond the 120 minutes that CI allows, and `signoff/pending`
records it.

`make ci-times` reads every run's own time from the sign-off folders. From that CI
run:

| Bench | Runs | Seconds a run | Seconds | Share |
|---|---|---|---|---|
| pomir: cycle | 25 | 252 | 6310 | 41.1 % |
| pomir: bitstream | 3 | 810 | 2431 | 15.9 % |
| pomir: frame | 6 | 380 | 2283 | 14.9 % |
| pomir: power | 4 | 252 | 1008 | 6.6 % |
| pomir: model | 3 | 287 | 862 | 5.6 % |
| pomir: level_step | 8 | 57 | 456 | 3.0 % |
| pomir: loop_drive | 15 | 25 | 370 | 2.4 % |
| pomir: droop | 3 | 114 | 342 | 2.2 % |
| pomir: faults/level_steering/level_step | 3 | 73 | 219 | 1.4 % |
| pomir: level_droop | 1 | 217 | 217 | 1.4 % |
| pomir: faults/hold_cap_a/model_range | 3 | 56 | 169 | 1.1 % |
| pomir: model_range | 3 | 50 | 151 | 1.0 % |
| pomir: flow | 1 | 137 | 137 | 0.9 % |
| pomir: mirror | 35 | 3 | 95 | 0.6 % |
| pomir_mirror: mirror | 3 | 29 | 88 | 0.6 % |
| pomir: loop_cal | 3 | 23 | 70 | 0.5 % |
| pomir: noise | 3 | 18 | 53 | 0.3 % |
| pomir: faults/sequencer_gap/sequencer | 1 | 20 | 20 | 0.1 % |
| pomir: sequencer | 1 | 17 | 17 | 0.1 % |
| pomir: limit_loop | 3 | 5 | 16 | 0.1 % |
| pomir: faults/pass_replica_ratio/limit | 3 | 3 | 9 | 0.1 % |
| pomir: limit | 3 | 2 | 7 | 0.0 % |
| pomir: offset | 16 | 0 | 5 | 0.0 % |
| all | 149 | | 15334 | 100 % |

The whole-circuit decks (cycle, bitstream, frame, power, droop, level_droop and the
model's own cycle run) take 88 % of the simulation. `doc/ci_time.rst` gives where a
cycle run spends its time and what was tried.

## Two-level mode

With two_level high, POMIR drives one of two calibrated levels on the sequencer's
level input, for a thermal sigma-delta loop that heats and senses with the same RTD:
VTG_H = VREF1 - VREF2 while level is high, VTG_L = VREF4 - VREF2 while it is low,
with VTG_L from 1.0 V up to VTG_H. Each level has its own held IA trim share and IB
share (CA_H, CB_H, CA_L, CB_L). The steering level lev sends the active shares'
currents onto INP and INN and the idle ones into dummy diodes at the same voltages,
and RA' follows the level's reference, so a level change moves no hold node. With
two_level low, POMIR works exactly as in single-level operation, and every row
above is taken that way.

| Pin | Direction | Description |
|---|---|---|
| vref4 | in | Level L's reference, VREF2 + VTG_L |
| two_level | in (sequencer) | Selects the two-level mode; set it before reset is released |
| level | in (sequencer) | Sampled on the clock: 1 for VTG_H, 0 for VTG_L, acting in M3 only |
| level_now | out (sequencer) | From a flop: the level that the drive holds in this cycle, which the decimator counts |
| sa_h, sa_l, sb_h, sb_l, ref1, ref4, lev, t1l, t2l and their _n | in | Per-level hold switches, RA's top on VREF1 or VREF4, the steering level and the CA_L and CB_L test reads |

The start frame calibrates level H and then level L (M1 and M2 of each, 25 and 30
cycles), and the regular frames calibrate H and L in turn, so each level is refreshed
every 2 ms. In M3 the drive follows level on the clock. While M1, M2 and the gaps
hold the pass gate on C3, the drive keeps the level of the last M3 and level_now
says so. valid falls at every level change and rises 14 cycles (56 us) later, 1.3
times the slowest level step found: 40.3 us from VTG_L 1.0 V to VTG_H 3.5 V on
128 Ohm at ss, 4.75 V, -40 C (level_step bench, schematic). A 10 kHz modulator has
25 clocks a bit.

A step from L to H is the slower one. The largest VTG_H for which the drive is within
3 mV of its new level 10 us after the edge, at tt, ss_cold and ff_hot with VTG_L at
1.0 V (level_step bench, schematic, run outside CI on the working tree at 6178b58):

| RTD | Largest VTG_H | Slowest rise to 3 mV | Above it |
|---|---|---|---|
| 80 Ohm | 2.18 V | 7.4 us (ss_cold) | the top of the IRTD range, 27.3 mA |
| 128 Ohm | 3.0 V | 8.8 us (ss_cold) | 3.25 V takes 11.1 us at ss_cold, 3.5 V 40.3 us |
| 160 Ohm | 3.25 V | 9.96 us (ss_cold) | 3.5 V takes 10.3 us at tt |

`make bitstream` at tt (schematic with the extracted mirror, commit 8c127be) ran the
bitstream bench, 21 bits of a fixed pseudo-random pattern at 10 kHz through the
two-level start frame and a regular frame of each level, and then the same run with
VDH stepping by 0.15 V at 1,329 us, inside the first regular frame's M1 while C3
holds the drive. The energy delivered to the RTD over the 21 bits was 5,011 ppm below
the energy that level_now counts in the plain run and 2,827 ppm above it with the
step, so the step in a held slot moved the record by 7,838 ppm. The held drive
follows VDH through the pass device's output conductance, and every later held slot
at the stepped VDH keeps part of that move. Against the asked bits (level rather than
level_now) the record differs by 6.7 %, since the held slots deliver the last M3's
level whatever the modulator asks.

![Two-level drive under a 10 kHz bitstream](doc/bitstream_tt.png)

The model (`pomir/model.py`) carries the long record: 400 frames of a first-order
modulator's bits at 37 % duty, each level with its static error, the frozen error of
its own last M2, its droop and the drive loop's settling after each level edge. At
tt (model fitted by `make model`) the energy delivered runs 0.70 % below the energy
that level_now counts, almost all of it the settling after level edges. The
measured-resistance noise with each level's frozen share is 2.13 mOhm at VTG_H
3.5 V and 7.44 mOhm at VTG_L 1.0 V on 128 Ohm (model, tt), since the same input
noise is a larger share of a smaller VTG.

## Production test

`make tester` holds each mode in step mode and reads CA in M1, the OTA output and
CB in M2, and the OTA output and the pass gate in M3 at atest. It then runs a free
frame with the mux off and takes IMEAS against the known resistor. A part passes when
every read lies in its window, the mode pins are high at each read, VDUT stays within
3 mV of VTG both in the held M3 and in the free frame, and IMEAS lies within 1 % of
VTG/(32 R). The gain trim that IMEAS gives is applied to every later reading.

Each follower in the test mux shifts its node by one gate-source voltage at 5 uA.
The PMOS follower on CA sits in its own well and lifts the node, while the NMOS
followers on the OTA output, CB and the pass gate drop theirs, with body effect. A
window is the node's range plus the shift range of its follower type, widened by
50 mV on each side and rounded outward to 50 mV. A further node read through a
follower of the same type gets its window the same way.

`make tester-ranges` finds both ranges again and fails if a window no longer holds
them. It searches the held nodes at 12 points, VTG 1.0, 2.5 and 3.5 V by VDH 4.75
and 5.25 V by RTD 80 and 160 Ohm, with the hold-point search of the drive-mode
benches (`benches/hold_range.sp`). It then sweeps the test mux's follower devices
alone, biased as in the mux and loaded with the tester's 10 MOhm
(`benches/follower_shift.sp`), at both VDH ends. Both run at tt, 27 C and at ss and
ff at -40 and 105 C, since the PMOS shift is widest at ss, -40 C and narrowest at
ff, 105 C. The figures below come from that run on the schematic at commit e1e0595,
whose cells are those of b95d4a3.

| Node | Range found | Kept |
|---|---|---|
| CA in M1 | 1.0948 V (ff, 105 C, VTG 1.0 V) to 1.8250 V (ff, -40 C, VTG 3.5 V) | 1.05 to 1.85 V |
| CB in M2, and the OTA output there | 3.3560 V (ss, -40 C, VDH 4.75 V) to 4.1068 V (ff, 105 C, VDH 5.25 V) | 3.35 to 4.15 V |
| Pass gate in M3, and the OTA output there | 2.4697 V (ss, -40 C, VTG 3.5 V, VDH 4.75 V, 80 Ohm) to 4.3593 V (ff, 105 C, VTG 1.0 V, VDH 5.25 V, 160 Ohm) | 2.45 to 4.40 V |

| Follower shift | tt, 27 C | ss, -40 C | ss, 105 C | ff, -40 C | ff, 105 C | Kept |
|---|---|---|---|---|---|---|
| PMOS, on CA of 1.05 to 1.85 V | +1.273 to +1.289 | +1.406 to +1.433 | +1.231 to +1.263 | +1.305 to +1.319 | +1.124 to +1.141 | +1.12 to +1.44 V |
| NMOS, on nodes of 2.45 to 4.40 V | -1.672 to -1.275 | -1.744 to -1.354 | -1.689 to -1.261 | -1.666 to -1.290 | -1.603 to -1.192 | -1.75 to -1.19 V |

The NMOS rows cover the OTA output's follower (w=4) and those of CB and the pass
gate (w=2). The 50 mV guard is over four sigma of the followers' mismatch. Over 20
mismatch samples of the follower bench at tt, 5.0 V, 27 C, the PMOS shift has a sigma
of 11.8 mV and the NMOS shifts 4.2 to 8.0 mV. The mismatch of the held nodes
themselves is not in the guard.

| Read | Node | Follower | Window |
|---|---|---|---|
| ca_read_v | CA in M1 | PMOS | 2.10 to 3.35 V |
| out_m2_read_v | OTA output in M2 | NMOS | 1.55 to 3.05 V |
| cb_read_v | CB in M2 | NMOS | 1.55 to 3.05 V |
| out_m3_read_v | OTA output in M3 | NMOS | 0.65 to 3.30 V |
| pgate_read_v | Pass gate in M3 | NMOS | 0.65 to 3.30 V |

The reads below come from `make tester` on the schematic at commit b95d4a3, VTG
2.5 V and 128 Ohm, and every one of them lies in the windows above. Each node's own
value is given next to its read. The ss_cold run was made again at commit e1e0595
with these windows and passed with the same reads in 302 s.

| Read | tt (5.0 V, 27 C) | ss_cold (4.75 V, -40 C) | ff_hot (5.25 V, 105 C) |
|---|---|---|---|
| CA in M1, read (node) | 2.8638 V (1.5846) | 3.0659 V (1.6559) | 2.6365 V (1.5030) |
| OTA output in M2, read (node) | 2.2284 V (3.7267) | 1.8395 V (3.3560) | 2.6295 V (4.1067) |
| CB in M2, read (node) | 2.1619 V (3.7267) | 1.7816 V (3.3560) | 2.5508 V (4.1067) |
| OTA output in M3, read (node) | 2.2244 V (3.7219) | 1.8094 V (3.3198) | 2.6620 V (4.1452) |
| Pass gate in M3, read (node) | 2.1579 V (3.7219) | 1.7517 V (3.3198) | 2.5831 V (4.1452) |
| Mode pins at the reads and valid at IMEAS | 1.80 V | 1.62 V | 1.98 V |
| VDUT error in the held M3 | -0.495 mV | -0.619 mV | -0.381 mV |
| VDUT error in the free frame | -0.515 mV | -0.637 mV | -0.402 mV |
| IMEAS, against 610.352 uA | 610.169 uA | 610.140 uA | 610.227 uA |
| Gain trim | 1.000299 | 1.000347 | 1.000204 |
| ngspice time | 260 s | 292 s | 341 s |

### Two-level mode

`make tester-levels` runs the procedure with the two-level mode on from before
reset, at VTG_H 3.5 V and VTG_L 1.0 V (set them with VTG_HIGH and VTG_LOW) on the
known resistor. In step mode it holds the start frame's M1_H, M2_H, M1_L, M2_L and
M3 in turn. It reads CA_H in M1_H, the OTA output and CB_H in M2_H, CA_L in M1_L, the
OTA output and CB_L in M2_L, and the OTA output and the pass gate in the held M3 at
level H, where it also takes the drive error. It then releases step mode, and in the
M3 of the first regular frame takes IMEAS at level H, drops the level input, waits
for valid to rise again 14 cycles later and takes IMEAS at level L. Each level gets
its own gain trim from its IMEAS against VTG/(32 R), and each must lie within 1 %.

The step pulses and reads are timed from the frame schedule in `benches/schedule.sp`.
Each held mode runs its regular length, then 12 clocks a read, and a step pulse of
10 us rises half a clock after an edge. The test mux stays on through the whole held
start frame, so that no hold node shares charge with a follower turning on after its
calibration. The script prints the measured start of the free M3 against the schedule
and the cycles that valid stays low at the level change.

CA_L and CB_L are read through followers of the same types as CA_H and CB_H, so they
are judged on the same windows. Their node ranges were found on the single-level cells,
before the level L hold nodes were added. Level L's held values sit within 1 mV of
the single-level sweep at the same VTG: CA_L at VTG_L 1.0 V is 1.2557 V at tt against
1.2539 to 1.2564 V, and 1.3779 V at ss, -40 C against 1.3776 V. Both lie inside CA's
kept range of 1.05 to 1.85 V, so the range stays as it is.

The reads below come from `make tester-levels` on the schematic, VTG_H 3.5 V, VTG_L
1.0 V and 128 Ohm, and every one of them lies in its window. Each node's own value is
given next to its read. The tt column was run at commit 8c127be, with valid's count
after a start frame at 139 cycles, so the held M3 runs 452 us longer before its reads.
The ss_cold column is from commit 1ba916d, with the count at 26, and was not run again.

| Read | tt (5.0 V, 27 C) | ss_cold (4.75 V, -40 C) |
|---|---|---|
| CA_H in M1_H, read (node) | 3.0494 V (1.7730) | 3.2282 V (1.8214) |
| OTA output in M2_H, read (node) | 2.2284 V (3.7267) | 1.8395 V (3.3560) |
| CB_H in M2_H, read (node) | 2.1619 V (3.7267) | 1.7816 V (3.3560) |
| CA_L in M1_L, read (node) | 2.5399 V (1.2557) | 2.7939 V (1.3779) |
| OTA output in M2_L, read (node) | 2.2284 V (3.7267) | 1.8395 V (3.3560) |
| CB_L in M2_L, read (node) | 2.1619 V (3.7267) | 1.7816 V (3.3560) |
| OTA output in the held M3 at level H, read (node) | 2.1040 V (3.5785) | 1.6104 V (3.0801) |
| Pass gate in the held M3 at level H, read (node) | 2.0385 V (3.5785) | 1.5541 V (3.0801) |
| Mode and level pins at the reads, valid at each IMEAS | 1.80 V | 1.62 V |
| VDUT error in the held M3 at level H | -0.789 mV | -1.149 mV |
| VDUT error in the free M3 at level H | -0.777 mV | -1.155 mV |
| VDUT error in the free M3 at level L | -0.037 mV | -0.157 mV |
| IMEAS at level H, against 854.492 uA | 854.237 uA | 854.150 uA |
| IMEAS at level L, against 244.141 uA | 244.076 uA | 244.048 uA |
| Gain trim at level H | 1.000299 | 1.000401 |
| Gain trim at level L | 1.000265 | 1.000380 |
| Free M3's start against the schedule | +0.0 us | +0.0 us |
| Valid low at the change to level L | 14.0 cycles | 14.0 cycles |
| ngspice time | 838 s | 432 s |

The tt run went beside about ten other ngspice runs and the ss_cold run beside one, one thread each. ff_hot has not been run in this mode.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top level `pomir.spice` |
| `layout/` | The Magic Tcl script that draws the sense mirror |
| `rtl/` | The sequencer and its wrapper for ngspice's d_cosim |
| `tb/` | The sequencer's self-checking bench, its model of the analog part, and its reset test |
| `flow/` | The sequencer's configuration, constraints and timing scripts for OpenROAD-flow-scripts |
| `benches/` | ngspice decks, one for each bench named by the rows; `benches/model/` holds the model's block decks |
| `pomir/` | Python behind make: runs, plots, measurements, the model (`pomir/model.py`) and the datasheet's generator |
| `tests/` | pytest tests of the measurement code, decks of kept cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `signoff/` | Sign-off configuration, the locked rows and the pending list |
| `doc/` | Datasheet, design review, design failures, start-up, wire faults, crossings and plots |
