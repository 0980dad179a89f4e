* ngspice_wrdata_small: wrdata format sample for the post-processing tests
* ==========================================================================
* ngspice_wrdata_small.cir    Real wrdata and par sample
* ==========================================================================

V1 tank 0 SIN(0.9 0.5 20e6)
V2 drv  0 PULSE(0 1.8 0 0.3n 0.3n 24.7n 50n)
R1 tank 0 1k
R2 drv  0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1n 100n 0 0.1n
let icoil = i(V1)
wrdata ngspice_wrdata_small.dat tank drv icoil
let vdd = 1.8
let f_carrier = 20e6
echo "vdd $&vdd" > ngspice_wrdata_small.par
echo "f_carrier $&f_carrier" >> ngspice_wrdata_small.par
.endc
.end
