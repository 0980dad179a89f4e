* ==========================================================================
* mid_ref.spice    Mid-supply reference divider
* ==========================================================================
.subckt mid_ref VMID VDD VSS

* --------------------------------------------------------------------------
* Upper leg, 4 x 50 kOhm
* --------------------------------------------------------------------------
* Narrowest high-po width, so each 50 kOhm segment stays short.
XRU1  VDD   UP1   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width
XRU2  UP1   UP2   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width
XRU3  UP2   UP3   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width
XRU4  UP3   VMID  VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width

* --------------------------------------------------------------------------
* Lower leg, 4 x 50 kOhm
* --------------------------------------------------------------------------
XRL1  VMID  LO1   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width
XRL2  LO1   LO2   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width
XRL3  LO2   LO3   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width
XRL4  LO3   VSS   VSS  sky130_fd_pr__res_high_po  w=0.35  l=49.2  $ 50 kOhm, narrowest width

.ends mid_ref
