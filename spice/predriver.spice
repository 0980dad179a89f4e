* ==========================================================================
* predriver.spice    Tapered inverter chain ahead of the output stage
* ==========================================================================
* Four stages, taper about 4, even inversion. The P/N ratio of each stage
* is trimmed for equal rise and fall delay through the chain, which sets
* the untrimmed DRV duty cycle.
.subckt predriver IN OUT VDD VSS
XP1 N1  IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XN1 N1  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XP2 N2  N1  VDD VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XN2 N2  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18  ps=2.18
XP3 N3  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=7.16  ps=7.16  nf=2
XN3 N3  N2  VSS VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XP4 OUT N3  VDD VDD sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48  as=3.48  pd=14.3  ps=14.3  nf=3
XN4 OUT N3  VSS VSS sky130_fd_pr__nfet_01v8 w=5    l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
.ends predriver
