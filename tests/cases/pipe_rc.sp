RC step for the pipe-mode simulator of the agreement bench
Vin a 0 dc 0.2
R1 a b 1k
C1 b 0 1p
.tran 0.1n 100n 0 1n
.end
