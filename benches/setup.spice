* ==========================================================================
* setup.spice    Supply, clock and macro shared by the macro benches
* ==========================================================================
* Included after board.spice and coil_driver.spice. The including bench
* adds the tester, which drives the control pins.

.include clock.spice

* macro
XDUT    clk40 data data_q qpsk_en tx_en trim_en rst_n set0 set1 set2 set3 set4
+       code0 code1 code2 code3 code4 done range drv tank vmid vdd vss
+       coil_driver

* read-out pins, each into a tester input of 5 pF
CLCODE0 code0  0      5p
CLCODE1 code1  0      5p
CLCODE2 code2  0      5p
CLCODE3 code3  0      5p
CLCODE4 code4  0      5p
CLDONE  done   0      5p
CLRANGE range  0      5p
