* ==========================================================================
* tester.spice    Tester sequence sources for the link and driver benches
* ==========================================================================

* ==========================================================================
* Shared interface
* ==========================================================================

* Inputs sense against ground with no load. The 4.8 ns output delay, the
* 10 ps input delay, the bridge's sampling lag and half of the 0.3 ns edge
* put every output crossing about 5.0 ns after the CLK40 crossing.
.model tester_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+   rise_delay=10p fall_delay=10p
.model tester_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+   t_rise=0.3n t_fall=0.3n
.model tester_link_seq d_cosim simulation="$ROOT/build/rtl/tester_link.so"
+   delay=4.8n irreversible=2
.model tester_driver_seq d_cosim simulation="$ROOT/build/rtl/tester_driver.so"
+   delay=4.8n irreversible=2
.model tester_late_seq d_cosim simulation="$ROOT/build/rtl/tester_late.so"
+   delay=4.8n irreversible=2

* ==========================================================================
* tester_link    Trim, read-out, carrier and 12 PRBS7 symbols
* ==========================================================================

.subckt tester_link CLK40 DONE CODE0 CODE1 CODE2 CODE3 CODE4 RST_N TX_EN
+ TRIM_EN SET0 SET1 SET2 SET3 SET4 DATA CARRIER_WIN BPSK_WIN

AIN [CLK40 DONE CODE4 CODE3 CODE2 CODE1 CODE0]
+   [d_clk40 d_done d_code4 d_code3 d_code2 d_code1 d_code0] tester_in

ASEQ [d_clk40 d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+    [d_rst_n d_tx_en d_trim_en d_set4 d_set3 d_set2 d_set1 d_set0
+     d_data d_carrier_win d_bpsk_win] tester_link_seq

AOUT [d_rst_n d_tx_en d_trim_en d_set4 d_set3 d_set2 d_set1 d_set0
+     d_data d_carrier_win d_bpsk_win]
+    [s_rst_n s_tx_en s_trim_en s_set4 s_set3 s_set2 s_set1 s_set0
+     s_data CARRIER_WIN BPSK_WIN] tester_out

* Source impedance
RRST  s_rst_n   RST_N   50
RTX   s_tx_en   TX_EN   50
RTRIM s_trim_en TRIM_EN 50
RS0   s_set0    SET0    50
RS1   s_set1    SET1    50
RS2   s_set2    SET2    50
RS3   s_set3    SET3    50
RS4   s_set4    SET4    50
RDATA s_data    DATA    50

.ends tester_link

* ==========================================================================
* tester_late    Trim, read-out, carrier and 12 PRBS7 symbols
* ==========================================================================

.subckt tester_late CLK40 DONE CODE0 CODE1 CODE2 CODE3 CODE4 RST_N TX_EN
+ TRIM_EN SET0 SET1 SET2 SET3 SET4 DATA CARRIER_WIN BPSK_WIN

AIN [CLK40 DONE CODE4 CODE3 CODE2 CODE1 CODE0]
+   [d_clk40 d_done d_code4 d_code3 d_code2 d_code1 d_code0] tester_in

ASEQ [d_clk40 d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+    [d_rst_n d_tx_en d_trim_en d_set4 d_set3 d_set2 d_set1 d_set0
+     d_data d_carrier_win d_bpsk_win] tester_late_seq

AOUT [d_rst_n d_tx_en d_trim_en d_set4 d_set3 d_set2 d_set1 d_set0
+     d_data d_carrier_win d_bpsk_win]
+    [s_rst_n s_tx_en s_trim_en s_set4 s_set3 s_set2 s_set1 s_set0
+     s_data CARRIER_WIN BPSK_WIN] tester_out

* Source impedance
RRST  s_rst_n   RST_N   50
RTX   s_tx_en   TX_EN   50
RTRIM s_trim_en TRIM_EN 50
RS0   s_set0    SET0    50
RS1   s_set1    SET1    50
RS2   s_set2    SET2    50
RS3   s_set3    SET3    50
RS4   s_set4    SET4    50
RDATA s_data    DATA    50

.ends tester_late

* ==========================================================================
* tester_driver    Carrier, then a phase reversal at every symbol
* ==========================================================================

.subckt tester_driver CLK40 DONE CODE0 CODE1 CODE2 CODE3 CODE4 RST_N TX_EN
+ TRIM_EN SET0 SET1 SET2 SET3 SET4 DATA CARRIER_WIN BPSK_WIN

AIN [CLK40 DONE CODE4 CODE3 CODE2 CODE1 CODE0]
+   [d_clk40 d_done d_code4 d_code3 d_code2 d_code1 d_code0] tester_in

ASEQ [d_clk40 d_done d_code4 d_code3 d_code2 d_code1 d_code0]
+    [d_rst_n d_tx_en d_trim_en d_set4 d_set3 d_set2 d_set1 d_set0
+     d_data d_carrier_win d_bpsk_win] tester_driver_seq

AOUT [d_rst_n d_tx_en d_trim_en d_set4 d_set3 d_set2 d_set1 d_set0
+     d_data d_carrier_win d_bpsk_win]
+    [s_rst_n s_tx_en s_trim_en s_set4 s_set3 s_set2 s_set1 s_set0
+     s_data CARRIER_WIN BPSK_WIN] tester_out

* Source impedance
RRST  s_rst_n   RST_N   50
RTX   s_tx_en   TX_EN   50
RTRIM s_trim_en TRIM_EN 50
RS0   s_set0    SET0    50
RS1   s_set1    SET1    50
RS2   s_set2    SET2    50
RS3   s_set3    SET3    50
RS4   s_set4    SET4    50
RDATA s_data    DATA    50

.ends tester_driver
