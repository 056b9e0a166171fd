sequencer d_cosim view smoke test

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $ROOT/build/sequencer/sequencer_cosim_typ.spice
.param vdd=1.2
.temp 27

.include $ROOT/tests/cases/sequencer_smoke_stimulus.sp

.end
