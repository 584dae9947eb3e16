RC step beside a d_cosim instance whose library is missing, for the pipe-mode simulator of the agreement bench
Vin a 0 dc 0.2
R1 a b 1k
C1 b 0 1p
Aseq [clk] [q] nolib
.model nolib d_cosim simulation="./no_such_library.so"
Aclk [b] [clk] adc
.model adc adc_bridge in_low=0.1 in_high=0.15
.tran 0.1n 100n 0 1n
.end
