dock-coil link bench with the divide-by-2 flop in its other start phase
* ==========================================================================
* link_late.sp    Link bench with reset released one edge late
* ==========================================================================
* The same run as the link bench, but the tester releases RST_N one CLK40
* edge later with TX_EN and the data at the same edges, so the divide-by-2
* flop runs in its other phase against the data and the sampler.

.include link_run.spice

XTEST   clk40 done code0 code1 code2 code3 code4 rst_n tx_en trim_en
+       set0 set1 set2 set3 set4 data carrier_win bpsk_win tester_late

.end
