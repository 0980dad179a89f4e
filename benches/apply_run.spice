* ==========================================================================
* apply_run.spice    Reset, stored code on TRIM_SET, carrier
* ==========================================================================
* Included after the models, the cells, board.spice, coil_driver.spice,
* trim_fsm.spice, setup.spice and a stimulus that sets the trim code
* (set0 to set4, each 0 or 1), the DATA source and t_stop. Transmit mode
* from the operating point, so VMID is settled, with DATA, DATA_Q and
* QPSK_EN held low.

* --------------------------------------------------------------------------
* Control pins through 50 Ohm
* --------------------------------------------------------------------------
* RST_N rises 5 ns after the fourth CLK40 rising edge.
VRST    rst_s  0      PWL(0 0  80.85n 0  81.15n {vdd})
RRST    rst_s  rst_n  50
VTX     tx_s   0      {vdd}
RTX     tx_s   tx_en  50
VTRIM   trim_s 0      0
RTRIM   trim_s trim_en 50
VSET0   set0_s 0      {set0*vdd}
RSET0   set0_s set0   50
VSET1   set1_s 0      {set1*vdd}
RSET1   set1_s set1   50
VSET2   set2_s 0      {set2*vdd}
RSET2   set2_s set2   50
VSET3   set3_s 0      {set3*vdd}
RSET3   set3_s set3   50
VSET4   set4_s 0      {set4*vdd}
RSET4   set4_s set4   50
RDATA   data_s data   50
RDATAQ  data_s data_q 50
RQPSK   data_s qpsk_en 50

* named apart from the chip node vdd, whose saved vector would shadow it
.csparam supply    = {vdd}
.csparam f_carrier = {f_carrier}
.csparam l_bond    = {l_bond}
.csparam r_bond    = {r_bond}
.csparam traps     = {traps}
.csparam l3        = {l3}
.csparam c3        = {c3}
.csparam r3        = {r3}
.csparam l5        = {l5}
.csparam c5        = {c5}
.csparam r5        = {r5}
.csparam l7        = {l7}
.csparam c7        = {c7}
.csparam r7        = {r7}
.csparam l9        = {l9}
.csparam c9        = {c9}
.csparam r9        = {r9}
.csparam cd        = {cd}

* step cap
.param step_cap = 0.4n
.csparam step_cap_s = {step_cap}
.csparam t_stop_s   = {t_stop}

.control
set num_threads=1
* XSPICE drops trtol to 1 unless told; 7 is the analog default
set xtrtol=7
save v(tank) v(drv) i(vcoil)
tran 0.4n $&t_stop_s 0 $&step_cap_s
let tank  = v(tank)
let drv   = v(drv)
let icoil = i(vcoil)
set wr_singlescale
set wr_vecnames
wrdata apply_run.dat tank drv icoil
echo "vdd $&supply" > apply_run.par
echo "f_carrier $&f_carrier" >> apply_run.par
echo "l_bond $&l_bond" >> apply_run.par
echo "r_bond $&r_bond" >> apply_run.par
echo "traps $&traps" >> apply_run.par
echo "l3 $&l3" >> apply_run.par
echo "c3 $&c3" >> apply_run.par
echo "r3 $&r3" >> apply_run.par
echo "l5 $&l5" >> apply_run.par
echo "c5 $&c5" >> apply_run.par
echo "r5 $&r5" >> apply_run.par
echo "l7 $&l7" >> apply_run.par
echo "c7 $&c7" >> apply_run.par
echo "r7 $&r7" >> apply_run.par
echo "l9 $&l9" >> apply_run.par
echo "c9 $&c9" >> apply_run.par
echo "r9 $&r9" >> apply_run.par
echo "cd $&cd" >> apply_run.par
.endc
