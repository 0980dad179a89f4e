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
.param traps     = 4
.param l3        = 470n
.param c3        = 15.0p
.param q3        = 30
.param l5        = 470n
.param c5        = 5.39p
.param q5        = 30
.param l7        = 470n
.param c7        = 2.75p
.param q7        = 30
.param l9        = 470n
.param c9        = 1.66p
.param q9        = 30
.param cd        = 5.7p                 $ C0G, tolerance code A (+/- 0.05 pF)
.param l_bond    = 1n
.param r_bond    = 0.05
.param c_pad     = 1p
.param c_board   = 1p
.param c_vmid    = 10n

* --------------------------------------------------------------------------
* Supply and package
* --------------------------------------------------------------------------
* The bench supply reaches the board through 50 mOhm, with 1 uF of board
* decoupling. VDD and VSS each take two pads with a bond wire apiece,
* because the DRV edge current in a single pair of bond wires dipped the
* chip's VDD by 40 mV at the tank's peak.
RSUP   vsup     vdd_b    0.05
CBRD   vdd_b    cbrd_n   1u
RBRD   cbrd_n   0        0.02
LVDD1  vdd_b    vdd_w1   {l_bond}
RVDD1  vdd_w1   vdd      {r_bond}
LVDD2  vdd_b    vdd_w2   {l_bond}
RVDD2  vdd_w2   vdd      {r_bond}
LVSS1  0        vss_w1   {l_bond}
RVSS1  vss_w1   vss      {r_bond}
LVSS2  0        vss_w2   {l_bond}
RVSS2  vss_w2   vss      {r_bond}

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
* Each trap inductor's Q is its series resistance at the trap's own
* resonance, sqrt(L/C)/Q. C9 includes the inductor's own capacitance. The
* first traps of the chain are fitted and the rest are bridged by zero-ohm
* links, an open link being 1 TOhm. The two-trap board is traps = 2 with
* cd = 6.2p.
.param r3        = {sqrt(l3/c3)/q3}
.param r5        = {sqrt(l5/c5)/q5}
.param r7        = {sqrt(l7/c7)/q7}
.param r9        = {sqrt(l9/c9)/q9}

CBDRV   drv_b    0        {c_board}
L3      drv_b    t3_l     {l3}
R3      t3_l     t3       {r3}
C3      drv_b    t3       {c3}
RJ3     drv_b    t3       {traps < 1 ? 1e-3 : 1e12}
L5      t3       t5_l     {l5}
R5      t5_l     t5       {r5}
C5      t3       t5       {c5}
RJ5     t3       t5       {traps < 2 ? 1e-3 : 1e12}
L7      t5       t7_l     {l7}
R7      t7_l     t7       {r7}
C7      t5       t7       {c7}
RJ7     t5       t7       {traps < 3 ? 1e-3 : 1e12}
L9      t7       t9_l     {l9}
R9      t9_l     t9       {r9}
C9      t7       t9       {c9}
RJ9     t7       t9       {traps < 4 ? 1e-3 : 1e12}
CD      t9       tank_b   {cd}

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
