* ==========================================================================
* drive_path.spice    Drive path with the loads it sees in the macro
* ==========================================================================
* Included after board.spice and clock.spice by the driver benches. The
* including bench drives DATA, DATA_Q, QPSK_EN, TX_EN, TRIM_EN and RST_N.

* --------------------------------------------------------------------------
* Drive path
* --------------------------------------------------------------------------
XSEL    clk40 data data_q qpsk_en tx_en trim_en rst_n ph vdd vss phase_select
XPRE    ph pre vdd vss predriver
XOUT    pre drv vdd vss output_stage
XDEC    vdd vss decap
XMID    vmid vdd vss mid_ref

* the same wire loads as in coil_driver
CWPH    ph     vss    30f
CWPRE   pre    vss    40f
CWDRV   drv    vss    150f
CWTANK  tank   vss    300f
CWVMID  vmid   vss    100f

* --------------------------------------------------------------------------
* Bank at code 11 with HALF on, through 50 Ohm
* --------------------------------------------------------------------------
VBHI    bank_hi 0     {vdd}
RB0     bank_hi b0    50
RB1     bank_hi b1    50
RB2     0       b2    50
RB3     bank_hi b3    50
RB4     0       b4    50
RBH     bank_hi half  50
XBANK   b0 b1 b2 b3 b4 half tank vmid vdd vss cap_bank

* input pins of the sampler and the trim logic, which are left out
CLCLK   clk40   vss   2f
CLPH    ph      vss   4f
CLRST   rst_n   vss   3f
CLTX    tx_en   vss   3f
CLTRIM  trim_en vss   3f
