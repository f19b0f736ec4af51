igf bw pin thresholds and hysteresis
.include $ROOT/cells/igf_bw.spice
.include $ROOT/cells/igf_rc_a.spice
.include $ROOT/cells/igf_rc_b.spice

vdd vdd 0 {vdd}
* a slow ramp up and down rather than a DC sweep, whose steps let the comparator trip early
vbw drive 0 pwl(0 0 100u {vdd} 200u 0)
rbw drive bw 1k
cbw bw 0 1p
xbw vdd 0 bw sn sp igf_bw
* half of vdd, the level at which sn is read
ehalf half 0 vdd 0 0.5

* sn and sp drive the switch gates of both sections, whose signal nodes sit at mid-supply
vmid mid 0 {vdd/2}
xrca mid mid mid 0 vdd sn sp igf_rc_a
xrcb mid mid mid 0 vdd sn sp igf_rc_b
xcwn sn 0 cparasitic c=60f
xcwp sp 0 cparasitic c=60f

.option method=gear reltol=1e-4 abstol=1e-10 rshunt=1e12
.control
set num_threads=1
let supply = @vdd[dc]
tran 10n 200u 0 20n
let rise_at = -1
let fall_at = -1
meas tran rise_at when v(sn)=v(half) rise=1
meas tran fall_at when v(sn)=v(half) fall=1
if rise_at le 0
  echo "error: sn did not cross vdd/2 on the rising ramp"
  quit 1
end
if fall_at le 0
  echo "error: sn did not cross vdd/2 on the falling ramp"
  quit 1
end
meas tran rise_bw find v(bw) at=rise_at
meas tran fall_bw find v(bw) at=fall_at
let pin_vth_rise = rise_bw / supply
let pin_vth_fall = fall_bw / supply
let pin_hysteresis = pin_vth_rise - pin_vth_fall
echo "pin_vth_rise = $&pin_vth_rise"
echo "pin_vth_fall = $&pin_vth_fall"
echo "pin_hysteresis = $&pin_hysteresis"
.endc
.end
