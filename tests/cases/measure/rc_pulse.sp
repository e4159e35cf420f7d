rc low-pass driven by a 100 MHz pulse for the measure tests
vin a 0 pulse(0 1 1n 100p 100p 4.9n 10n)
r1 a b 1k
c1 b 0 1p
.tran 100p 22n 0 100p
.control
run
set wr_singlescale
set wr_vecnames
wrdata rc_pulse.dat v(a) v(b)
.endc
.end
