* stimulus and load shared by both views' smoke decks

vsupply vdd 0 {vdd}

* pins through 1 kohm with 100 ps edges, rising clock edges at 5 ns + k 10 ns
* the host moves its pins 0.3 ns after a rising edge, for the next one
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_source 0 pwl(0 0 2n 0 2.1n {vdd})
ven en_source 0 pwl(0 0 5.3n 0 5.4n {vdd} 45.3n {vdd} 45.4n 0 55.3n 0 55.4n {vdd})
vwe we_source 0 pwl(0 0 35.3n 0 35.4n {vdd} 45.3n {vdd} 45.4n 0)
va0 a0_source 0 pwl(0 0 5.3n 0 5.4n {vdd} 25.3n {vdd} 25.4n 0 35.3n 0 35.4n {vdd})
va1 a1_source 0 pwl(0 0 25.3n 0 25.4n {vdd} 35.3n {vdd} 35.4n 0)
va2 a2_source 0 pwl(0 0 5.3n 0 5.4n {vdd} 35.3n {vdd} 35.4n 0)
va3 a3_source 0 pwl(0 0 35.3n 0 35.4n {vdd})
vpd pd_source 0 pwl(0 0 55.3n 0 55.4n {vdd} 75.3n {vdd} 75.4n 0)
rclk clk_source clk 1k
rrst rst_source rst_n 1k
ren en_source en 1k
rwe we_source we_in 1k
ra0 a0_source a_in0 1k
ra1 a1_source a_in1 1k
ra2 a2_source a_in2 1k
ra3 a3_source a_in3 1k
rpd pd_source pd 1k

xsequencer clk rst_n en we_in a_in0 a_in1 a_in2 a_in3 pd
+ a0 a1 a2 a3 rwl_en wwl_en we pre_n sense_start clamp sleep sleep_main rdy
+ vdd 0 sequencer

* one kit inverter on every output as its next stage
xload0 load0 a0 vdd 0 sg13g2_inv_1
xload1 load1 a1 vdd 0 sg13g2_inv_1
xload2 load2 a2 vdd 0 sg13g2_inv_1
xload3 load3 a3 vdd 0 sg13g2_inv_1
xload4 load4 rwl_en vdd 0 sg13g2_inv_1
xload5 load5 wwl_en vdd 0 sg13g2_inv_1
xload6 load6 we vdd 0 sg13g2_inv_1
xload7 load7 pre_n vdd 0 sg13g2_inv_1
xload8 load8 sense_start vdd 0 sg13g2_inv_1
xload9 load9 clamp vdd 0 sg13g2_inv_1
xload10 load10 sleep vdd 0 sg13g2_inv_1
xload11 load11 sleep_main vdd 0 sg13g2_inv_1
xload12 load12 rdy vdd 0 sg13g2_inv_1

.control
set num_threads=1
save vdd clk a0 a1 rwl_en wwl_en we pre_n sense_start clamp sleep sleep_main rdy
tran 10p 95n

let half = v(vdd)[0] / 2
echo edge order, every time in ns from the clock edge at 50 %
meas tran clk_exit when v(clk)=half rise=1 td=4n
meas tran sleep_exit when v(sleep)=half fall=1 td=4n
meas tran clk_ready when v(clk)=half rise=1 td=14n
meas tran clamp_ready when v(clamp)=half fall=1 td=14n
meas tran sleep_main_ready when v(sleep_main)=half fall=1 td=14n
meas tran rdy_ready when v(rdy)=half rise=1 td=14n
meas tran clk_address when v(clk)=half fall=1 td=4n
meas tran a0_address when v(a0)=half rise=1 td=4n
meas tran clk_read when v(clk)=half rise=1 td=24n
meas tran rwl_en_read when v(rwl_en)=half rise=1 td=24n
meas tran sense_start_read when v(sense_start)=half rise=1 td=24n
meas tran pre_n_read when v(pre_n)=half rise=1 td=24n
meas tran clk_read_end when v(clk)=half fall=1 td=24n
meas tran rwl_en_read_end when v(rwl_en)=half fall=1 td=24n
meas tran pre_n_read_end when v(pre_n)=half fall=1 td=24n
meas tran a0_next when v(a0)=half fall=1 td=24n
meas tran clk_next when v(clk)=half rise=1 td=34n
meas tran rwl_en_next when v(rwl_en)=half rise=1 td=34n
meas tran clk_write when v(clk)=half rise=1 td=44n
meas tran wwl_en_write when v(wwl_en)=half rise=1 td=44n
meas tran we_write when v(we)=half rise=1 td=44n
meas tran clk_write_end when v(clk)=half fall=1 td=44n
meas tran wwl_en_write_end when v(wwl_en)=half fall=1 td=44n
meas tran clk_enter when v(clk)=half rise=1 td=64n
meas tran clamp_enter when v(clamp)=half rise=1 td=64n
meas tran rdy_enter when v(rdy)=half fall=1 td=64n
meas tran clk_enter_end when v(clk)=half fall=1 td=64n
meas tran sleep_enter when v(sleep)=half rise=1 td=64n
meas tran sleep_main_enter when v(sleep_main)=half rise=1 td=64n
meas tran clk_wake when v(clk)=half rise=1 td=84n
meas tran sleep_wake when v(sleep)=half fall=1 td=84n

