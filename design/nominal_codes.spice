* Omega-Timebase nominal trim codes
* The coarse code is the one nearest 10 MHz at typical; the test controller resets to these.
.param tc_nominal = 8
.param coarse_nominal = 22
.param fine_nominal = 16
