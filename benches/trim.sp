dock-coil trim bench: residual tank phase after the in-circuit trim
* ==========================================================================
* trim.sp    Residual tank phase after trim
* ==========================================================================
* The FSM chooses the code on the transistors in this same run. The phase
* of the tank voltage is taken against the Norton current of the drive
* path, from 300 ns after TRIM_DONE, over 10 carrier periods.

.include ../spice/board.spice
.include ../spice/coil_driver.spice
.include ../spice/trim_fsm.spice
.include tester.spice
.include setup.spice

XTEST   clk40 done code0 code1 code2 code3 code4 rst_n tx_en trim_en
+       set0 set1 set2 set3 set4 data carrier_win bpsk_win tester_link

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}
.csparam l_bond    = {l_bond}
.csparam r_bond    = {r_bond}
.csparam l3        = {l3}
.csparam c3        = {c3}
.csparam r3        = {r3}
.csparam l5        = {l5}
.csparam c5        = {c5}
.csparam r5        = {r5}
.csparam cd        = {cd}

.tran 0.4n 5.5u 0 0.4n

.control
set num_threads=1
* XSPICE drops trtol to 1 unless told; 7 is the analog default
set xtrtol=7
save v(tank) v(drv) v(done) v(code0) v(code1) v(code2) v(code3) v(code4)
run
let tank  = v(tank)
let drv   = v(drv)
let done  = v(done)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let code4 = v(code4)
set wr_singlescale
set wr_vecnames
wrdata trim.dat tank drv done code0 code1 code2 code3 code4
echo "vdd $&vdd" > trim.par
echo "f_carrier $&f_carrier" >> trim.par
echo "l_bond $&l_bond" >> trim.par
echo "r_bond $&r_bond" >> trim.par
echo "l3 $&l3" >> trim.par
echo "c3 $&c3" >> trim.par
echo "r3 $&r3" >> trim.par
echo "l5 $&l5" >> trim.par
echo "c5 $&c5" >> trim.par
echo "r5 $&r5" >> trim.par
echo "cd $&cd" >> trim.par
.endc
.end
