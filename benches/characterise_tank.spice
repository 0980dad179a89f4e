* ==========================================================================
* characterise_tank.spice    TANK node admittance, bank states, comparator delay
* ==========================================================================
* Included after the models, the cells, the pad subcircuits of the board
* and the trim logic's pin loads. One 20 MHz sine of 1 V about VMID feeds
* the chip's TANK node and seven banks, each bank on its own node through
* its own 10 Ohm, so every branch is measured at its own pin.

VSUP    vdd    0      {vdd}
VGND    vss    0      0

* VMID as on the board, so the sine rides on the divider's own level
XMID    vmid   vdd    vss    mid_ref
CWVMID  vmid   vss    100f
CVMID   vmid   0      {c_vmid}

VTANK   tank_s vmid   SIN(0 1 {f_carrier})

* --------------------------------------------------------------------------
* Chip TANK node and comparator
* --------------------------------------------------------------------------
* The bias and the comparator are enabled from the operating point, which
* the start-up branch of the bias reference keeps off its zero-current
* state.
RTCHIP  tank_s tank_f 10
VSCHIP  tank_f tank   0
XPTANK  tank   vdd    vss    board_pad_tank
CWTANK  tank   vss    300f

VBIAS   bias_s 0      {vdd}
RBIAS   bias_s bias_en 50
XBIAS   bias_en ibias vdd vss bias_ref
XCMP    tank vmid ibias bias_en zc vdd vss zc_comparator

* sampler with its clocks held low, as the comparator's load
VCLK    clk_s  0      0
RCLK    clk_s  clk40  50
VPH     ph_s   0      0
RPH     ph_s   ph     50
XQS     clk40 ph zc pd vdd vss quad_sampler
CWZC    zc     vss    20f
CWPD    pd     vss    20f
XLPD    pd     vdd    vss    trim_fsm_load

* --------------------------------------------------------------------------
* Bank states
* --------------------------------------------------------------------------
* Every state is held from the operating point, so the gates and the off
* drains start settled. An off drain restored through the 200 kOhm bias
* would take microseconds.
VLOW    bank_lo 0     0
VHIGH   bank_hi 0     {vdd}

* code 0, HALF off
RTZ     tank_s tz_f   10
VSZ     tz_f   tz     0
RZ0     bank_lo z0    50
RZ1     bank_lo z1    50
RZ2     bank_lo z2    50
RZ3     bank_lo z3    50
RZ4     bank_lo z4    50
RZH     bank_lo zh    50
XBZ     z0 z1 z2 z3 z4 zh tz vmid vdd vss cap_bank

* B0 alone
RTA     tank_s ta_f   10
VSA     ta_f   ta     0
RA0     bank_hi a0    50
RA1     bank_lo a1    50
RA2     bank_lo a2    50
RA3     bank_lo a3    50
RA4     bank_lo a4    50
RAH     bank_lo ah    50
XBA     a0 a1 a2 a3 a4 ah ta vmid vdd vss cap_bank

* B1 alone
RTB     tank_s tb_f   10
VSB     tb_f   tb     0
RB0     bank_lo b0    50
RB1     bank_hi b1    50
RB2     bank_lo b2    50
RB3     bank_lo b3    50
RB4     bank_lo b4    50
RBH     bank_lo bh    50
XBB     b0 b1 b2 b3 b4 bh tb vmid vdd vss cap_bank

* B2 alone
RTC     tank_s tc_f   10
VSC     tc_f   tc     0
RC0     bank_lo c0    50
RC1     bank_lo c1    50
RC2     bank_hi c2    50
RC3     bank_lo c3    50
RC4     bank_lo c4    50
RCH     bank_lo ch    50
XBC     c0 c1 c2 c3 c4 ch tc vmid vdd vss cap_bank

* B3 alone
RTD     tank_s td_f   10
VSD     td_f   td     0
RD0     bank_lo d0    50
RD1     bank_lo d1    50
RD2     bank_lo d2    50
RD3     bank_hi d3    50
RD4     bank_lo d4    50
RDH     bank_lo dh    50
XBD     d0 d1 d2 d3 d4 dh td vmid vdd vss cap_bank

* B4 alone
RTE     tank_s te_f   10
VSE     te_f   te     0
RE0     bank_lo e0    50
RE1     bank_lo e1    50
RE2     bank_lo e2    50
RE3     bank_lo e3    50
RE4     bank_hi e4    50
REH     bank_lo eh    50
XBE     e0 e1 e2 e3 e4 eh te vmid vdd vss cap_bank

* HALF alone
RTH     tank_s th_f   10
VSH     th_f   th     0
RH0     bank_lo h0    50
RH1     bank_lo h1    50
RH2     bank_lo h2    50
RH3     bank_lo h3    50
RH4     bank_lo h4    50
RHH     bank_hi hh    50
XBH     h0 h1 h2 h3 h4 hh th vmid vdd vss cap_bank

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 0.1n 410n 0 0.1n

.control
set num_threads=1
save v(tank) v(vmid) v(zc) vschip#branch
+ v(tz) v(ta) v(tb) v(tc) v(td) v(te) v(th)
+ vsz#branch vsa#branch vsb#branch vsc#branch vsd#branch vse#branch vsh#branch
run
let tank      = v(tank)
let vmid      = v(vmid)
let zc        = v(zc)
let ichip     = vschip#branch
let v_bank_0  = v(tz)
let v_bit0    = v(ta)
let v_bit1    = v(tb)
let v_bit2    = v(tc)
let v_bit3    = v(td)
let v_bit4    = v(te)
let v_half    = v(th)
let i_bank_0  = vsz#branch
let i_bit0    = vsa#branch
let i_bit1    = vsb#branch
let i_bit2    = vsc#branch
let i_bit3    = vsd#branch
let i_bit4    = vse#branch
let i_half    = vsh#branch
set wr_singlescale
set wr_vecnames
wrdata tank.dat tank vmid zc ichip v_bank_0 v_bit0 v_bit1 v_bit2 v_bit3 v_bit4 v_half
+ i_bank_0 i_bit0 i_bit1 i_bit2 i_bit3 i_bit4 i_half
echo "vdd $&vdd" > tank.par
echo "f_carrier $&f_carrier" >> tank.par
.endc
