RC step, written as binary and ASCII raw files for the raw file reader's tests
* Run from tests/cases: ngspice -b raw_rc.sp
v1 in 0 pulse(0 1 1n 0.1n 0.1n 4n 10n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
tran 0.5n 8n
write raw_rc_binary.raw time v(in) v(out) i(v1)
set filetype=ascii
write raw_rc_ascii.raw time v(in) v(out) i(v1)
.endc
.end
