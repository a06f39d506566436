wrdata format check: a 50 ohm divider with 1 pF, written by ngspice 45 (tests/cases/ngspice45_*.txt)
v1 in 0 dc 0 ac 2 sin(0 2 1g)
r1 in out 50
r2 out 0 50
c1 out 0 1p
.control
set wr_singlescale
set wr_vecnames
ac lin 5 0.9e9 1.1e9
wrdata ngspice45_ac.txt v(out) mag(v(out)) v(in)
tran 50p 0.5n
wrdata ngspice45_tran.txt v(out) v(in)
.endc
.end
