igf start-up on supply ramps
.include $ROOT/cells/igf_lpf.spice
.include $ROOT/build/vgs/probe_save.inc

.param ramp=1u bw=0
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vin src 0 {vdd/2}
rsrc src in 50
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd xf.xbias.source xf.inpa xf.outa xf.inpb out

* a ramp has settled once the reference is within 5% of its end value and inside
* 80 to 400 mV (I0 times rppd), and each follower is within 10 mV of its input
let startup_us = 0
foreach ramp 1e-6 100e-6
  alterparam ramp=$ramp
  reset
  let tstop = $ramp + 20e-6
  tran 10n $&tstop 0 10n uic
  let last = length(time) - 1
  let ref = v(xf.xbias.source)
  let ref_end = ref[last]
  let off_ref = abs(ref - ref_end) gt 0.05 * ref_end
  let dead_ref = (ref lt 0.08) or (ref gt 0.4)
  let off_a = abs(v(xf.outa) - v(xf.inpa)) gt 0.01
  let off_b = abs(v(out) - v(xf.inpb)) gt 0.01
  let outside = off_ref or dead_ref or off_a or off_b
  let t90 = vecmin(time + (v(vdd) lt 0.9 * v(vdd)[last]))
  let settled = vecmax(outside * time) - t90
  * still outside at the end of the run, or no number at all, so report 1 ms,
  * longer than either run
  if outside[last]
    let settled = 1e-3
  end
  if vecmax(abs(ref)) < 10
  else
    let settled = 1e-3
  end
  if settled lt 0
    let settled = 0
  end
  let settled_us = settled * 1e6
  echo "ramp $ramp s: reference $&ref_end V, settled $&settled_us us after vdd reached 90%"
  if settled_us gt const.startup_us
    let const.startup_us = settled_us
  end
end
echo "startup_us = $&const.startup_us"
.endc
.include $ROOT/build/vgs/probe.inc
.end
