* ==========================================================================
* quad_sampler.spice    PD decision against a swept comparator edge
* ==========================================================================
* Included after the models, the cells, clock.spice, the trim logic's pin
* loads and a stimulus that gives the ZC source (VZCS), t_stop and the step
* cap. The sampler sits as in coil_driver, with PH the carrier of trim mode
* from a copy of phase_select's output inverter, loaded by the pre-driver,
* the output stage and the FSM's clock pin, and ZC from a copy of the
* comparator's output buffer.

* --------------------------------------------------------------------------
* PH, the trim carrier, and its load
* --------------------------------------------------------------------------
* PH moves about 0.5 ns after every CLK40 rising edge, as phase_select
* drives it, and the quadrature flop samples it mid-way between edges, so
* its exact delay plays no part in the figures.
VPHS    ph_s   0      PULSE(0 {vdd} 1.25n 0.3n 0.3n 24.7n 50n)
RPH     ph_s   ph_in  50
XPON    ph     ph_in  0    0    sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XPOP    ph     ph_in  vsup vsup sky130_fd_pr__pfet_01v8  w=2.4  l=0.15  ad=0.696 as=0.696 pd=5.38  ps=5.38
XPRE    ph pre vsup 0 predriver
XOUT    pre drv vsup 0 output_stage
CPDRV   drv    0      2.3p
XLPH    ph     vsup 0 trim_fsm_load
CWPH    ph     0      30f
CWPRE   pre    0      40f

* --------------------------------------------------------------------------
* Comparator output buffer, as in zc_comparator
* --------------------------------------------------------------------------
RZC     zc_s   zc_in  50
XB2N    mid2   zc_in  0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XB2P    mid2   zc_in  vsup vsup sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XB3N    zc     mid2   0    0    sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XB3P    zc     mid2   vsup vsup sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
CWZC    zc     0      20f

* --------------------------------------------------------------------------
* Sampler and its PD load
* --------------------------------------------------------------------------
XQS     clk40 ph zc pd vsup 0 quad_sampler
XLPD    pd     vsup 0 trim_fsm_load
CWPD    pd     0      20f

.csparam vdd        = {vdd}
.csparam f_carrier  = {f_carrier}
.csparam t_stop_s   = {t_stop}
.csparam step_cap_s = {step_cap}
.csparam reltol_s   = {reltol}

.control
set num_threads=1
* At a 20 ps step cap the default reltol of 1e-3 stopped the run with a time
* step too small at the first DRV edge after reset, so the sweep takes 1e-4.
option reltol=$&reltol_s
save v(clk40) v(zc) v(pd) v(xqs.sclk)
tran 10p $&t_stop_s 0 $&step_cap_s
let clk40 = v(clk40)
let zc    = v(zc)
let pd    = v(pd)
let sclk  = v(xqs.sclk)
set wr_singlescale
set wr_vecnames
wrdata quad_sampler.dat clk40 zc pd sclk
echo "vdd $&vdd" > quad_sampler.par
echo "f_carrier $&f_carrier" >> quad_sampler.par
echo "step_cap $&step_cap_s" >> quad_sampler.par
echo "reltol $&reltol_s" >> quad_sampler.par
.endc
