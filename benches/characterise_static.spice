* ==========================================================================
* characterise_static.spice    Supply power in off mode
* ==========================================================================
* Included after the models, the cells, the pad subcircuits of the board
* and the trim logic's pin loads. TX_EN is low and CLK40 is held low, so
* the figure is leakage, the VMID divider and the bank bias alone, and no
* clock energy is counted twice against the carrier's figures. The bank
* is at code 0 with HALF on, as the trim logic drives it in this mode with
* TRIM_SET at 0.

VSUP    vdd    0      {vdd}
VGND    vss    0      0

* --------------------------------------------------------------------------
* Static pins through 50 Ohm
* --------------------------------------------------------------------------
VLOW    pin_lo 0      0
VHIGH   pin_hi 0      {vdd}
RCLK    pin_lo clk40  50
RDATA   pin_lo data   50
RDATAQ  pin_lo data_q 50
RQPSK   pin_lo qpsk_en 50
RTX     pin_lo tx_en  50
RTRIM   pin_lo trim_en 50
RRST    pin_hi rst_n  50
RBIAS   pin_lo bias_en 50
RB0     pin_lo b0     50
RB1     pin_lo b1     50
RB2     pin_lo b2     50
RB3     pin_lo b3     50
RB4     pin_lo b4     50
RBH     pin_hi half   50

* --------------------------------------------------------------------------
* Analog blocks, pads and the coil's DC path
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
XLPH    ph     vdd    vss    trim_fsm_load
XLPD    pd     vdd    vss    trim_fsm_load

XPDRV   drv    vdd    vss    board_pad_drv
XPTANK  tank   vdd    vss    board_pad_tank
RCOIL   tank   vmid   {rs_coil}
CVMID   vmid   0      {c_vmid}

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 1n 200n 0 1n

.control
set num_threads=1
save i(vsup)
run
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata static.dat isup
echo "vdd $&vdd" > static.par
echo "f_carrier $&f_carrier" >> static.par
.endc
