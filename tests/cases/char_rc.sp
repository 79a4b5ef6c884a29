* RC step for the runner
V1 a 0 PWL(0 0 0.1n 1)
R1 a b 1k
C1 b 0 1p
.tran 10p 5n
.meas tran settle trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
.end
