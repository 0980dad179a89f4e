* ==========================================================================
* coil_driver.spice    dock-coil analog top with trim logic
* ==========================================================================
* Leaves only, plus the estimated wire loads of the routing between them.
.subckt coil_driver CLK40 DATA DATA_Q QPSK_EN TX_EN TRIM_EN RST_N
+ SET0 SET1 SET2 SET3 SET4 CODE0 CODE1 CODE2 CODE3 CODE4 DONE RANGE
+ DRV TANK VMID VDD VSS

* drive path
XSEL  CLK40 DATA DATA_Q QPSK_EN TX_EN TRIM_EN RST_N PH VDD VSS phase_select
XPRE  PH PRE VDD VSS predriver
XOUT  PRE DRV VDD VSS output_stage
XDEC  VDD VSS decap

* tank trim
XBANK B0 B1 B2 B3 B4 HALF TANK VMID VDD VSS cap_bank
XMID  VMID VDD VSS mid_ref

* trim detector
XBIAS BIAS_EN IBIAS VDD VSS bias_ref
XCMP  TANK VMID IBIAS BIAS_EN ZC VDD VSS zc_comparator
XQS   CLK40 PH ZC PD VDD VSS quad_sampler

* trim logic, hardened on sky130_fd_sc_hd
XFSM  PH RST_N TX_EN TRIM_EN PD SET0 SET1 SET2 SET3 SET4
+     CODE0 CODE1 CODE2 CODE3 CODE4 DONE RANGE BIAS_EN
+     B0 B1 B2 B3 B4 HALF VDD VSS trim_fsm

* --------------------------------------------------------------------------
* Estimated wire loads
* --------------------------------------------------------------------------
* Metal 2 and 3 at about 0.1 fF/um plus vias, from the floorplan's lengths.
CWPH   PH    VSS  30f
CWPRE  PRE   VSS  40f
CWDRV  DRV   VSS  150f
CWTANK TANK  VSS  300f
CWVMID VMID  VSS  100f
CWZC   ZC    VSS  20f
CWPD   PD    VSS  20f
CWB0   B0    VSS  30f
CWB1   B1    VSS  30f
CWB2   B2    VSS  30f
CWB3   B3    VSS  30f
CWB4   B4    VSS  30f
CWHALF HALF  VSS  30f
.ends coil_driver
