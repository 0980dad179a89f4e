* ==========================================================================
* link_run.spice    Macro, supply and figures of the link benches
* ==========================================================================
* Included by link.sp and link_late.sp, which add only their tester.

.include ../spice/board.spice
.include ../spice/coil_driver.spice
.include ../spice/trim_fsm.spice
.include tester.spice
.include setup.spice

.csparam vdd       = {vdd}
.csparam f_carrier = {f_carrier}

.tran 0.1n 10.9u 0 0.1n

.control
set num_threads=1
save v(tank) v(drv) i(vcoil) i(vsup) v(data) v(carrier_win) v(bpsk_win)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(range)
+ i(vdndrv) i(vdpdrv) i(vdntank) i(vdptank)
run

* pad diode peak currents
meas tran dn_drv  max i(vdndrv)
meas tran dp_drv  max i(vdpdrv)
meas tran dn_tank max i(vdntank)
meas tran dp_tank max i(vdptank)
let diode_vss_drv_ua  = 1e6 * dn_drv
let diode_vdd_drv_ua  = 1e6 * dp_drv
let diode_vss_tank_ua = 1e6 * dn_tank
let diode_vdd_tank_ua = 1e6 * dp_tank
echo "diode_vss_drv_ua = $&diode_vss_drv_ua"
echo "diode_vdd_drv_ua = $&diode_vdd_drv_ua"
echo "diode_vss_tank_ua = $&diode_vss_tank_ua"
echo "diode_vdd_tank_ua = $&diode_vdd_tank_ua"

* trimmed code, with gt because a bare greater-than sign redirects output
meas tran b0 find v(code0) at=10.85u
meas tran b1 find v(code1) at=10.85u
meas tran b2 find v(code2) at=10.85u
meas tran b3 find v(code3) at=10.85u
meas tran b4 find v(code4) at=10.85u
meas tran rg find v(range) at=10.85u
let half_vdd   = vdd / 2
let code       = (b0 gt half_vdd) + 2*(b1 gt half_vdd) + 4*(b2 gt half_vdd) + 8*(b3 gt half_vdd) + 16*(b4 gt half_vdd)
let trim_range = rg gt half_vdd
echo "code = $&code"
echo "trim_range = $&trim_range"

* waveforms for the figures
let tank        = v(tank)
let drv         = v(drv)
let icoil       = i(vcoil)
let isup        = -i(vsup)
let data        = v(data)
let carrier_win = v(carrier_win)
let bpsk_win    = v(bpsk_win)
set wr_singlescale
set wr_vecnames
wrdata link.dat tank drv icoil isup data carrier_win bpsk_win
echo "vdd $&vdd" > link.par
echo "f_carrier $&f_carrier" >> link.par
echo "symbol_s 400e-9" >> link.par
.endc
