characterise_broken: a deck whose subcircuit is missing, so ngspice fails
* ==========================================================================
* characterise_broken.sp    Deck that must fail
* ==========================================================================

V1 a 0 1
X1 a 0 no_such_block
.tran 1n 10n

.control
set num_threads=1
run
.endc
.end
