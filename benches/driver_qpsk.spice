* ==========================================================================
* driver_qpsk.spice    DRV pulses through QPSK steps and mode changes
* ==========================================================================
* Included after the models, the cells, board.spice, clock.spice,
* drive_path.spice and a stimulus that gives the pin sources (VRST, VTX,
* VTRIM, VQPSK, VDATA and VDATAQ) and t_stop.

RRST    rst_s   rst_n   50
RTX     tx_s    tx_en   50
RTRIM   trim_s  trim_en 50
RQPSK   qpsk_s  qpsk_en 50
RDATA   data_s  data    50
RDATAQ  dataq_s data_q  50

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}
.csparam t_stop_s  = {t_stop}

* step cap
.param step_cap = 0.4n
.csparam step_cap_s = {step_cap}

.control
set num_threads=1
save v(drv) v(rst_n) v(tx_en) v(trim_en) v(qpsk_en) v(data) v(data_q)
tran 0.4n $&t_stop_s 0 $&step_cap_s
let drv     = v(drv)
let rst_n   = v(rst_n)
let data    = v(data)
let data_q  = v(data_q)
let qpsk_en = v(qpsk_en)
let trim_en = v(trim_en)
let tx_en   = v(tx_en)
set wr_singlescale
set wr_vecnames
wrdata driver_qpsk.dat drv rst_n tx_en trim_en qpsk_en data data_q
echo "vdd $&vdd" > driver_qpsk.par
echo "f_carrier $&f_carrier" >> driver_qpsk.par
echo "step_cap $&step_cap_s" >> driver_qpsk.par
.endc
