* ==========================================================================
* model_run.spice    Whole macro sending a seeded data pattern
* ==========================================================================
* Included after the models, the cells, board.spice, coil_driver.spice,
* trim_fsm.spice, setup.spice and a stimulus that sets the trim code
* (set0 to set4, each 0 or 1), the DATA, DATA_Q and QPSK_EN sources
* (data_s, dataq_s and qpsk_s) and t_stop. Transmit mode from the operating
* point, so VMID is settled.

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
RDATAQ  dataq_s data_q 50
RQPSK   qpsk_s qpsk_en 50

* named apart from the chip node vdd, whose saved vector would shadow it
.csparam supply    = {vdd}
.csparam f_carrier = {f_carrier}

* step cap
.param step_cap = 0.4n
.csparam step_cap_s = {step_cap}
.csparam t_stop_s   = {t_stop}

.control
set num_threads=1
* XSPICE drops trtol to 1 unless told; 7 is the analog default
set xtrtol=7
save i(vsup) i(vcoil) v(data) v(data_q) v(drv)
tran 0.4n $&t_stop_s 0 $&step_cap_s
let isup  = -i(vsup)
let icoil = i(vcoil)
let data  = v(data)
let data_q = v(data_q)
let drv   = v(drv)
set wr_singlescale
set wr_vecnames
wrdata model_run.dat isup icoil data data_q drv
echo "vdd $&supply" > model_run.par
echo "f_carrier $&f_carrier" >> model_run.par
.endc
