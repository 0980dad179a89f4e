* ==========================================================================
* link_run.spice    Macro, supply and figures of the link benches
* ==========================================================================
* Included by link.sp and link_late.sp, which add only their tester.

.include ../spice/board.spice
.include ../spice/coil_driver.spice
.include ../spice/trim_fsm.spice
.include tester.spice
.include setup.spice

* QPSK pins, held low in BPSK
VQLOW   qlow_s 0      0
RDATAQ  qlow_s data_q 50
RQPSK   qlow_s qpsk_en 50

* named apart from the chip node vdd, whose saved vector would shadow it
.csparam supply    = {vdd}
.csparam f_carrier = {f_carrier}
.csparam traps     = {traps}
.csparam l_bond    = {l_bond}
.csparam r_bond    = {r_bond}
.csparam l3        = {l3}
.csparam c3        = {c3}
.csparam r3        = {r3}
.csparam l5        = {l5}
.csparam c5        = {c5}
.csparam r5        = {r5}
.csparam l7        = {l7}
.csparam c7        = {c7}
.csparam r7        = {r7}
.csparam l9        = {l9}
.csparam c9        = {c9}
.csparam r9        = {r9}
.csparam cd        = {cd}

* Time step. A 0.4 ns cap resolves the tank, DRV and the power, as on the
* other co-simulation benches. The quadrature sampler's PD flop decides
* within 0.1 to 0.3 ns of SCLK's rising edge, which comes 2.65 to 5.25 ns
* after a CLK40 falling edge at the four corners. During the in-circuit
* search every CLK40 falling edge is therefore followed by a window of
* breakpoints 0.2 ns apart, from 2.0 to 6.6 ns after the edge's midpoint:
* the corners of six PULSE sources, each with four corners 0.2 ns apart and
* starting 0.8 ns after the one before. Only their corners act; each source
* drives nothing but its own resistor. ngspice restarts with a short step
* after each breakpoint, so no step in a window is longer than about 0.11 ns
* (design notes, section 12.6). Both phases of the divide-by-2 flop are
* covered, so the link_late bench's sampler edges are too.
.param step_cap    = 0.4n
.param search_from = 200n    $ before the search's first SCLK edge, at 0.24 us
.param search_to   = 4.5u    $ after its last, at 4.49 us; DONE rises at 4.47 us
.param fall_mid    = {1.15n + clk_duty*25n}                  $ CLK40's first falling edge, midpoint
.param windows     = {floor((search_to - search_from)/25n)}  $ one a CLK40 period
.param window_at   = {search_from + fall_mid + 2.0n}
VWIN0   win0   0     PULSE(0 1 {window_at}      0.2n 0.2n 0.2n 25n {windows})
VWIN1   win1   0     PULSE(0 1 {window_at+0.8n} 0.2n 0.2n 0.2n 25n {windows})
VWIN2   win2   0     PULSE(0 1 {window_at+1.6n} 0.2n 0.2n 0.2n 25n {windows})
VWIN3   win3   0     PULSE(0 1 {window_at+2.4n} 0.2n 0.2n 0.2n 25n {windows})
VWIN4   win4   0     PULSE(0 1 {window_at+3.2n} 0.2n 0.2n 0.2n 25n {windows})
VWIN5   win5   0     PULSE(0 1 {window_at+4.0n} 0.2n 0.2n 0.2n 25n {windows})
RWIN0   win0   0     1k
RWIN1   win1   0     1k
RWIN2   win2   0     1k
RWIN3   win3   0     1k
RWIN4   win4   0     1k
RWIN5   win5   0     1k
.csparam step_cap_s = {step_cap}

.control
set num_threads=1
* XSPICE drops trtol to 1 unless told; 7 is the analog default
set xtrtol=7
save v(tank) v(drv) v(vdd) v(vss) i(vcoil) i(vsup) v(data) v(carrier_win) v(bpsk_win)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(range)
+ i(vdndrv) i(vdpdrv) i(vdntank) i(vdptank)
+ v(trim_en) v(done) v(xdut.zc) v(xdut.pd) v(xdut.xqs.sclk)
tran 0.4n 10.5u 0 $&step_cap_s

* trimmed code, with gt because a bare greater-than sign redirects output
meas tran b0 find v(code0) at=10.45u
meas tran b1 find v(code1) at=10.45u
meas tran b2 find v(code2) at=10.45u
meas tran b3 find v(code3) at=10.45u
meas tran b4 find v(code4) at=10.45u
meas tran rg find v(range) at=10.45u
let half_vdd   = supply / 2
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
let vdd_chip       = v(vdd)
let vss_chip       = v(vss)
let trim_en        = v(trim_en)
let done           = v(done)
let zc             = v(xdut.zc)
let pd             = v(xdut.pd)
let sclk           = v(xdut.xqs.sclk)
let clamp_vss_tank = i(vdntank)
let clamp_vdd_tank = i(vdptank)
let clamp_vss_drv  = i(vdndrv)
let clamp_vdd_drv  = i(vdpdrv)
set wr_singlescale
set wr_vecnames
wrdata link.dat tank drv icoil isup data carrier_win bpsk_win vdd_chip vss_chip
+ clamp_vss_tank clamp_vdd_tank clamp_vss_drv clamp_vdd_drv trim_en done zc pd sclk
echo "vdd $&supply" > link.par
echo "f_carrier $&f_carrier" >> link.par
echo "symbol_s 400e-9" >> link.par
echo "traps $&traps" >> link.par
echo "l_bond $&l_bond" >> link.par
echo "r_bond $&r_bond" >> link.par
echo "l3 $&l3" >> link.par
echo "c3 $&c3" >> link.par
echo "r3 $&r3" >> link.par
echo "l5 $&l5" >> link.par
echo "c5 $&c5" >> link.par
echo "r5 $&r5" >> link.par
echo "l7 $&l7" >> link.par
echo "c7 $&c7" >> link.par
echo "r7 $&r7" >> link.par
echo "l9 $&l9" >> link.par
echo "c9 $&c9" >> link.par
echo "r9 $&r9" >> link.par
echo "cd $&cd" >> link.par
echo "step_cap $&step_cap_s" >> link.par
.endc
