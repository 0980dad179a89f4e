* ==========================================================================
* bias_ref.spice    Beta-multiplier 10 uA bias reference
* ==========================================================================
.subckt bias_ref EN IBIAS VDD VSS

* --------------------------------------------------------------------------
* Enable inverter
* --------------------------------------------------------------------------
XENN   ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ min, enable logic
XENP   ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  $ 2x for balanced edges

* --------------------------------------------------------------------------
* PMOS mirror
* --------------------------------------------------------------------------
XMP1   NG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58  ps=8.58  $ L 1 u for output resistance
XMP2   PG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58  ps=8.58  $ L 1 u for output resistance
XMP3   IBIAS PG  VDD  VDD  sky130_fd_pr__pfet_01v8  w=4     l=1     ad=1.16    as=1.16    pd=8.58  ps=8.58  $ L 1 u for output resistance

* --------------------------------------------------------------------------
* NMOS pair, K = 4
* --------------------------------------------------------------------------
XMN1   NG   NG   VSS  VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58  ps=4.58  $ unit, L 2 u for matching
XMN2A  PG   NG   RS   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58  ps=4.58  $ one of four units, K = 4
XMN2B  PG   NG   RS   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58  ps=4.58  $ one of four units, K = 4
XMN2C  PG   NG   RS   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58  ps=4.58  $ one of four units, K = 4
XMN2D  PG   NG   RS   VSS  sky130_fd_pr__nfet_01v8  w=2     l=2     ad=0.58    as=0.58    pd=4.58  ps=4.58  $ one of four units, K = 4

XRS    RS   VSS  VSS       sky130_fd_pr__res_high_po  w=0.35  l=10.4                                        $ sets 10 uA at tt

* --------------------------------------------------------------------------
* Off switches
* --------------------------------------------------------------------------
XOFFP  PG   EN   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ min, off switch
XOFFN  NG   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ min, off switch

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* The start-up load is gated by ENB, so the start-up draws nothing when
* off and only the long PMOS current while the loop runs.
XSUL   KICK ENB  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=8     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ long, weak start-up load
XSUS   KICK NG   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.5   ad=0.29    as=0.29    pd=2.58  ps=2.58  $ pulls KICK low once NG is up
XSUO   KICK ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ min, KICK low when off
XSUK   PG   KICK VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  $ min, pulls PG low at start

.ends bias_ref
