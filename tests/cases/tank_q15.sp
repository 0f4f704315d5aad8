* Q-15 tank at 22.8 GHz in .ac and in transient

* Parallel RLC with Q = R / (2 pi f L) = 15 at 22.8 GHz
.param fres=22.8g qtank=15 rtank=100 twopi=6.283185307179586
.param ltank={rtank/(qtank*twopi*fres)}
.param ctank={1/(twopi*twopi*fres*fres*ltank)}
IDRIVE 0 TOP AC 1m SIN(0 1m 22.8g)
RTANK TOP 0 {rtank}
LTANK TOP 0 {ltank}
CTANK TOP 0 {ctank}

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 22.8g 22.8g
wrdata tank_ac.txt v(top)
tran 1p 3n 0 1p
wrdata tank_trap_1ps.txt v(top)

* Gear at 2 ps, which the level benches use, for contrast
option method=gear
tran 2p 3n 0 2p
wrdata tank_gear_2ps.txt v(top)
.endc

.end
