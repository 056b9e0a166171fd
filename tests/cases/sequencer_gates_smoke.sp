sequencer kit-cell view smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/build/sequencer/sequencer_gates.spice
.param vdd=1.2
.temp 27

.include $ROOT/tests/cases/sequencer_smoke_stimulus.sp

.end
