RC step for the raw-file reader: 1 kOhm and 1 nF, so v(out) is 1 - exp(-t / 1 us)
Vin in 0 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
.tran 10n 3u 0 10n
.control
run
set filetype=binary
write rc_binary.raw v(out) v(in)
set filetype=ascii
write rc_ascii.raw v(out) v(in)
.endc
.end
