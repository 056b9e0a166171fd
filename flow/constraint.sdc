current_design sequencer

set period 10.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# sign-off derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_fanout 8 [current_design]

set soc_inputs [get_ports {RST_N EN WE_IN A_IN[*] PD}]
set controls [get_ports {A[*] RWL_EN WWL_EN WE PRE_N SENSE_START CLAMP SLEEP SLEEP_MAIN}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $soc_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports CLK]

# SLEEP and CLAMP cross all sixteen columns (bitline hold, output isolation and
# 40 fF of wire), the other controls stop at the row decoder beside the sequencer
set_load 0.02 $controls
set_load 0.1 [get_ports {SLEEP CLAMP}]
set_load 0.01 [get_ports RDY]

# clock gates: each enable latch and the address gate's EN must settle before
# the clock edge that opens the gate and hold until the edge that closes it
set_clock_gating_check -setup 0.1 -hold 0.1

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# the SoC's registers launch every input on the rising edge, RST_N from its reset
# synchroniser, so RST_N is timed for recovery and removal like any input. The
# 2.0 ns covers their clock-to-output and the wire to the macro edge, the 0.1 ns
# a register abutting the macro at the fast corner
set_input_delay {*}$outside -max 2.0 $soc_inputs
set_input_delay {*}$outside -min 0.1 $soc_inputs

# the periphery acts on each control in the phase that launches it, so every
# control must settle within 1.5 ns of either edge. The pulses come from clock
# gates and start at the rising edge, the address latches open and launch the
# next address at the falling edge, and the sleep controls move at either edge.
# That keeps the read access inside the specification's 4.0 ns with the rest of
# the read path at its budgeted 1.55 ns.
# OpenSTA does not time CLK through a pulse gate to its port as data. The path
# from the gate's own latch through the same gate is timed instead. It adds the
# latch's delay, and in the routed sequencer it reaches the gate later than
# CLK does, so it bounds both edges of the pulse
set_output_delay {*}$outside -max 3.5 $controls
set_output_delay {*}$outside -max 3.5 -clock_fall -add_delay $controls
set_output_delay {*}$outside -min 0.0 $controls
set_output_delay {*}$outside -min 0.0 -clock_fall -add_delay $controls

# RDY is sampled by the SoC at the next rising edge
set_output_delay {*}$outside -max 2.0 [get_ports RDY]
set_output_delay {*}$outside -min 0.0 [get_ports RDY]
