Wire faults
===========

The pass device in ``pomir_pass`` carries a replica current limit. A replica PMOS
of 1/560 of the pass device shares its gate and source, and a PMOS follower holds
the replica's drain at the pass drain's voltage, so the replica keeps its share in
triode near dropout. Three fifths of the replica current are compared with 75 uA
copied from IBIAS. The excess, mirrored four times, is sourced into the pass gate
toward VDH, which holds the pass current between 72 and 80 mA over the corners. A
second copy of the replica current, compared with 11 bias units, raises the
``limit`` flag at the VDDL level once the pass current passes 62 to 68 mA with
force_hi at ground. The largest current in normal use is 44 mA (VTG 3.5 V across
80 Ohm), where the compared current is 51 uA at ff_hot against the flag's 60 uA.

In normal operation the compared current stays well below 75 uA (34 uA at 27.3 mA,
ss_cold, and 51 uA at 44 mA, ff_hot), so the clamp's gate sits at VDH and the clamp
only leaks into the held gate. The limit itself is judged by
the project rows ``limit_low``, ``limit_high``, ``limit_flag`` and ``pm_limit``
(benches ``limit`` and ``limit_loop``), with force_hi at 0 V at every corner.

Running the faults
------------------

You run the faults with::

    make wire-faults VTG=2.5 RTD=128

Each fault is placed on the board as a variant of the cycle deck. The deck powers
up, runs the start frame and settles the first M3, then the fault is applied at
560 us and removed at 660 us, and the run ends at 760 us, still in the first M3. A
short is a switch of 1 mOhm, and an open wire is a switch of 1 TOhm in series with
the sense wire. Each run has its own folder under ``build/wire_faults/``, and at
most two runs go at once.

For each run the script prints:

- the current in the short, or the RTD current for an open wire, just before the
  fault is removed
- VDUT at the same time
- the pass device's peak and average dissipation over the fault, from its channel
  current and its source-drain voltage
- the flag's level before the fault is removed
- VDUT 100 us after the fault is removed

Results
-------

The table below was written by ``make wire-faults VTG=2.5 RTD=128`` from the
schematic on 2026-12-22, at the sign-off corners tt (5.0 V, 27 C), ss_cold
(4.75 V, -40 C) and ff_hot (5.25 V, 105 C). VTG is 2.5 V across 128 Ohm, where the
drive carries 19.5 mA and the pass device dissipates about 30 mW.

=====================================  =======  ============  ========  =========  ============  ========  ==============
Fault                                  Corner   Current (mA)  VDUT (V)  Peak (mW)  Average (mW)  Flag (V)  VDUT after (V)
=====================================  =======  ============  ========  =========  ============  ========  ==============
force_hi shorted to ground at the pin  tt       77.5          0.000     387        277           1.80      2.4996
RTD shorted, its four wires left       tt       74.4          0.000     288        285           1.80      2.4996
sense_hi wire open                     tt       19.7          2.516     31         31            0.00      2.4996
sense_lo wire open                     tt       19.4          2.477     31         31            0.00      2.4996
force_hi shorted to ground at the pin  ss_cold  79.6          0.000     378        271           1.62      2.4999
RTD shorted, its four wires left       ss_cold  75.5          0.000     267        265           1.62      2.4999
sense_hi wire open                     ss_cold  19.7          2.517     24         24            0.00      2.4999
sense_lo wire open                     ss_cold  19.4          2.478     25         25            0.00      2.4999
force_hi shorted to ground at the pin  ff_hot   74.7          0.000     388        293           1.98      2.4989
RTD shorted, its four wires left       ff_hot   72.1          0.000     304        300           1.98      2.4989
sense_hi wire open                     ff_hot   19.7          2.515     38         38            0.00      2.4989
sense_lo wire open                     ff_hot   19.3          2.477     38         38            0.00      2.4989
=====================================  =======  ============  ========  =========  ============  ========  ==============

VDUT returns to within 1 mV of its level before the fault 2 to 7 us after the fault
is removed, and 100 us later it lies within 5 uV of that level. Right after a short
is removed, the gate still holds the pass device at the limit, so VDUT overshoots to
3.6 to 4.4 V for about 1 us before the drive loop takes it back.

Note that the sequencer's hiccup is not built yet. A lasting short therefore stays
at the limit, and the average dissipation above is that of the fault window alone.
With the hiccup, a short is held at the limit for one M3 and then kept off for 63
frames.

Short of force_hi
-----------------

When force_hi is shorted, the sense wires fall to ground with it. The OTA then sees
only its built-in offset and pulls the held gate down at about 0.15 uA. The pass
current first jumps to about 35 mA, the saturation current at the gate voltage it
had, then rises slowly toward the limit. When the fault is removed, 100 us later, it
is within 2% of the figure of the ``limit`` bench. The flag rises 68 to 80 us after
the short, on this ramp.

Short of the RTD
----------------

When the RTD is shorted, VDUT is near 0 V while the sense wires still work, so the
OTA drives the gate with its full output current. The limit settles within a few
microseconds, and the clamp carries the OTA's current at the limit.

Open sense wire
---------------

An open sense wire leaves the drive on the 1 kOhm on-chip resistor from the force
pin to the sense pin, so the drive falls back to two-wire sensing. VDUT then moves
by a few tens of millivolts (16 mV up with sense_hi open and 23 mV down with
sense_lo open, at VTG 2.5 V). The current stays near its normal value and the flag
stays low.
