* 3.2 GHz clock through an RC, for tests/test_measure.py
vin in 0 pulse(0 1.8 0.1n 30p 30p 125p 312.5p)
r1 in out 1k
c1 out 0 20f
.tran 5p 2.5n
.control
set wr_singlescale
set wr_vecnames
run
meas tran rise_five when v(out)=0.9 rise=5
meas tran fall_five when v(out)=0.9 fall=5
wrdata rc_clock.txt v(out)
.endc
.end
