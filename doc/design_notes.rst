=====================
dock-coil design notes
=====================

Each note records a design failure met while building the macro, with its
cause and the fix. Figures are from the schematic unless a note says
otherwise.

1. Operating point
==================

1.1 Pad diodes stopped the operating point
------------------------------------------

The operating point failed gmin and source stepping, fell back to a
transient start, and gave VMID near 9 mV instead of 0.9 V. The cause is the
plain sky130_fd_pr__diode_pd2nw_05v5, whose 0.6 nOhm internal series
resistance makes the matrix ill-conditioned. Even a divider with that one
diode failed. The kit's ESD variants (pw2nd_05v5_esd and pd2nw_05v5_esd),
which replace that resistance by 1.1 Ohm, let the operating point converge,
and the pads used them until the failure of note 1.2.

1.2 Kit diodes at the tank pad stopped the transient
----------------------------------------------------

The trim at 1.1 uH stopped with a time step too small, each time at a DRV
falling edge near the tank's negative peak, when the tank pad went about
0.1 V below VSS. Changing the integration method, the tolerances, gmin,
itl4, rshunt, minbreak, the time step or the clock's phase only moved the
stop, and the same run finished once the tank pad's ESD diodes were taken
out. The kit's diode models (plain and ESD variants) behave this way at
forward bias here. The pads now model their ESD diodes as the drain
junctions of an off grounded-gate NMOS and an off PMOS with its gate at VDD,
of about the same junction area, which is the structure of a clamp in any
case.

2. Devices
==========

2.1 mult= on a kit transistor does nothing
------------------------------------------

The first output stage was written as 5 um fingers with mult=8 and mult=20.
DRV then swung only 0.64 V at the fundamental instead of 1.15 V. The kit's
subcircuits take mult into the mismatch term only, and their MOS line has no
multiplier. An operating-point check gave the same drain current for w=5
mult=8 as for w=5 alone, and eight times as much for w=40 nf=8 or w=5 m=8.
Multi-finger devices are now written as the total width with nf, so the
mismatch also scales with the whole area. The decoupling cell uses m= on the
kit device, where mismatch does not matter.

3. Supply and drive edge
========================

3.1 Supply ringing aborted the transient
----------------------------------------

With the full output stage, the 1 nH supply bond wires rang against the
first 170 pF of decoupling, VDD moved between 1.69 and 1.89 V, and ngspice
stopped with a time step too small. The decoupling is now 300 pF of gate in
6 um long units, whose channel resistance of about 1.7 Ohm damps the ring
near critically. The remaining bounce, about 85 mV on VSS at tt, is the DRV
load current returning through the DRV and VSS bond wires and is not
reached by on-chip decoupling.

3.2 The DRV edge steps the tank at its peak
-------------------------------------------

At resonance the DRV rising edge coincides with the tank's positive peak.
Above the traps' resonances the drive path is about 2.5 pF in series, so
each edge steps the tank by about 0.07 V, and the VSS bounce couples in
through the bank's on capacitors. The tank reached 0.21 V beyond the rail at
1.8 V with C_D of 6.7 pF (amplitude ratio 0.92). C_D is now 6.2 pF (ratio
0.85 at tt), and the last pre-driver stage is half as wide, which slows the
DRV edge without changing the output stage's R_on.

3.3 Off bank drains sat below VMID
----------------------------------

In a trim at 1.1 uH the off drains swung from -0.46 to 1.70 V, with their DC
level near 0.65 V instead of VMID. The bias switch (0.42 um wide, 4 um long)
had several hundred kOhm of channel with VMID on its source, so it and not
the 200 kOhm common resistor set how fast a drain recovered after its bit
turned off, and the junction diode clamped the negative peaks meanwhile. The
bias switch is now 0.5 um long. Note that the drain of a bit that turns off
starts at VSS and needs a few microseconds to settle at VMID, so during a
search the off drains still go below -0.2 V for a while.

3.4 Trim code at 1.1 uH below the budget
----------------------------------------

At 1.1 uH the trim at tt ends at code 2 (ss_hot also 2), one code under the
3 to 5 that the plan's capacitance budget gives, with 0.24 deg of residual
phase at tt and 5.1 deg at ss_hot. The fixed capacitance at the tank is
therefore about 0.8 pF above the budget, from the TANK wire estimate, the
comparator input and the bank's off capacitance. Two codes of margin remain
before TRIM_RANGE would flag the part. The case stays a listed miss until
the fixed capacitance is trimmed back.

4. Trim logic co-simulation
===========================

4.1 Two Icarus instances in one run
-----------------------------------

A second d_cosim instance on Icarus failed with "This VVP simulation has
already run and can not be reused". The benches need the FSM and the tester
together, so the FSM runs on Icarus and the tester on Verilator. Both models
set irreversible=2, because two instances at the default crash ngspice.

5. Simulation time
==================

5.1 Link bench rate
-------------------

The link bench at tt on the schematic took 12.1 minutes of CPU for its
10.9 us (36.3 minutes for the three supply points together), which is
66 s of CPU per simulated microsecond. That is above the 20 to 40 s that
was planned, because the FSM and the tester run as two co-simulations and
the time step is held to 0.1 ns. The link pattern was kept, since a whole
CI run still fits within its time on 8 cores.

6. Benches and measurement
==========================

6.1 A greater-than sign in the control script
---------------------------------------------

The first link run lost its code read-out, and left files named after
vectors in its run folder, because ngspice took each bare greater-than sign
in a `let` expression as output redirection. The comparisons are now
written with `gt`.

6.2 Window a few picoseconds short
----------------------------------

Two of the first three link runs judged 11 symbols instead of 12, because
the BPSK window, taken between interpolated marker crossings, came out a
few picoseconds shorter than 12 symbols. Whole symbols and periods are now
counted with a slack of 0.1 % of one.
