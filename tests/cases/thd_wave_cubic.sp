thd_wave_cubic: 250 MHz, 0.2 V through b = a - 0.5 a^3 (HD3 0.001/0.197, 394 mVppd)
v1 a 0 sin(0 0.2 250e6)
e1 b 0 poly(1) a 0 0 1 0 -0.5
r1 b 0 1k
r2 a 0 1k
.tran 62.5p 19.9375n 4n 2p
.control
run
linearize v(b)
wrdata thd_wave_cubic.txt v(b)
.endc
.end
