dunwakelna bias start-up from supply ramps and from PD

.param tstart=1u tramp=100u late=1
.param trelease={tstart+tramp+3u}
.csparam vdd_level={vdd}

.include ../spice/dunwakelna.spice
.include environment.spice

* SUPPLIES
* The macro and the SoC's drivers ramp together.
vdd vdd 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})
vsoc vsoc 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd})

* PD AND ITS DRIVERS
* While held high, PD follows the ramp, because its driver sits on the ramping supply.
vpd pd_src 0 pwl(0 0 {tstart} 0 {tstart+tramp} {vdd*late} {trelease} {vdd*late} {trelease+2n} 0)
rpd pd_src pd_in 1k
xdrive vsoc 0 pd_in 0 0 0 vsoc pd trim0 trim1 trim2 trim3 soc_drive

* MACRO AND LOADS
xfix vdd pd trim0 trim1 trim2 trim3 outp outn lna_fixture

* STEP CONTROL
* Breakpoints every 2 ns for 800 ns after the ramp starts and after PD is released keep the
* step fine across the start-up and one-shot edges, and leave the 100 us ramp coarse.
vtick_ramp tick_ramp 0 pulse(0 1 {tstart} 2n 2n 2n 8n 100)
rtick_ramp tick_ramp 0 1k
vtick_release tick_release 0 pulse(0 1 {trelease} 2n 2n 2n 8n 100)
rtick_release tick_release 0 1k

.control
set num_threads=1

* CASES
* Ramps of 100 us and 100 ns, each with PD released before the ramp and 3 us after it
let ramps = vector(4)
let ramps[0] = 100e-6
let ramps[1] = 100e-6
let ramps[2] = 100e-9
let ramps[3] = 100e-9
let lates = vector(4)
let lates[0] = 0
let lates[1] = 1
let lates[2] = 0
let lates[3] = 1

let found_iref = 0
let found_fc = 0
let found_start = 0
let found_pd = 0
let iref_min = 1
let tstart_max = 0
let tfc_max = 0
let idd_pd = -1
let k = 0
while k < 4
  let ramp = ramps[k]
  let pd_late = lates[k]
  let trel = 1e-6 + ramp + 3e-6
  let tend = trel + 2e-6
  let tlast = tend - 20e-9
  alterparam tramp = $&ramp
  alterparam late = $&pd_late
  reset
* IREF is read in the 0 V source that python3 -m dunwakelna.startup places between lna_bias
* and lna_core in a copy of the top cell, because both blocks are extracted and their devices
* renumbered.
  save v(vdd) v(xfix.xdut.fc_done) v(xfix.xdut.en) v(xfix.xdut.xbias.valid) i(vdd) i(v.xfix.xdut.vsense_iref)
  tran 100n $&tend

  let iload = i(v.xfix.xdut.vsense_iref)
  let vsupply = v(vdd)
  let valid_rel = v(xfix.xdut.xbias.valid) - 0.5*vsupply
  let fc_rel = v(xfix.xdut.fc_done) - 0.5*vsupply
  let en_rel = v(xfix.xdut.en) - 0.5*vsupply

* END OF CASE
  let iend = -1
  meas tran iend find iload at=$&tlast
  if iend > 0
    let found_iref = found_iref + 1
    if iend < iref_min
      let iref_min = iend
    end
  end
  let fc_end = -1
  meas tran fc_end find fc_rel at=$&tlast

* ONE-SHOT
* Last edges are taken, because the logic levels mean nothing while the supply is low.
  let tvalid = -1
  meas tran tvalid when valid_rel=0 rise=last
  let tfc = -1
  meas tran tfc when fc_rel=0 rise=last
  if fc_end > 0.4*vdd_level and tvalid > 0 and tfc > tvalid
    let found_fc = found_fc + 1
* On the slow ramp with PD released early the bias is valid below about 1 V, out of the
* supply range, so that window is not counted.
    if pd_late > 0 or ramp < 1e-6
      if tfc - tvalid > tfc_max
        let tfc_max = tfc - tvalid
      end
    end
  end

* WAKE-UP FROM PD
* IREF is settled at its last entry into the 5% band around its end value.
  if pd_late > 0 and iend > 0
    let ten = -1
    meas tran ten when en_rel=0 rise=1 from=$&trel
    let iband = abs(iload/iend - 1)
    let tsettle = -1
    meas tran tsettle when iband=0.05 fall=last from=$&ten
    if ten > 0 and tsettle > ten
      let found_start = found_start + 1
      if tsettle - ten > tstart_max
        let tstart_max = tsettle - ten
      end
    end
  end

* PD CURRENT
  if pd_late > 0 and ramp > 1e-6
    let iblock = -i(vdd)
    let tpd_from = trel - 1e-6
    let tpd_to = trel - 100e-9
    let ipd = -1
    meas tran ipd avg iblock from=$&tpd_from to=$&tpd_to
    if ipd > -1
      let found_pd = 1
      let idd_pd = ipd
    end
  end

  let k = k + 1
end

* FIGURES
* A figure is printed only when every case found its events.
if found_iref = 4
  let i_ref_ua = iref_min*1e6
  echo "i_ref_ua = $&i_ref_ua"
end
if found_start = 2
  let t_start_ns = tstart_max*1e9
  echo "t_start_ns = $&t_start_ns"
end
if found_fc = 4
  let t_fc_done_ns = tfc_max*1e9
  echo "t_fc_done_ns = $&t_fc_done_ns"
end
if found_pd = 1
  let idd_pd_ua = idd_pd*1e6
  echo "idd_pd_ua = $&idd_pd_ua"
end
.endc

.end
