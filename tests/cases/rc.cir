* okameas test data: tiny RC deck whose raw files the reader's tests read
* Writes rc_ascii.raw (op, ac, tran plots appended in one file) and rc_binary.raw (the same
* in binary). Run from this folder: ngspice -b rc.cir
* R1 = 1k, C1 = 1p: v(out)/v(in) = 1 / (1 + j 2 pi f R C) in the ac plot.
V1 in 0 dc 1 ac 1 pulse(0 1 0 1n 1n 5n 10n)
R1 in out 1k
C1 out 0 1p
.control
set num_threads=1
set appendwrite
shell rm -f rc_ascii.raw rc_binary.raw
set filetype=ascii
op
let word = 5
write rc_ascii.raw v(out) i(v1) word
ac lin 3 2.4g 2.5g
let word = 5*unitvec(length(frequency))
let s1 = v(in)
write rc_ascii.raw frequency word s1 v(out)
tran 0.5n 2n
linearize v(in) v(out)
write rc_ascii.raw v(in) v(out)
set filetype=binary
op
write rc_binary.raw v(out) i(v1)
ac lin 3 2.4g 2.5g
write rc_binary.raw frequency v(in) v(out)
tran 0.5n 2n
linearize v(in) v(out)
write rc_binary.raw v(in) v(out)
.endc
.end
