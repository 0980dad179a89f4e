dock-coil cap_bank bench: capacitance steps of the trim bank
* ==========================================================================
* cap_bank.sp    Capacitance steps of the trim bank
* ==========================================================================
* The bits are turned on in turn, B0 first, and never off, because an off
* drain is restored through the 200 kOhm bias resistor over microseconds.
* They are independent branches, so every code follows from the six states
* by superposition.

.param f_carrier = 20e6
.param state     = 800n
.param window    = 200n
.csparam f_carrier = {f_carrier}
.csparam state     = {state}
.csparam window    = {window}

* supply and VMID, which is held through 1 kOhm and 10 nF as by its pad
VSUP    vdd    0      {vdd}
VMIDS   vmid_s 0      {vdd/2}
RMID    vmid_s vmid   1k
CMID    vmid   0      10n

* tank drive through 50 Ohm into the 60 pF off-chip tank
VTANK   tank_s 0      SIN({vdd/2} 0.5 {f_carrier})
RTANK   tank_s tank   50
CTANK   tank   0      60p
VSENSE  tank   tank_pin 0

* trim inputs through 50 Ohm with 0.3 ns edges, HALF held low
VB0     b0_s   0      PULSE(0 {vdd} {1*state} 0.3n 0.3n 10u 20u)
VB1     b1_s   0      PULSE(0 {vdd} {2*state} 0.3n 0.3n 10u 20u)
VB2     b2_s   0      PULSE(0 {vdd} {3*state} 0.3n 0.3n 10u 20u)
VB3     b3_s   0      PULSE(0 {vdd} {4*state} 0.3n 0.3n 10u 20u)
VB4     b4_s   0      PULSE(0 {vdd} {5*state} 0.3n 0.3n 10u 20u)
VHALF   half_s 0      0
RB0     b0_s   b0     50
RB1     b1_s   b1     50
RB2     b2_s   b2     50
RB3     b3_s   b3     50
RB4     b4_s   b4     50
RHALF   half_s half   50

XDUT    b0 b1 b2 b3 b4 half tank_pin vmid vdd 0 cap_bank

.tran 0.1n 4.8u 0 0.1n

.control
set num_threads=1
save tank_pin vsense#branch
run
linearize tank_pin vsense#branch

* ------------------------------------------------------------------------
* Capacitance of each state
* ------------------------------------------------------------------------
let omega = 2*pi*f_carrier
let wt    = omega*time
let i_cos = vsense#branch*cos(wt)
let i_sin = vsense#branch*sin(wt)
let v_cos = v(tank_pin)*cos(wt)
let v_sin = v(tank_pin)*sin(wt)
let dt    = time[1] - time[0]
let cap   = vector(6)

foreach n 0 1 2 3 4 5
    let last  = ($n + 1)*state/dt
    let first = last - window/dt
    * phasors up to a common factor, which cancels in I/V
    let ic = mean(i_cos[first, last - 1])
    let is = mean(i_sin[first, last - 1])
    let vc = mean(v_cos[first, last - 1])
    let vs = mean(v_sin[first, last - 1])
    let cap[$n] = (vs*ic - vc*is)/(vc*vc + vs*vs)/omega
end

* ------------------------------------------------------------------------
* Steps between adjacent codes
* ------------------------------------------------------------------------
* From code 2^j - 1 to 2^j, bit j turns on and bits below it turn off.

let bit  = cap[1] - cap[0]
let step = bit
foreach j 1 2 3 4
    let bit  = cap[$j + 1] - cap[$j]
    let jump = bit - (cap[$j] - cap[0])
    if jump < step
        let step = jump
    end
end

* a run that stopped early prints no figure, so the row fails
let min_step_pf = step*1e12
let lsb_pf      = (cap[1] - cap[0])*1e12
let total_pf    = cap[5]*1e12
let finished    = time[length(time) - 1]
if finished >= 6*state - dt
    echo "min_step_pf = $&min_step_pf"
    echo "lsb_pf = $&lsb_pf"
    echo "total_pf = $&total_pf"
end
.endc
.end