echo quiet outputs, highest or lowest level in volts over cycles where they must not move
meas tran wwl_en_in_reads max v(wwl_en) from=20n to=44n
meas tran rwl_en_in_write max v(rwl_en) from=44n to=54n
meas tran sleep_while_ready max v(sleep) from=16n to=64n
meas tran clamp_while_ready max v(clamp) from=16n to=64n
meas tran rdy_while_ready min v(rdy) from=16n to=64n
meas tran rwl_en_between_reads min v(rwl_en) from=34n to=35n
meas tran pre_n_asleep max v(pre_n) from=66n to=95n
meas tran sleep_main_asleep min v(sleep_main) from=71n to=95n
print wwl_en_in_reads rwl_en_in_write sleep_while_ready clamp_while_ready rdy_while_ready rwl_en_between_reads pre_n_asleep sleep_main_asleep

let address_a0_after_fall_ns = (a0_address - clk_address) * 1e9
print address_a0_after_fall_ns
let read_rwl_en_ns = (rwl_en_read - clk_read) * 1e9
print read_rwl_en_ns
let read_sense_start_ns = (sense_start_read - clk_read) * 1e9
print read_sense_start_ns
let read_pre_n_ns = (pre_n_read - clk_read) * 1e9
print read_pre_n_ns
let read_rwl_en_fall_ns = (rwl_en_read_end - clk_read_end) * 1e9
print read_rwl_en_fall_ns
let read_pre_n_fall_ns = (pre_n_read_end - clk_read_end) * 1e9
print read_pre_n_fall_ns
let next_read_a0_after_fall_ns = (a0_next - clk_read_end) * 1e9
print next_read_a0_after_fall_ns
let next_read_a0_after_rwl_en_ns = (a0_next - rwl_en_read_end) * 1e9
print next_read_a0_after_rwl_en_ns
let next_read_rwl_en_ns = (rwl_en_next - clk_next) * 1e9
print next_read_rwl_en_ns
let write_wwl_en_ns = (wwl_en_write - clk_write) * 1e9
print write_wwl_en_ns
let write_we_ns = (we_write - clk_write) * 1e9
print write_we_ns
let write_wwl_en_fall_ns = (wwl_en_write_end - clk_write_end) * 1e9
print write_wwl_en_fall_ns
let exit_sleep_ns = (sleep_exit - clk_exit) * 1e9
print exit_sleep_ns
let ready_clamp_ns = (clamp_ready - clk_ready) * 1e9
print ready_clamp_ns
let ready_sleep_main_ns = (sleep_main_ready - clk_ready) * 1e9
print ready_sleep_main_ns
let ready_rdy_ns = (rdy_ready - clk_ready) * 1e9
print ready_rdy_ns
let enter_clamp_ns = (clamp_enter - clk_enter) * 1e9
print enter_clamp_ns
let enter_rdy_ns = (rdy_enter - clk_enter) * 1e9
print enter_rdy_ns
let enter_sleep_after_fall_ns = (sleep_enter - clk_enter_end) * 1e9
print enter_sleep_after_fall_ns
let enter_sleep_main_after_fall_ns = (sleep_main_enter - clk_enter_end) * 1e9
print enter_sleep_main_after_fall_ns
let wake_sleep_ns = (sleep_wake - clk_wake) * 1e9
print wake_sleep_ns
.endc
