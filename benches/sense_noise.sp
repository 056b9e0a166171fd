sense amplifier input-referred noise in its sampling phase
* an estimate: ngspice has no periodic noise analysis, so the amplifier is held at the bias of
* its sampling phase and the input-referred density is integrated over the band of an
* integrator open for the sampling window
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sampling window, the inner nodes' fall from VDDP to where the cross-coupled pair takes over
.param window=0.25n
.csparam band={0.5/window}

* supplies
Vdd vdd 0 {vdd}
Vsae sae 0 {vdd}
Viso iso 0 0

* bitlines at the precharge level, the noise input on BL
Vbl bl 0 dc {vdd} ac 1
Vblb blb 0 dc {vdd}

Xsense bl blb sae iso dout vdd vdd 0 sense_amp

* sampling-phase bias: inner nodes a threshold below VDDP and outputs still at VDDP, held by
* sources so the latch cannot regenerate; the pair's current into the inner nodes is read through
* noiseless current-controlled sources
Vinner_left xsense.left_inner 0 {vdd - 0.3}
Vinner_right xsense.right_inner 0 {vdd - 0.3}
Vout_left xsense.left_out 0 {vdd}
Vout_right xsense.right_out 0 {vdd}
Hsense_left sense_left 0 vinner_left 1k
Hsense_right sense_right 0 vinner_right 1k

* output load
Cdout dout 0 10f
Xload dout_load dout vdd 0 sg13g2_inv_1

.control
set num_threads=1
noise v(sense_left, sense_right) vbl dec 20 1meg $&band
setplot noise2
let band_uv = inoise_total*1e6
echo "noise_uv = $&band_uv"
* CPU time of this run for the README's CPU table
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
