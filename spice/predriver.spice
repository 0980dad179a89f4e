* ==========================================================================
* predriver.spice    Tapered inverter chain ahead of the output stage
* ==========================================================================
* Four stages, even inversion. The P/N ratio of each stage
* is trimmed for equal rise and fall delay through the chain, which sets
* the untrimmed DRV duty cycle. The last stage is kept weak on purpose: it
* slows the DRV edge to about a nanosecond, which cuts the bond-wire bounce
* of the chip's rails and the pad ringing that step the tank at its peak.
.subckt predriver IN OUT VDD VSS
XP1 N1  IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58            $ 2.4x N for equal edges
XN1 N1  IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42            $ min
XP2 N2  N1  VDD VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58            $ taper 2
XN2 N2  N1  VSS VSS sky130_fd_pr__nfet_01v8 w=0.8  l=0.15 ad=0.232 as=0.232 pd=2.18  ps=2.18            $ taper 2
XP3 N3  N2  VDD VDD sky130_fd_pr__pfet_01v8 w=6.0  l=0.15 ad=1.74  as=1.74  pd=7.16  ps=7.16  nf=2      $ taper 3
XN3 N3  N2  VSS VSS sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58            $ taper 3
XP4 OUT N3  VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87  as=0.87  pd=6.58  ps=6.58            $ weak, slows the DRV edge
XN4 OUT N3  VSS VSS sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08           $ weak, slows the DRV edge
.ends predriver
