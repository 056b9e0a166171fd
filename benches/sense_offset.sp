sense amplifier input offset by bisection, on the column's bitlines
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.csparam supply={vdd}
.csparam threshold={vdd/2}

* supplies
Vdd vdd 0 {vdd}
* each bitline is precharged by its own precharge from its own level, and one of them sits
* below VDD by the split, as after a cell has pulled it down
Vpre_bl vddp_bl 0 {vdd}
Vpre_blb vddp_blb 0 {vdd}

* precharge released before SAE, so the bitlines float on their own capacitance
Vpre_n pre_n_source 0 pwl(0 0 0.4n 0 0.45n {vdd})
Xpre_n_buffer pre_n pre_n_source vdd 0 sg13g2_buf_2
Xpre_bl bl side_bl pre_n hold vddp_bl vdd 0 precharge
Xpre_blb side_blb blb pre_n hold vddp_blb vdd 0 precharge

* the column's sixteen cells and its write driver, all idle
Xtie_lines idle vdd 0 sg13g2_tielo
Xtie_write write_idle vdd 0 sg13g2_tielo
Xcell0 bl blb idle idle vdd 0 bitcell
Xcell1 bl blb idle idle vdd 0 bitcell
Xcell2 bl blb idle idle vdd 0 bitcell
Xcell3 bl blb idle idle vdd 0 bitcell
Xcell4 bl blb idle idle vdd 0 bitcell
Xcell5 bl blb idle idle vdd 0 bitcell
Xcell6 bl blb idle idle vdd 0 bitcell
Xcell7 bl blb idle idle vdd 0 bitcell
Xcell8 bl blb idle idle vdd 0 bitcell
Xcell9 bl blb idle idle vdd 0 bitcell
Xcell10 bl blb idle idle vdd 0 bitcell
Xcell11 bl blb idle idle vdd 0 bitcell
Xcell12 bl blb idle idle vdd 0 bitcell
Xcell13 bl blb idle idle vdd 0 bitcell
Xcell14 bl blb idle idle vdd 0 bitcell
Xcell15 bl blb idle idle vdd 0 bitcell
Xwrite bl blb write_idle write_idle write_idle vdd vdd 0 write_driver
Xtie_hold hold vdd 0 sg13g2_tielo

* ISO starts high so every trial begins with the latch cleared
Viso iso_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0)
Xiso_buffer iso iso_source vdd 0 sg13g2_buf_2

* sense enable through a kit buffer and the wire
Vsae sae_source 0 pwl(0 0 0.6n 0 0.65n {vdd} 1.6n {vdd} 1.65n 0)
Xsae_buffer sae sae_source vdd 0 sg13g2_buf_2
Csae sae 0 10f

Xsense bl blb sae iso dout vdd vdd 0 sense_amp

* output load
Cdout dout 0 10f
Xload dout_load dout vdd 0 sg13g2_inv_1

* cells start in a checkerboard, so none sits at its metastable point
.ic v(xcell0.q)=0 v(xcell1.q)={vdd} v(xcell2.q)=0 v(xcell3.q)={vdd} v(xcell4.q)=0 v(xcell5.q)={vdd}
.ic v(xcell6.q)=0 v(xcell7.q)={vdd} v(xcell8.q)=0 v(xcell9.q)={vdd} v(xcell10.q)=0 v(xcell11.q)={vdd}
.ic v(xcell12.q)=0 v(xcell13.q)={vdd} v(xcell14.q)=0 v(xcell15.q)={vdd}
.ic v(xcell0.qb)={vdd} v(xcell1.qb)=0 v(xcell2.qb)={vdd} v(xcell3.qb)=0 v(xcell4.qb)={vdd} v(xcell5.qb)=0
.ic v(xcell6.qb)={vdd} v(xcell7.qb)=0 v(xcell8.qb)={vdd} v(xcell9.qb)=0 v(xcell10.qb)={vdd} v(xcell11.qb)=0
.ic v(xcell12.qb)={vdd} v(xcell13.qb)=0 v(xcell14.qb)={vdd} v(xcell15.qb)=0

.control
set num_threads=1
save v(dout)

let bound = 0.048
let steps = 8
let low = -bound
let high = bound
let trial = 0
let faults = 0
let split_now = 0
let level = -1
let decision = 0
let clean = 0
let unclean = 0
let offset = 0
let bl_level = 0
let blb_level = 0

* offset is the split BL - BLB at which DOUT turns to 1
* every trial reads DOUT after SAE has fallen, so the latch has to hold the decision
while trial lt steps
  let split_now = (low + high)/2
  * the sources move between trials, so the circuit and its mismatch draw stay as they are
  let bl_level = supply
  let blb_level = supply
  if split_now gt 0
    let blb_level = supply - split_now
  else
    let bl_level = supply + split_now
  end
  alter vpre_bl dc = $&bl_level
  alter vpre_blb dc = $&blb_level
  let level = -1
  tran 50p 2.2n
  let level = v(dout)[length(v(dout)) - 1]
  let decision = level gt threshold
  let clean = (abs(level) lt 0.2*threshold) | (level gt 1.8*threshold)
  if clean eq 0
    let unclean = unclean + 1
  end
  if decision eq 1
    let high = split_now
  else
    let low = split_now
  end
  destroy all
  let trial = trial + 1
end

* a trial that lands on the offset itself leaves the latch undecided when SAE falls, which can
* happen once in a search, because every later trial lies at least one step from that point;
* a second one means a latch that does not resolve
if unclean gt 1
  let faults = faults + unclean
end

* an amplifier that decided one way every time never left an end of the range
if high eq bound
  let faults = faults + 1
end
if low eq -bound
  let faults = faults + 1
end

if faults eq 0
  let offset = 500*(low + high)
  echo "offset_mv = $&offset"
  echo "undecided_trials = $&unclean"
else
  echo "error: $&faults trials gave no clean decision, offset not measured"
end
* CPU time of this run for the README's CPU table, the kernel's count for this ngspice process;
* ngspice's own analysis time is elapsed time, which also counts the time spent waiting for a core
shell cp /proc/${PPID}/stat ngspice.stat
.endc
.end
