dock-coil comparator offset bench: slow triangle on INP across VMID
* ==========================================================================
* zc_comparator.sp    Zero-crossing comparator input offset bench
* ==========================================================================

.include ../spice/zc_comparator.spice

* --------------------------------------------------------------------------
* Supply, bias and enable
* --------------------------------------------------------------------------
VSUP    VDD    0      {vdd}
IREF    VDD    IBIAS  10u
VENS    ENS    0      {vdd}
RENS    ENS    EN     50

* --------------------------------------------------------------------------
* Inputs
* --------------------------------------------------------------------------
* INP ramps 40 mV in 8 us each way (5 mV/us). Near balance the comparator
* takes about 10 ns, which shifts each trip point by 0.05 mV, and the mean
* of the two cancels it.
VINN    INNS   0      {vdd/2}
RINN    INNS   INN    50
VINP    INPS   0      PWL(0 {vdd/2-0.02}  1u {vdd/2-0.02}  9u {vdd/2+0.02}  17u {vdd/2-0.02})
RINP    INPS   INP    50

* --------------------------------------------------------------------------
* Comparator and sampler input
* --------------------------------------------------------------------------
XDUT    INP  INN  IBIAS  EN  OUT  VDD  0  zc_comparator
XLDN    LD   OUT  0      0   sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XLDP    LD   OUT  VDD    VDD sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* --------------------------------------------------------------------------
* Run and figures
* --------------------------------------------------------------------------
* The trip points are read at the ports, so the 50 Ohm drops are included.
.control
set num_threads=1
save v(INP) v(INN) v(OUT) v(VDD)
tran 2n 17u 0 5n

let half  = v(VDD)[0]/2
let input = v(INP) - v(INN)
meas tran trip_rise find input when v(OUT)=$&half rise=1
meas tran trip_fall find input when v(OUT)=$&half fall=1
let offset_signed = (trip_rise + trip_fall)/2*1e3
let offset_abs    = abs(offset_signed)
let hysteresis    = (trip_rise - trip_fall)*1e3

echo "offset_mv = $&offset_abs"
echo "offset_signed_mv = $&offset_signed"
echo "hysteresis_mv = $&hysteresis"
.endc

.end
