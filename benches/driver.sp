dock-coil driver bench: DRV duty and shortest pulse with the board load
* ==========================================================================
* driver.sp    Untrimmed DRV duty cycle and reversal pulses
* ==========================================================================
* Only the drive path and what loads DRV are placed: the traps, C_D, the
* tank with the bank held at code 11 (HALF on) and VMID. The trim detector
* and logic play no part in these figures, so they are left out to save
* time. 0.3 us of carrier gives the duty cycle, then the data reverses the
* phase at every symbol.

.include ../spice/board.spice
.include tester.spice
.include clock.spice

* --------------------------------------------------------------------------
* Drive path
* --------------------------------------------------------------------------
XSEL    clk40 data tx_en trim_en rst_n ph vdd vss phase_select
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

* --------------------------------------------------------------------------
* Tester
* --------------------------------------------------------------------------
* The driver sequence reads neither DONE nor the code.
XTEST   clk40 0 0 0 0 0 0 rst_n tx_en trim_en
+       set0 set1 set2 set3 set4 data carrier_win bpsk_win tester_driver

* input pins of the sampler and the trim logic, which are left out
CLCLK   clk40   vss   2f
CLPH    ph      vss   4f
CLRST   rst_n   vss   3f
CLTX    tx_en   vss   3f
CLTRIM  trim_en vss   3f

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

* step cap
.param step_cap = 0.4n
.csparam step_cap_s = {step_cap}

.control
set num_threads=1
* XSPICE drops trtol to 1 unless told; 7 is the analog default
set xtrtol=7
save v(drv) v(data) v(carrier_win) v(bpsk_win)
tran 0.4n 2.1u 0 $&step_cap_s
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
