* ==========================================================================
* cap_bank.spice    5-bit binary MIM trim bank with half unit
* ==========================================================================

* --------------------------------------------------------------------------
* Bit switch
* --------------------------------------------------------------------------
* Each gate is fed through 150 kOhm into about 0.5 pF (the switch gate plus
* a MIM pad of side PAD), so it ramps over about 160 ns and a code change
* does not kick the tank. The weak bias switch ties an off drain to the
* common bias node and is off whenever the bit is on, so an on bit has no
* DC path from VMID. The bias switch turns on as soon as the bit falls,
* while the main switch is still ramping off.
.subckt cap_bank_switch B D BIAS VDD VSS w=20 units=1 pad=15
XIB  BB  B   VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIBN BB  B   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XID  BD  BB  VDD VDD sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
XIDN BD  BB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 150 kOhm as four series segments, shortened for the three extra heads
XRG1 BD  R1  VSS sky130_fd_pr__res_high_po w=0.35 l=39.26
XRG2 R1  R2  VSS sky130_fd_pr__res_high_po w=0.35 l=39.26
XRG3 R2  R3  VSS sky130_fd_pr__res_high_po w=0.35 l=39.26
XRG4 R3  G   VSS sky130_fd_pr__res_high_po w=0.35 l=39.26
XCG  G   VSS sky130_fd_pr__cap_mim_m3_1 w={pad} l={pad}
* R_on 60/2^k Ohm at slow corner and 85 C: one 20 um finger for each unit
XS   D   G   VSS VSS sky130_fd_pr__nfet_01v8 w={w*units} l=0.15 nf={units} ad={0.29*w*units} as={0.29*w*units} pd={2*(w+0.29)*units} ps={2*(w+0.29)*units}
* well under the common 200 kOhm even with VMID on its source, so the off
* drain's DC level is restored at the rate that resistor sets
XBS  D   BB  BIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends cap_bank_switch

* --------------------------------------------------------------------------
* Bank
* --------------------------------------------------------------------------
* 31 unit capacitors of 0.8 pF (20 x 20 um) and one 0.4 pF half unit, top
* plate to TANK. Bit k switches 2^k units. The off drains share one bias
* node, held at VMID through 200 kOhm, which is also the least resistance
* that the bank puts across the tank.
.subckt cap_bank B0 B1 B2 B3 B4 HALF TANK VMID VDD VSS

* switches
XSH HALF DH BIAS VDD VSS cap_bank_switch w=10 units=1  pad=15.6
XS0 B0   D0 BIAS VDD VSS cap_bank_switch w=20 units=1  pad=15.3
XS1 B1   D1 BIAS VDD VSS cap_bank_switch w=20 units=2  pad=14.8
XS2 B2   D2 BIAS VDD VSS cap_bank_switch w=20 units=4  pad=13.8
XS3 B3   D3 BIAS VDD VSS cap_bank_switch w=20 units=8  pad=11.4
XS4 B4   D4 BIAS VDD VSS cap_bank_switch w=20 units=16 pad=3.2

* bias
* 200 kOhm as six series segments, shortened for the five extra heads
XRB1 BIAS RB1  VSS sky130_fd_pr__res_high_po w=0.35 l=34.85
XRB2 RB1  RB2  VSS sky130_fd_pr__res_high_po w=0.35 l=34.85
XRB3 RB2  RB3  VSS sky130_fd_pr__res_high_po w=0.35 l=34.85
XRB4 RB3  RB4  VSS sky130_fd_pr__res_high_po w=0.35 l=34.85
XRB5 RB4  RB5  VSS sky130_fd_pr__res_high_po w=0.35 l=34.85
XRB6 RB5  VMID VSS sky130_fd_pr__res_high_po w=0.35 l=34.85

* unit capacitors
XCH    TANK DH sky130_fd_pr__cap_mim_m3_1 w=20 l=10
XC0_00 TANK D0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_00 TANK D1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC1_01 TANK D1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_00 TANK D2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_01 TANK D2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_02 TANK D2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC2_03 TANK D2 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_00 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_01 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_02 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_03 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_04 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_05 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_06 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC3_07 TANK D3 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_00 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_01 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_02 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_03 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_04 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_05 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_06 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_07 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_08 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_09 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_10 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_11 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_12 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_13 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_14 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XC4_15 TANK D4 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends cap_bank
