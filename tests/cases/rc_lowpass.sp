* RC low-pass for the raw-file reader
V1 a 0 DC 0 AC 1 SIN(0 1 1k)
R1 a b 1k
C1 b 0 159.1549n

.control
* write the same AC sweep in both formats
ac dec 20 10 100k
set filetype=ascii
write rc_ascii.raw v(b) v(a)
set filetype=binary
write rc_binary.raw v(b) v(a)

* write a transient
tran 5u 3m
write rc_tran.raw v(b)
.endc
.end
