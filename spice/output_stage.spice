* ==========================================================================
* output_stage.spice    CMOS inverter driving the DRV pad
* ==========================================================================
* 40 um NMOS and 100 um PMOS, in 5 um fingers, keep R_on under 50 Ohm at
* slow corner, 85 C and 1.62 V, and the DRV edge under 0.5 ns into 2 pF.
.subckt output_stage IN DRV VDD VSS
XP DRV IN VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=112 ps=112 nf=20
XN DRV IN VSS VSS sky130_fd_pr__nfet_01v8 w=40  l=0.15 ad=11.6 as=11.6 pd=45.2 ps=45.2 nf=8
.ends output_stage
