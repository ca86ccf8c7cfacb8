RC low-pass with 10 kHz supply ripple, known answer for the lock-in
vdd vdd 0 dc 1.8 sin(1.8 50m 10k)
r1 vdd out 1k
c1 out 0 10n
.control
set num_threads=1
set wr_vecnames
tran 1u 400u 0 1u
wrdata rc_ripple.txt v(vdd) v(out)
.endc
.end
