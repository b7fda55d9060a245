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
          │ gate (C3, S3)       │              │                        │
          │                  sense_hi       sense_lo                 imeas = IRTD/32
 pomir_ota ◄── INP ◄── RA ◄── MUX ◄──┘ or VREF1  │
     out   ◄── INN ◄── RB ◄── MUX ◄─────────────┘ or VREF2 (VREF3 on INN in M1)
     ├── SA ── CA ── IA trim share on INP (coarse share from VREF1 through RA')
     └── SB ── CB ── MP1, MN5 ── IB sink on INN
 pomir_sequencer (VDDL) ── level shifters, forced open by pomir_supply_ok ── every switch
 source followers ── pomir_test_mux ── atest
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from one whole
run of `signoff run signoff/pomir.toml` on a clean clone, as CI runs it. The corners
are those of `signoff/pomir.limits.toml`: tt (5.0 V, 27 C), ss_cold (4.75 V, -40 C)
and ff_hot (5.25 V, 105 C).

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| \|VDUT - VTG\| 100 us into M3, VTG 2.5 V, 128 Ohm (function) | 3 mV | 0.34 | 0.035 | 1.03 | cycle |
| \|VDUT - VTG\| at VTG 1.0 V (accuracy_range) | 3 mV | 0.085 | 0.078 | 0.20 | cycle |
| \|VDUT - VTG\| at VTG 3.5 V (accuracy_range) | 3 mV | 0.27 | 0.089 | 1.57 | cycle |
| \|VDUT - VTG\| over 16 mismatch samples (accuracy_mismatch) | 3 mV | 0.33 to 0.35 | | | cycle |
| \|VDUT - VTG\| as valid rises (project row valid_settled) | 3 mV | 0.34 | 0.035 | 1.03 | cycle |
| VDUT droop over a 1 ms hold at 105 C | 1 mV | 0.019 | 0.015 | 0.024 | droop |
| Measured-resistance noise, 1 Hz to 1 kHz, estimate from .noise | 4 mOhm | 2.60 | 2.91 | 2.33 | noise |
| Mirror linearity after a one-point trim at 19.5 mA | 0.2 % | 0.0019 | 0.0009 | 0.0044 | mirror |
| Mirror linearity over 32 mismatch samples | 0.2 % | 0.079 | | | mirror |
| Drive-loop phase margin, worst of 80 and 160 Ohm, VTG 1.0 and 2.5 V | 55 deg | 72.6 | 76.4 | 67.6 | loop_drive |
| Drive-loop phase margin at VTG 3.5 V, 160 Ohm | 55 deg | 79.7 | 88.4 | 73.1 | loop_drive |
| M1 and M2 calibration loop phase margins | 45 deg | 87.9, 87.6 | 88.3, 87.9 | 87.4, 87.3 | loop_cal |
| Share of VDH power in the RTD, VTG 3.5 V, 128 Ohm, VDH 5.25 V | 62 % | 64.4 | 64.4 | 64.4 | power |
| Quiescent power, RTD and IMEAS excluded | 4 mW | 0.45 | | | power |
| Largest \|VDUT - VTG\| while C3 holds the drive through the first regular frame's M1 and M2 (project row frame_hold) | 3 mV | 3.85 | 4.01 | 2.98 | frame |
| The same, averaged over M1 and M2 (project row frame_hold_average) | 3 mV | 0.70 | 1.33 | 0.37 | frame |
| Largest \|VDUT - VTG\| while valid is high in the first regular frame (project row frame_drive) | 3 mV | 0.34 | 0.11 | 1.02 | frame |

Before calibration the drive offset over 16 mismatch samples at tt (offset bench)
spans 11.0 to 22.3 mV. The 2 mOhm stretch row for noise is missed. frame_hold is
missed by a glitch of about 1 ns as the M2 switches close, which is described in
`doc/design_failures.rst`.

The rows not met yet, and every part of the specification not built yet, are listed
with their reasons in `signoff/pending`.

## Operation

![VDUT, IMEAS and the modes from power-up into the first M3](doc/cycle_tt.png)

The plot was written by `make sim CORNER=tt VDH=5.0 TEMP=27` from the schematic. In
the start frame's M2 the OTA already drives the pass gate, so VDUT is near VTG when
the first M3 begins.

VTG is set by the references, VTG = VREF1 - VREF2, with VREF2 = 0.9 V and
VREF3 = 0.7 V. After reset the sequencer runs a start frame with M1 and M2 of
200 cycles each, then regular frames of 1000 cycles:

| Mode | Cycles | Closed | Pass gate |
|---|---|---|---|
| M1 | 100 (200 in the start frame) | RA top to VREF1, RB top to VREF2, INN to VREF3, SA | held on C3 |
| gap | 2 | none | held on C3 |
| M2 | 100 (200 in the start frame) | RA top to VREF1, RB top to VREF2, INN to RB, SB | held on C3 (driven by the OTA in the start frame) |
| gap | 2 | INN to RB | held on C3 |
| M3 | 794 | RA top to sense_hi, RB top to sense_lo, INN to RB, S3 | driven by the OTA |
| gap | 2 | none | held on C3 |

IMEAS equals VTG/(32 R) only in M3, so you must sample it only while valid is high.
valid rises 20 cycles into M3, and 80 cycles into the first M3 after reset.

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| vdh, vss | supply | 4.75 to 5.25 V | Analog supply and ground |
| vddl | supply | 1.62 to 1.98 V | Logic supply, sensed by pomir_supply_ok |
| force_hi, sense_hi | out, in | up to VDH | Pass drain to the RTD top, and its sense wire |
| force_lo, sense_lo | in, in | 0.6 to 1.0 V | RTD return into the mirror, and its sense wire |
| imeas | out | 2 V to VDH | Mirror output, sinks IRTD/32 |
| vref1, vref2, vref3 | in | | VREF2 = 0.9 V, VREF1 = VREF2 + VTG, VREF3 = 0.7 V |
| ibias | in | | 10 uA sunk by the chip's bias from a PMOS diode in pomir_ota |
| atest | out | | Test mux output |
| phi1, phi2, phi3, phi12, phi23, s3, drive_en and their _n | in | VDDL | Sequencer controls in both polarities |
| tmux_en, t0 to t3 and their _n | in | VDDL | Test mux controls |

The sequencer (`rtl/pomir_sequencer.sv`) takes clk (1 MHz) and rst_n and gives the
controls above and valid.

## Using it

On a fresh machine of this project's kind, these two commands set up the Python
environment, build the sequencer and run the whole circuit, then run the tests:

```
make sim CORNER=tt VDH=5.0 TEMP=27
make test
```

`make sim` writes a plot of VDUT, IMEAS and the modes under `build/`. An unknown
corner, a supply or temperature outside the specification's range or a missing kit
stops it with a message. `make noise` runs the noise bench and prints the
integrated measured-resistance noise, which is an estimate from .noise.
`make findings` runs the start-up and supply-order cases of the plan review.

The project needs `signoff`, the sign-off command installed on this machine. CI
builds everything from source, runs `make test`, then `signoff run
signoff/pomir.toml` whole, and prints `signoff/pending`. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in
`signoff/pending`.

A whole CI run on a clean clone took 18.5 minutes on this machine's 8 cores, of
which the spec check took 1098 s for 107 simulations. It ended with SIGNOFF OPEN,
because the rows listed in `signoff/pending` are still open. The check spreads its
simulations over the cores, so a machine with fewer cores takes longer.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block, and the top level `pomir.spice` |
| `rtl/` | The sequencer and its wrapper for ngspice's d_cosim |
| `benches/` | ngspice decks, one for each bench named by the rows |
| `pomir/` | Python behind make: runs, plots, measurements |
| `tests/` | pytest tests of the measurement code |
| `signoff/` | Sign-off configuration, the locked rows and the pending list |
| `doc/` | Design review and design failures |
