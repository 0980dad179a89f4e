* ==========================================================================
* characterise_power.spice    Carrier energy of the front end and output stage
* ==========================================================================
* Included after the models, the cells, the board's parameters and pads,
* the trim logic's pin loads and clock.spice. Transmit mode, carrier only.
* The phase selector, predriver and quadrature sampler draw from vdd_front,
* the output stage from vdd_stage, whose DRV carries only the stage's own
* drains and the wire.

* The supplies reach the blocks with no package or decoupling, so that
* each draws its own charge and nothing is lent between them.
VFRONT  vdd_front 0   {vdd}
VSTAGE  vdd_stage 0   {vdd}
VGND    vss    0      0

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

* Disabled comparator output, low in transmit mode
VZC     zc_s   0      0
RZC     zc_s   zc     50

* --------------------------------------------------------------------------
* Drive path and sampler
* --------------------------------------------------------------------------
XSEL    clk40 data data_q qpsk_en tx_en trim_en rst_n ph vdd_front vss phase_select
XPRE    ph pre vdd_front vss predriver
XQS     clk40 ph zc pd vdd_front vss quad_sampler
XOUT    pre drv vdd_stage vss output_stage

* the wire loads of coil_driver
CWPH    ph     vss    30f
CWPRE   pre    vss    40f
CWDRV   drv    vss    150f
CWZC    zc     vss    20f
CWPD    pd     vss    20f

* trim logic inputs on PH, PD and the control pins
XLPH    ph      vdd_front vss trim_fsm_load
XLPD    pd      vdd_front vss trim_fsm_load
XLRST   rst_n   vdd_front vss trim_fsm_load
XLTX    tx_en   vdd_front vss trim_fsm_load
XLTRIM  trim_en vdd_front vss trim_fsm_load

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 0.1n 470n 0 0.1n

.control
set num_threads=1
save v(drv) v(clk40) i(vfront) i(vstage)
run
let drv    = v(drv)
let clk40  = v(clk40)
let ifront = -i(vfront)
let istage = -i(vstage)
set wr_singlescale
set wr_vecnames
wrdata power.dat drv clk40 ifront istage
echo "vdd $&vdd" > power.par
echo "f_carrier $&f_carrier" >> power.par
.endc
