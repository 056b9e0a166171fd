write time of a column cell, both polarities
.include $ROOT/cells/column.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, VDDP taken straight from VDD for a column bench
Vdd vdd 0 {vdd}
Rvddp vdd vddp 1

* row 0 driven by a real row driver, the rest of the row loads its lines
Vsel sel 0 {vdd}
Vwwl_en wwl_en_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 6.0n {vdd} 6.1n 0 11.4n 0 11.5n {vdd} 16.0n {vdd} 16.1n 0)
Rwwl_en wwl_en_src wwl_en 200
Xrow0 sel sel 0 wwl_en 0 rwl0 wwl0 vddp vdd 0 wordline_driver
XMrow_load 0 wwl0 0 0 sg13_lv_nmos w=9u l=0.13u ng=6 as=1.3p ad=1.3p ps=14.6u pd=14.6u
Cwire_wwl0 wwl0 0 40f

* the idle rows, each held low by its own deselected driver
Xrow1 0 sel 0 wwl_en 0 rwl1 wwl1 vddp vdd 0 wordline_driver
Xrow2 0 sel 0 wwl_en 0 rwl2 wwl2 vddp vdd 0 wordline_driver
Xrow3 0 sel 0 wwl_en 0 rwl3 wwl3 vddp vdd 0 wordline_driver
Xrow4 0 sel 0 wwl_en 0 rwl4 wwl4 vddp vdd 0 wordline_driver
Xrow5 0 sel 0 wwl_en 0 rwl5 wwl5 vddp vdd 0 wordline_driver
Xrow6 0 sel 0 wwl_en 0 rwl6 wwl6 vddp vdd 0 wordline_driver
Xrow7 0 sel 0 wwl_en 0 rwl7 wwl7 vddp vdd 0 wordline_driver
Xrow8 0 sel 0 wwl_en 0 rwl8 wwl8 vddp vdd 0 wordline_driver
Xrow9 0 sel 0 wwl_en 0 rwl9 wwl9 vddp vdd 0 wordline_driver
Xrow10 0 sel 0 wwl_en 0 rwl10 wwl10 vddp vdd 0 wordline_driver
Xrow11 0 sel 0 wwl_en 0 rwl11 wwl11 vddp vdd 0 wordline_driver
Xrow12 0 sel 0 wwl_en 0 rwl12 wwl12 vddp vdd 0 wordline_driver
Xrow13 0 sel 0 wwl_en 0 rwl13 wwl13 vddp vdd 0 wordline_driver
Xrow14 0 sel 0 wwl_en 0 rwl14 wwl14 vddp vdd 0 wordline_driver
Xrow15 0 sel 0 wwl_en 0 rwl15 wwl15 vddp vdd 0 wordline_driver

* replica write word line, always selected and loaded like a row
* WE and PRE_N are held until it falls, so the written row is isolated before its bitlines move
Xrow_replica sel sel 0 wwl_en 0 rwl_replica wwl_replica vddp vdd 0 wordline_driver
XMreplica_load 0 wwl_replica 0 0 sg13_lv_nmos w=9u l=0.13u ng=6 as=1.3p ad=1.3p ps=14.6u pd=14.6u
Xwe_hold we wrap_we wwl_replica vddp 0 sg13g2_or2_2
Xpre_hold pre_n wrap_pre wwl_replica vddp 0 sg13g2_or2_2

* column controls: latch closes at 1 ns and 11 ns, DIN changes 0.3 ns after each edge
Vclk clk_src 0 pwl(0 0 1.0n 0 1.1n {vdd} 6.0n {vdd} 6.1n 0 11.0n 0 11.1n {vdd} 16.0n {vdd} 16.1n 0)
Rclk clk_src clk 200
Vdin din_src 0 pwl(0 {vdd} 1.3n {vdd} 1.4n 0 11.3n 0 11.4n {vdd})
Rdin din_src din 1k
Vwe we_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 6.0n {vdd} 6.1n 0 11.4n 0 11.5n {vdd} 16.0n {vdd} 16.1n 0)
Rwe we_src wrap_we 200
Vpre pre_src 0 pwl(0 0 1.4n 0 1.5n {vdd} 6.0n {vdd} 6.1n 0 11.4n 0 11.5n {vdd} 16.0n {vdd} 16.1n 0)
Rpre pre_src wrap_pre 200

* controls that a write leaves low, from kit tie cells
Xtie_hold hold vdd 0 sg13g2_tielo
Xtie_sae sae vdd 0 sg13g2_tielo
Xtie_iso iso vdd 0 sg13g2_tielo

Xcol din clk we pre_n hold sae iso dout
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vddp vdd 0 column
Cdout dout 0 10f

.ic v(xcol.xcell0.q)=0 v(xcol.xcell0.qb)={vdd}
.csparam supply={vdd}

.control
set num_threads=1
save v(wwl0) v(xcol.xcell0.q) v(xcol.xcell0.qb) v(we) v(wwl_replica)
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
* CPU time of this run for the README's CPU table, the kernel's count for this ngspice process;
* ngspice's own analysis time is elapsed time, which also counts the time spent waiting for a core
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
