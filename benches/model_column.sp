read current and bitline capacitance of the drawn column

Vdd vdd 0 {vdd}

* read current, one cell holding 1 with both bitlines at the precharge level, against RWL
* RWL ramps over 5 ns and then stays high. The footer must first discharge its own node, so a faster
* ramp reads a lower current near the threshold (by 0.9 uA at 0.5 V at ss with a 3 ns ramp)
Vread_bl read_bl 0 {vdd}
Vread_blb read_blb 0 {vdd}
Vrwl rwl 0 pwl(0 0 2n 0 7n {vdd})
Xread read_bl read_blb 0 rwl vdd 0 bitcell
.ic v(xread.q)={vdd} v(xread.qb)=0

* bitline capacitance, the column's leaves idle in the state of a read: word lines low,
* precharge released, write driver off and sense amplifier reset
* BL falls by 100 mV in 1 ns, as in a read, and its current gives the capacitance
Vbl bl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-0.1})
Vblb blb 0 {vdd}
Vpre_n pre_n 0 {vdd}
Xcell0 bl blb 0 0 vdd 0 bitcell
Xcell1 bl blb 0 0 vdd 0 bitcell
Xcell2 bl blb 0 0 vdd 0 bitcell
Xcell3 bl blb 0 0 vdd 0 bitcell
Xcell4 bl blb 0 0 vdd 0 bitcell
Xcell5 bl blb 0 0 vdd 0 bitcell
Xcell6 bl blb 0 0 vdd 0 bitcell
Xcell7 bl blb 0 0 vdd 0 bitcell
Xcell8 bl blb 0 0 vdd 0 bitcell
Xcell9 bl blb 0 0 vdd 0 bitcell
Xcell10 bl blb 0 0 vdd 0 bitcell
Xcell11 bl blb 0 0 vdd 0 bitcell
Xcell12 bl blb 0 0 vdd 0 bitcell
Xcell13 bl blb 0 0 vdd 0 bitcell
Xcell14 bl blb 0 0 vdd 0 bitcell
Xcell15 bl blb 0 0 vdd 0 bitcell
Xpre bl blb pre_n 0 vdd vdd 0 precharge
Xwrite bl blb 0 vdd 0 vdd vdd 0 write_driver
Xsense bl blb 0 0 dout vdd vdd 0 sense_amp
Cdout dout 0 10f
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd} v(xcell4.q)=0 v(xcell5.q)={vdd}
.ic v(xcell6.q)=0 v(xcell7.q)={vdd} v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(xcell0.qb)={vdd} v(xcell1.qb)=0 v(xcell2.qb)={vdd} v(xcell3.qb)=0 v(xcell4.qb)={vdd} v(xcell5.qb)=0
.ic v(xcell6.qb)={vdd} v(xcell7.qb)=0 v(xcell8.qb)={vdd} v(xcell9.qb)=0 v(xcell10.qb)={vdd} v(xcell11.qb)=0
.ic v(xcell12.qb)={vdd} v(xcell13.qb)=0 v(xcell14.qb)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 8n
let current = -i(vread_blb)[length(time) - 1]
let leak = -i(vread_bl)[length(time) - 1]
let q_level = v(xread.q)[length(time) - 1]
meas tran bitline_current avg i(vbl) from=1.2n to=1.9n
let capacitance = bitline_current / 0.1e9
echo "read_current_a = $&current"
echo "read_leak_a = $&leak"
echo "read_q_v = $&q_level"
echo "bitline_f = $&capacitance"
let cell_current = -i(vread_blb)
wrdata cell_current.data v(rwl) cell_current
.endc
.end
