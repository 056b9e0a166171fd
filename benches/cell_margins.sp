cell margins, read butterfly and write-mode curves of one bitcell

* supply and driven pins, 1k for the driver or precharge on-resistance
Vdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Vbl bl_source 0 {vdd}
Rbl bl_source bl 1k
Vblb blb_source 0 {vdd}
Rblb blb_source blb 1k
Vwwl wwl_source 0 0
Rwwl wwl_source wwl 1k
Vrwl rwl_source 0 {vdd}
Rrwl rwl_source rwl 1k

Xcell bl blb wwl rwl vdd 0 bitcell

* storage node hold
* the hold source reaches the inner nodes by their flattened names. a node is
* released by raising its resistor to 1e15 ohm, which keeps one cell instance
* and its one mismatch draw for both curves of a pair
Vhold hold 0 0
Rhold_q hold xcell.q 1e15
Rhold_qb hold xcell.qb 1e15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
save xcell.q xcell.qb

* read mode
alter vrwl dc = $&supply
alter vwwl dc = 0
alter vbl dc = $&supply
alter vblb dc = $&supply
alter rhold_q resistance = 1m
dc vhold 0 $&supply 2m
alter rhold_q resistance = 1e15
alter rhold_qb resistance = 1m
dc vhold 0 $&supply 2m
alter rhold_qb resistance = 1e15
wrdata read.data dc1.v(xcell.qb) dc2.v(xcell.q)

* write q low
alter vrwl dc = 0
alter vwwl dc = $&supply
alter vbl dc = 0
alter vblb dc = $&supply
alter rhold_q resistance = 1m
dc vhold 0 $&supply 2m
alter rhold_q resistance = 1e15
alter rhold_qb resistance = 1m
dc vhold 0 $&supply 2m
alter rhold_qb resistance = 1e15
wrdata write_q_low.data dc3.v(xcell.qb) dc4.v(xcell.q)

* write qb low
alter vbl dc = $&supply
alter vblb dc = 0
alter rhold_q resistance = 1m
dc vhold 0 $&supply 2m
alter rhold_q resistance = 1e15
alter rhold_qb resistance = 1m
dc vhold 0 $&supply 2m
alter rhold_qb resistance = 1e15
wrdata write_qb_low.data dc5.v(xcell.qb) dc6.v(xcell.q)
* CPU time of this run for the README's CPU table, the kernel's count for this ngspice process;
* ngspice's own analysis time is elapsed time, which also counts the time spent waiting for a core
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
