dock-coil link bench: in-circuit trim, carrier and 12 PRBS symbols
* ==========================================================================
* link.sp    Whole macro from trim to BPSK data
* ==========================================================================
* Starts from the operating point, so VMID is settled. The tester trims,
* writes the read-out code to TRIM_SET, sends 1 us of carrier and then 12
* PRBS7 symbols. The tank overswing is taken over the whole run.

.include link_run.spice

XTEST   clk40 done code0 code1 code2 code3 code4 rst_n tx_en trim_en
+       set0 set1 set2 set3 set4 data carrier_win bpsk_win tester_link

.end
