* ==========================================================================
* board.spice    Board, package and pad parts around the macro
* ==========================================================================
* Included by every bench. Node names are fixed: the chip side is vdd, vss,
* drv, tank and vmid; the board side carries a _b suffix. vsup is the bench
* supply. The parameters below are defaults that a bench may override.

* --------------------------------------------------------------------------
* Board values
* --------------------------------------------------------------------------
.param f_carrier = 20e6
.param l1        = 1.0u
.param q_coil    = 8
.param rs_coil   = {2*3.14159265*f_carrier*l1/q_coil}
.param c_tank    = 39p
.param l3        = 470n
.param c3        = 15.0p
.param r3        = {2*3.14159265*60e6*l3/30}
.param l5        = 470n
.param c5        = 5.39p
.param r5        = {2*3.14159265*100e6*l5/30}
.param cd        = 6.2p
.param l_bond    = 1n
.param r_bond    = 0.05
.param c_pad     = 1p
.param c_board   = 1p
.param c_vmid    = 10n

* --------------------------------------------------------------------------
* Supply and package
* --------------------------------------------------------------------------
* The bench supply reaches the board through 50 mOhm, with 1 uF of board
* decoupling. Each chip supply pin has its own bond wire.
RSUP   vsup     vdd_b    0.05
CBRD   vdd_b    cbrd_n   1u
RBRD   cbrd_n   0        0.02
LVDD   vdd_b    vdd_w    {l_bond}
RVDD   vdd_w    vdd      {r_bond}
LVSS   0        vss_w    {l_bond}
RVSS   vss_w    vss      {r_bond}

* --------------------------------------------------------------------------
* Pads with ESD clamps
* --------------------------------------------------------------------------
* Each pad has a grounded-gate NMOS to VSS and a PMOS with its gate at VDD,
* both off, whose drain junctions are the ESD diodes. The kit's diode models
* were tried first and stopped the transient with a time step too small
* once the tank pad went below VSS, while the MOS junction converges. The
* zero-volt sources only measure the clamp currents, positive when a clamp
* conducts.
CPDRV   drv      vss      {c_pad}
VDNDRV  dn_drv   drv      0
XDNDRV  dn_drv   vss  vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=100 as=20 pd=45 ps=45
VDPDRV  drv      dp_drv   0
XDPDRV  dp_drv   vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=100 as=20 pd=45 ps=45
CPTANK  tank     vss      {c_pad}
VDNTANK dn_tank  tank     0
XDNTANK dn_tank  vss  vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=100 as=20 pd=45 ps=45
VDPTANK tank     dp_tank  0
XDPTANK dp_tank  vdd  vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=100 as=20 pd=45 ps=45
LDRV    drv      drv_w    {l_bond}
RDRV    drv_w    drv_b    {r_bond}
LTANK   tank     tank_w   {l_bond}
RTANK   tank_w   tank_b   {r_bond}

* --------------------------------------------------------------------------
* Harmonic traps and drive capacitor
* --------------------------------------------------------------------------
* Q 30 of each trap inductor is its series resistance at the trap frequency.
CBDRV   drv_b    0        {c_board}
L3      drv_b    t3_l     {l3}
R3      t3_l     t3       {r3}
C3      drv_b    t3       {c3}
L5      t3       t5_l     {l5}
R5      t5_l     t5       {r5}
C5      t3       t5       {c5}
CD      t5       tank_b   {cd}

* --------------------------------------------------------------------------
* Coil tank
* --------------------------------------------------------------------------
* The coil returns to VMID, whose 10 nF bypass closes the carrier loop.
CBTANK  tank_b   0        {c_board}
CTANK   tank_b   0        {c_tank}
VCOIL   tank_b   coil_a   0
L1      coil_a   coil_b   {l1}
RS1     coil_b   vmid     {rs_coil}
CVMID   vmid     0        {c_vmid}
