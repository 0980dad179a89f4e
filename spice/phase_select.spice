* ==========================================================================
* phase_select.spice    BPSK phase selector with retimed output
* ==========================================================================

* --------------------------------------------------------------------------
* Gates
* --------------------------------------------------------------------------
.subckt phase_select_inv A Y VDD VSS wn=0.5 wp=1.0
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends phase_select_inv

.subckt phase_select_nand2 A B Y VDD VSS
XPA Y  A VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPB Y  B VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA Y  A NS  VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends phase_select_nand2

.subckt phase_select_nor2 A B Y VDD VSS
XPA PS A VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB Y  B PS  VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA Y  A VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNB Y  B VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_select_nor2

* Transmission gate, on while EN is high
.subckt phase_select_tg A Y EN ENB VDD VSS
XP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XN A EN  Y VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends phase_select_tg

* --------------------------------------------------------------------------
* Flip-flop, rising edge, Q low while RN is low
* --------------------------------------------------------------------------
* The master is cleared through its NAND and the slave through its NOR, so
* the flop leaves reset at Q = 0 whatever the clock level.
.subckt phase_select_dff D CLK CLKB RN Q QB VDD VSS
XRI  RN  R   VDD VSS phase_select_inv
XT1  D   M   CLKB CLK  VDD VSS phase_select_tg
XM   M   RN  MB  VDD VSS phase_select_nand2
XMF  MB  MF  VDD VSS phase_select_inv wn=0.42 wp=0.42
XT2  MF  M   CLK  CLKB VDD VSS phase_select_tg
XT3  MB  S   CLK  CLKB VDD VSS phase_select_tg
XS   S   R   QI  VDD VSS phase_select_nor2
XSF  QI  SF  VDD VSS phase_select_inv wn=0.42 wp=0.42
XT4  SF  S   CLKB CLK  VDD VSS phase_select_tg
XQB  QI  QB  VDD VSS phase_select_inv wn=0.65 wp=1.5
XQ   QB  Q   VDD VSS phase_select_inv wn=0.65 wp=1.5
.ends phase_select_dff

* --------------------------------------------------------------------------
* Phase selector
* --------------------------------------------------------------------------
* DIV toggles on every CLK40 rising edge. The mux picks DIV or its
* complement by DATA between edges, and the PH flop retimes the choice on
* the next edge, so a reversal stretches one half period and leaves no runt.
* The PH flop stores the complement of PH, so reset and TX_EN low both
* leave PH high and DRV low.
.subckt phase_select CLK40 DATA TX_EN TRIM_EN RST_N PH VDD VSS

* clock and control inputs
XCI  CLK40  CLKB   VDD VSS phase_select_inv wn=1.0 wp=2.0
XCB  CLKB   CLK    VDD VSS phase_select_inv wn=2.0 wp=4.0
XDI  DATA   DATAB  VDD VSS phase_select_inv
XTI  TX_EN  TXB    VDD VSS phase_select_inv
XRB  RST_N  RSTB   VDD VSS phase_select_inv
XRN  RSTB   RN     VDD VSS phase_select_inv wn=1.0 wp=2.0

* divide by 2
XDIV DIVB   CLK CLKB RN DIV DIVB VDD VSS phase_select_dff

* data select, forced to the carrier during trim
XSEL DATAB  TRIM_EN SEL  VDD VSS phase_select_nor2
XSLB SEL    SELB   VDD VSS phase_select_inv
XTA  DIV    MUX    SELB SEL  VDD VSS phase_select_tg
XTB  DIVB   MUX    SEL  SELB VDD VSS phase_select_tg

* retime
XPD  MUX    TXB    PHD  VDD VSS phase_select_nor2
XPH  PHD    CLK CLKB RN PHS PHSB VDD VSS phase_select_dff
XPO  PHS    PH     VDD VSS phase_select_inv wn=1.0 wp=2.4
.ends phase_select
