write time of a column cell, both polarities
.include $ROOT/cells/column.spice

* supplies, VDDP taken straight from VDD for a column bench
Vdd vdd 0 {vdd}
Rvddp vdd vddp 1

* row 0 driven by a real row driver, the rest of the row loads its lines
Vsel sel 0 {vdd}
Vwwl_en wwl_en_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 6.0n {vdd} 6.1n 0 11.4n 0 11.5n {vdd} 16.0n {vdd} 16.1n 0)
Rwwl_en wwl_en_src wwl_en 200
Xrow sel sel 0 wwl_en 0 rwl0 wwl0 vddp vdd 0 wordline_driver
XMrow_load 0 wwl0 0 0 sg13_lv_nmos w=9u l=0.13u ng=6 as=1.3p ad=1.3p ps=14.6u pd=14.6u
Cwire_wwl0 wwl0 0 10f

* the idle rows, held low
Vidle idle 0 0

* column controls: latch closes at 1 ns and 11 ns, DIN changes 0.3 ns after each edge
Vclk clk_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 6.0n {vdd} 6.1n 0 11.0n 0 11.1n {vdd} 16.0n {vdd} 16.1n 0)
Rclk clk_src clk 200
Vdin din_src 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 11.3n 0 11.4n {vdd})
Rdin din_src din 1k
Vwe we_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 6.4n {vdd} 6.5n 0 11.4n 0 11.5n {vdd} 16.4n {vdd} 16.5n 0)
Rwe we_src we 100
Vpre pre_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 6.4n {vdd} 6.5n 0 11.4n 0 11.5n {vdd} 16.4n {vdd} 16.5n 0)
Rpre pre_src pre_n 100
Vlow low 0 0
Rhold low hold 100
Rsae low sae 100
Riso low iso 100

Xcol din clk we pre_n hold sae iso dout
+ wwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vddp vdd 0 column
Cdout dout 0 10f

.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.csparam supply={vdd}

.control
set num_threads=1
save v(wwl0) v(xcol.xcell0.q) v(xcol.xcell0.qb)
tran 5p 20n
let vnode = 0.9*supply
let vhalf = 0.5*supply
* a node that never gets there is charged the whole window
let t_q1 = 20n
let t_qb0 = 20n
meas tran t_wwl1 when v(wwl0)=vhalf rise=1
meas tran t_q1 when v(xcol.xcell0.q)=vnode rise=1
meas tran t_wwl0 when v(wwl0)=vhalf rise=2
meas tran t_qb0 when v(xcol.xcell0.qb)=vnode rise=1 from=11n
meas tran q_end find v(xcol.xcell0.q) at=19.5n
meas tran q_mid find v(xcol.xcell0.q) at=10n
let write_one_ns = (t_q1 - t_wwl1)*1e9
let write_zero_ns = (t_qb0 - t_wwl0)*1e9
let write_ns = write_one_ns
if write_zero_ns > write_ns
  let write_ns = write_zero_ns
end
if q_mid < vnode
  let write_ns = 99
end
if q_end > 0.1*supply
  let write_ns = 99
end
echo "write_one_ns = $&write_one_ns"
echo "write_zero_ns = $&write_zero_ns"
echo "write_ns = $&write_ns"
.endc
.end
