* fingers_small, written in the form of Magic's flat extraction
.subckt fingers_small IN OUT TAIL VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=10 as=2 ps=20 w=5 l=0.15
X1 VSS IN OUT VSS sky130_fd_pr__nfet_01v8 ad=4 pd=40 as=8 ps=80 w=5 l=0.15
X2 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=16 pd=160 as=32 ps=320 w=5 l=0.15
X3 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=5 l=0.15
X4 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=3 l=0.15
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=9 pd=9 as=9 ps=9 w=8 l=1
X6 TAIL TAIL TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.5 pd=4 as=7 ps=50 w=3.75 l=0.35
X7 TAIL OUT VSS sky130_fd_pr__res_high_po_0p35 l=39.26
Cw0 OUT IN 4.9e-15
Cw1 OUT VSS 9.7e-15
.ends fingers_small
