* wrdata format case
v1 in 0 sin(0 1 10meg) ac 1
r1 in out 1k
r2 out 0 1k
c1 out 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(out)
tran 1n 200n 0 1n
wrdata tran.txt v(out)
ac dec 50 1meg 10g
wrdata ac.txt v(out)
.endc
.end
