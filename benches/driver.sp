dock-coil driver bench: DRV duty and shortest pulse with the board load
* ==========================================================================
* driver.sp    Untrimmed DRV duty cycle and reversal pulses
* ==========================================================================
* TRIM_EN stays low, so the bank takes code 11 from the TRIM_SET pins.
* 0.3 us of carrier gives the duty cycle, then the data reverses the
* phase at every symbol.

.include ../spice/board.spice
.include ../spice/coil_driver.spice
.include ../spice/trim_fsm.spice
.include tester.spice
.include setup.spice

XTEST   clk40 done code0 code1 code2 code3 code4 rst_n tx_en trim_en
+       set0 set1 set2 set3 set4 data carrier_win bpsk_win tester_driver

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 0.1n 2.1u 0 0.1n

.control
set num_threads=1
save v(drv) v(data) v(carrier_win) v(bpsk_win)
run
let drv         = v(drv)
let data        = v(data)
let carrier_win = v(carrier_win)
let bpsk_win    = v(bpsk_win)
set wr_singlescale
set wr_vecnames
wrdata driver.dat drv data carrier_win bpsk_win
echo "vdd $&vdd" > driver.par
echo "f_carrier $&f_carrier" >> driver.par
.endc
.end
