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
diode failed. The pads now use the kit's ESD variants (pw2nd_05v5_esd and
pd2nw_05v5_esd), which replace that resistance by 1.1 Ohm, and the operating
point converges.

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

4. Trim logic co-simulation
===========================

4.1 Two Icarus instances in one run
-----------------------------------

A second d_cosim instance on Icarus failed with "This VVP simulation has
already run and can not be reused". The benches need the FSM and the tester
together, so the FSM runs on Icarus and the tester on Verilator. Both models
set irreversible=2, because two instances at the default crash ngspice.
