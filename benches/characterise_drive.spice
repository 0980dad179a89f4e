* ==========================================================================
* characterise_drive.spice    DRV timing with the board load
* ==========================================================================
* Included after the models, the cells, board.spice, clock.spice and the
* trim logic's pin loads. Every analog block is placed as in coil_driver,
* in transmit mode with the carrier only. The bank is held at code 11 with
* HALF on, as in the driver bench.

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
VDATA   data_s 0      0
RDATA   data_s data   50
RDATAQ  data_s data_q 50
RQPSK   data_s qpsk_en 50
VBIAS   bias_s 0      0
RBIAS   bias_s bias_en 50

* bank at code 11 with HALF on
VBHI    bank_hi 0     {vdd}
RB0     bank_hi b0    50
RB1     bank_hi b1    50
RB2     0       b2    50
RB3     bank_hi b3    50
RB4     0       b4    50
RBH     bank_hi half  50

* --------------------------------------------------------------------------
* Analog blocks
* --------------------------------------------------------------------------
XSEL    clk40 data data_q qpsk_en tx_en trim_en rst_n ph vdd vss phase_select
XPRE    ph pre vdd vss predriver
XOUT    pre drv vdd vss output_stage
XDEC    vdd vss decap
XBANK   b0 b1 b2 b3 b4 half tank vmid vdd vss cap_bank
XMID    vmid vdd vss mid_ref
XBIAS   bias_en ibias vdd vss bias_ref
XCMP    tank vmid ibias bias_en zc vdd vss zc_comparator
XQS     clk40 ph zc pd vdd vss quad_sampler

* the wire loads of coil_driver
CWPH    ph     vss    30f
CWPRE   pre    vss    40f
CWDRV   drv    vss    150f
CWTANK  tank   vss    300f
CWVMID  vmid   vss    100f
CWZC    zc     vss    20f
CWPD    pd     vss    20f
CWB0    b0     vss    30f
CWB1    b1     vss    30f
CWB2    b2     vss    30f
CWB3    b3     vss    30f
CWB4    b4     vss    30f
CWHALF  half   vss    30f

* trim logic inputs on PH, PD and the control pins
XLPH    ph      vdd vss trim_fsm_load
XLPD    pd      vdd vss trim_fsm_load
XLRST   rst_n   vdd vss trim_fsm_load
XLTX    tx_en   vdd vss trim_fsm_load
XLTRIM  trim_en vdd vss trim_fsm_load

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 0.1n 670n 0 0.1n

.control
set num_threads=1
save v(drv) v(clk40) v(xqs.sclk)
run
let drv    = v(drv)
let clk40  = v(clk40)
let sclk   = v(xqs.sclk)
set wr_singlescale
set wr_vecnames
wrdata drive.dat drv clk40 sclk
echo "vdd $&vdd" > drive.par
echo "f_carrier $&f_carrier" >> drive.par
.endc
