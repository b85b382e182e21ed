* Omega-Timebase nominal trim codes
* The coarse code is the one nearest 10 MHz at typical; the test controller resets to these.
.param tc_nominal = 8
* TC code per process lot, least predicted span over -40 to 105 C (divider_codes, rc_frame)
.param tc_tt = 8
.param tc_ss = 7
.param tc_ff = 9
.param coarse_nominal = 22
.param fine_nominal = 16
