dock-coil output stage bench: pull-up and pull-down resistance at 2 mA
* ==========================================================================
* output_stage.sp    Output stage on-resistance bench
* ==========================================================================

.include ../spice/output_stage.spice

* --------------------------------------------------------------------------
* Supply and input
* --------------------------------------------------------------------------
* IN is held low for 20 ns and then high for 20 ns.
VSUP    vdd    0      {vdd}
VIN     in_s   0      PULSE(0 {vdd} 20n 0.3n 0.3n 40n 80n)
RIN     in_s   in     50

XDUT    in     drv    vdd    0      output_stage

* --------------------------------------------------------------------------
* Pad and load
* --------------------------------------------------------------------------
* The load current follows the input edge. It leaves DRV while DRV is high
* and enters it while DRV is low.
CPAD    drv    0      1p
ILOAD   drv    0      PWL(0 2m  20n 2m  20.3n -2m  40n -2m)

* --------------------------------------------------------------------------
* Run and figures
* --------------------------------------------------------------------------
* Each level of DRV is read 2 ns before the end of its half.
.control
set num_threads=1
save v(drv) v(vdd)
tran 10p 40n

meas tran v_high  find v(drv) at=18n
meas tran v_low   find v(drv) at=38n
meas tran v_rail  find v(vdd) at=18n

let ron_up   = (v_rail - v_high)/2m
let ron_down = v_low/2m
let ron      = ron_up
if ron_down gt ron_up
  let ron = ron_down
end

echo "ron_pullup_ohm = $&ron_up"
echo "ron_pulldown_ohm = $&ron_down"
echo "ron_ohm = $&ron"
.endc

.end
