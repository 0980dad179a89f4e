* ==========================================================================
* characterise_stage.spice    Output stage resistance and DRV pad charge
* ==========================================================================
* Included after the models, the cells and the pad subcircuits of the
* board. Two circuits share the supply: the output stage behind its own
* predriver, and the DRV pad parts driven from a source.

VSUP    vdd    0      {vdd}
VGND    vss    0      0

* --------------------------------------------------------------------------
* On-resistance
* --------------------------------------------------------------------------
* The predriver input is low, then high from 150 ns. The load ramps from 0
* to 10 mA over 100 ns at each level, slowly enough that the stage's own
* drain charge adds under 2 uA.
VIN     in_s   0      PWL(0 0  150n 0  150.3n {vdd})
RIN     in_s   in     50
XPRE    in     pre    vdd    vss    predriver
XOUT    pre    out    vdd    vss    output_stage
CWPRE   pre    vss    40f
CWOUT   out    vss    150f
ILOAD   out    0      PWL(0 0  20n 0  120n 10m  150n 10m  150.3n 0  170n 0  270n -10m  300n -10m)

* --------------------------------------------------------------------------
* DRV pad charge
* --------------------------------------------------------------------------
* 1 ns edges, each followed by 24 ns for the junctions to settle.
VPAD    pad_s  0      PULSE(0 {vdd} 10n 1n 1n 24n 50n)
RPAD    pad_s  pad_f  50
VSPAD   pad_f  drv    0
XPDRV   drv    vdd    vss    board_pad_drv
CWDRV   drv    vss    150f

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 0.05n 300n 0 0.05n

.control
set num_threads=1
save v(out) v(drv) vspad#branch
run
let out    = v(out)
let drv    = v(drv)
let ipad   = vspad#branch
set wr_singlescale
set wr_vecnames
wrdata stage.dat out drv ipad
echo "vdd $&vdd" > stage.par
echo "f_carrier $&f_carrier" >> stage.par
.endc
