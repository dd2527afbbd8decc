clock_rc: a clock source alone into an RC, with every accepted timepoint written out
.param vdd=3.3
{{ source }}
R1 clk out 1meg
C1 out 0 1p
.options reltol=1e-4 method=trap
.control
set num_threads=1
set numdgt=15
save v(clk)
tran 1n {{ stop }} 0 5n
wrdata times.txt v(clk)
.endc
.end
