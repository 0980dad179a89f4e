dock-coil bias bench: bias_ref into the comparator tail, enable step and supply ramp
* ==========================================================================
* bias.sp    Bias reference start-up and off-current bench
* ==========================================================================

.include ../spice/bias_ref.spice
.include ../spice/zc_comparator.spice

* --------------------------------------------------------------------------
* Case 1, enable step on a steady supply
* --------------------------------------------------------------------------
VSUP1   VDD1   0      {vdd}
VCMP1   VDD1   VDDC1  0
VENS1   ENS1   0      PWL(0 0  1u 0  1.0003u {vdd})
RENS1   ENS1   EN1    50
VINN1   INNS1  0      {vdd/2}
RINN1   INNS1  INN1   50
VINP1   INPS1  0      {vdd/2-0.2}
RINP1   INPS1  INP1   50

XBIAS1  EN1  IB1  VDD1   0  bias_ref
XCMP1   INP1 INN1 IB1 EN1 OUT1 VDDC1 0  zc_comparator
XLOAD1  0    OUT1 0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* --------------------------------------------------------------------------
* Case 2, supply ramp with EN tied high
* --------------------------------------------------------------------------
* The pair inputs follow the ramp, as VMID would with its bypass settled.
VSUP2   VDD2   0      PWL(0 0  0.5u 0  10.5u {vdd})
VCMP2   VDD2   VDDC2  0
RENS2   VDD2   EN2    50
VINN2   INNS2  0      PWL(0 0  0.5u 0  10.5u {vdd/2})
RINN2   INNS2  INN2   50
VINP2   INPS2  0      PWL(0 0  0.5u 0  10.5u {vdd/2-0.2})
RINP2   INPS2  INP2   50

XBIAS2  EN2  IB2  VDD2   0  bias_ref
XCMP2   INP2 INN2 IB2 EN2 OUT2 VDDC2 0  zc_comparator
XLOAD2  0    OUT2 0  0  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* --------------------------------------------------------------------------
* Run and figures
* --------------------------------------------------------------------------
* The comparator is held with INP 0.2 V below INN, so its whole tail flows
* through the diode-side load and its supply current is the tail current.
.control
set num_threads=1
save i(VSUP1) i(VCMP1) i(VCMP2)
tran 1n 15u 0 1n

meas tran off_a   avg i(VSUP1) from=0.5u to=0.95u
meas tran final1  avg i(VCMP1) from=14u  to=15u
meas tran final2  avg i(VCMP2) from=14u  to=15u
meas tran supply1 avg i(VSUP1) from=14u  to=15u

let t1     = 1u
let t2     = 0.5u + 0.95*10u
let bad1   = (abs(i(VCMP1) - final1) gt 0.05*abs(final1)) * (time ge t1)
let bad2   = (abs(i(VCMP2) - final2) gt 0.05*abs(final2)) * (time ge t2)
let last1  = vecmax(time*bad1)
let last2  = vecmax(time*bad2)
let start1 = 0
let start2 = 0
if last1 gt t1
  let start1 = (last1 - t1)*1e9
end
if last2 gt t2
  let start2 = (last2 - t2)*1e9
end
let startup = start1
if start2 gt start1
  let startup = start2
end
let off_na  = abs(off_a)*1e9
let tail1   = final1*1e6
let tail2   = final2*1e6
let ref_ua  = (abs(supply1) - final1)*1e6

echo "startup_ns = $&startup"
echo "enable_startup_ns = $&start1"
echo "ramp_startup_ns = $&start2"
echo "off_current_na = $&off_na"
echo "tail_ua = $&tail1"
echo "ramp_tail_ua = $&tail2"
echo "ref_current_ua = $&ref_ua"
.endc

.end
