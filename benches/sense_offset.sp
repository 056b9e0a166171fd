sense amplifier input offset by bisection
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param split=0
.param common={vdd-0.02}
.csparam threshold={vdd/2}

* supplies
Vdd vdd 0 {vdd}
Vddp vddp 0 {vdd}

* bitlines near the precharge level, each with its own capacitance
Vbl bl_source 0 {common+split/2}
Vblb blb_source 0 {common-split/2}
Rbl bl_source bl 1k
Rblb blb_source blb 1k
Cbl bl 0 45f
Cblb blb 0 45f

* ISO starts high so every trial begins with the latch cleared
Viso iso_source 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
Riso iso_source iso 1k

* sense enable through a kit buffer and the wire
Vsae sae_source 0 pwl(0 0 1n 0 1.05n {vdd} 2.5n {vdd} 2.55n 0)
Xsae_buffer sae sae_source vdd 0 sg13g2_buf_2
Csae sae 0 10f

Xsense bl blb sae iso dout vddp vdd 0 sense_amp

* output load
Cdout dout 0 10f
Xload dout_load dout vdd 0 sg13g2_inv_1

.control
set num_threads=1
save v(dout)

let bound = 0.064
let steps = 12
let low = -bound
let high = bound
let trial = 0
let faults = 0
let split_now = 0
let level = -1
let decision = 0
let clean = 0
let offset = 0

* offset is the split BL - BLB at which DOUT turns to 1
* the first two trials sit at the range ends and must decide each way
* every trial reads DOUT after SAE has fallen, so the latch has to hold the decision
while trial lt steps + 2
  if trial eq 0
    let split_now = high
  else
    if trial eq 1
      let split_now = low
    else
      let split_now = (low + high)/2
    end
  end
  alterparam split = $&split_now
  reset
  let level = -1
  tran 5p 3.4n
  let level = v(dout)[length(v(dout)) - 1]
  let decision = level gt threshold
  let clean = (abs(level) lt 0.2*threshold) | (level gt 1.8*threshold)
  if clean eq 0
    let faults = faults + 1
  end
  if trial eq 0
    if decision eq 0
      let faults = faults + 1
    end
  else
    if trial eq 1
      if decision eq 1
        let faults = faults + 1
      end
    else
      if decision eq 1
        let high = split_now
      else
        let low = split_now
      end
    end
  end
  destroy all
  let trial = trial + 1
end

if faults eq 0
  let offset = 500*(low + high)
  echo "offset_mv = $&offset"
else
  echo "error: $&faults trials gave no clean decision, offset not measured"
end
.endc
.end
