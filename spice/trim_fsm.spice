* ==========================================================================
* trim_fsm.spice    Trim FSM co-simulation with CMOS pin interface
* ==========================================================================

* ==========================================================================
* Output buffer (sky130_fd_sc_hd__buf_2 sizes)
* ==========================================================================

.subckt trim_fsm_buf IN OUT VDD VSS
* first stage at buf_2 input size
XMN1 MID IN  VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP1 MID IN  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
* output stage, two fingers of the first stage as in buf_2
XMN2 OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.3  l=0.15 ad=0.377  as=0.377  pd=3.18 ps=3.18
XMP2 OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
.ends trim_fsm_buf

* ==========================================================================
* Input load (sky130_fd_sc_hd__inv_1 gate)
* ==========================================================================

.subckt trim_fsm_load IN VDD VSS
* gates only, channel tied to its own rail
XMN VSS IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XMP VDD IN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58
.ends trim_fsm_load

* ==========================================================================
* trim_fsm
* ==========================================================================

.subckt trim_fsm CLK RST_N TX_EN TRIM_EN PD SET0 SET1 SET2 SET3 SET4
+ CODE0 CODE1 CODE2 CODE3 CODE4 DONE RANGE BIAS_EN B0 B1 B2 B3 B4 HALF VDD VSS

* Input pin loads
XLCLK  CLK     VDD VSS trim_fsm_load
XLRST  RST_N   VDD VSS trim_fsm_load
XLTX   TX_EN   VDD VSS trim_fsm_load
XLTRIM TRIM_EN VDD VSS trim_fsm_load
XLPD   PD      VDD VSS trim_fsm_load
XLS0   SET0    VDD VSS trim_fsm_load
XLS1   SET1    VDD VSS trim_fsm_load
XLS2   SET2    VDD VSS trim_fsm_load
XLS3   SET3    VDD VSS trim_fsm_load
XLS4   SET4    VDD VSS trim_fsm_load

* Input bridges, threshold at mid-supply from VSS
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(TX_EN VSS) %vd(TRIM_EN VSS) %vd(PD VSS)
+    %vd(SET4 VSS) %vd(SET3 VSS) %vd(SET2 VSS) %vd(SET1 VSS) %vd(SET0 VSS)]
+   [d_clk d_rst_n d_tx_en d_trim_en d_pd d_set4 d_set3 d_set2 d_set1 d_set0] trim_fsm_in
.model trim_fsm_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+   rise_delay=50p fall_delay=50p

* Digital core on Icarus, vector order as in trim_fsm_cosim (MSB first).
* The 0.3 ns output delay stands for a flop clock-to-Q.
AFSM [d_clk d_rst_n d_tx_en d_trim_en d_pd d_set4 d_set3 d_set2 d_set1 d_set0]
+    [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_range d_bias_en
+     d_b4 d_b3 d_b2 d_b1 d_b0 d_half] trim_fsm_core
.model trim_fsm_core d_cosim simulation="ivlng"
+   sim_args=["$ROOT/build/rtl/trim_fsm.vvp"] delay=0.3n

* Output bridges, driving buffer gates only
AOUT [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_range d_bias_en
+     d_b4 d_b3 d_b2 d_b1 d_b0 d_half]
+    [%vd(g_code4 VSS) %vd(g_code3 VSS) %vd(g_code2 VSS) %vd(g_code1 VSS)
+     %vd(g_code0 VSS) %vd(g_done VSS) %vd(g_range VSS) %vd(g_bias_en VSS)
+     %vd(g_b4 VSS) %vd(g_b3 VSS) %vd(g_b2 VSS) %vd(g_b1 VSS) %vd(g_b0 VSS)
+     %vd(g_half VSS)] trim_fsm_out
.model trim_fsm_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+   t_rise=0.15n t_fall=0.15n

* Output buffers
XBCODE0 g_code0   CODE0   VDD VSS trim_fsm_buf
XBCODE1 g_code1   CODE1   VDD VSS trim_fsm_buf
XBCODE2 g_code2   CODE2   VDD VSS trim_fsm_buf
XBCODE3 g_code3   CODE3   VDD VSS trim_fsm_buf
XBCODE4 g_code4   CODE4   VDD VSS trim_fsm_buf
XBDONE  g_done    DONE    VDD VSS trim_fsm_buf
XBRANGE g_range   RANGE   VDD VSS trim_fsm_buf
XBBIAS  g_bias_en BIAS_EN VDD VSS trim_fsm_buf
XBB0    g_b0      B0      VDD VSS trim_fsm_buf
XBB1    g_b1      B1      VDD VSS trim_fsm_buf
XBB2    g_b2      B2      VDD VSS trim_fsm_buf
XBB3    g_b3      B3      VDD VSS trim_fsm_buf
XBB4    g_b4      B4      VDD VSS trim_fsm_buf
XBHALF  g_half    HALF    VDD VSS trim_fsm_buf

.ends trim_fsm
