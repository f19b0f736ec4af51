igf bandwidth pin switched, held and left open, whole filters from power-up
.include $ROOT/cells/igf_lpf.spice

.param rise=8u fall=14u stop=20u
.csparam rise={rise} fall={fall} stop={stop}

* separate supplies for each filter's current
vddl vddl 0 pwl(0 0 1u {vdd})
vddh vddh 0 pwl(0 0 1u {vdd})
vdds vdds 0 pwl(0 0 1u {vdd})
vddo vddo 0 pwl(0 0 1u {vdd})

vin src 0 dc {vdd/2} sin({vdd/2} 0.5 1meg)
vmid mid 0 {vdd/2}

* bw held low
rsrcl src inl 50
rbwl bwl 0 1k
xl vddl 0 inl outl bwl igf_lpf
rloadl outl mid 10k
cloadl outl 0 5p

* bw held high
rsrch src inh 50
ebwh bwdriveh 0 vddh 0 1
rbwh bwdriveh bwh 1k
xh vddh 0 inh outh bwh igf_lpf
rloadh outh mid 10k
cloadh outh 0 5p

* bw switched
rsrcs src ins 50
vbws bwdrives 0 pwl(0 0 {rise} 0 {rise+10n} {vdd} {fall} {vdd} {fall+10n} 0)
rbws bwdrives bws 1k
xs vdds 0 ins outs bws igf_lpf
rloads outs mid 10k
cloads outs 0 5p

* bw open
rsrco src ino 50
cpado bwo 0 1p
xo vddo 0 ino outo bwo igf_lpf
rloado outo mid 10k
cloado outo 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save outl outh outs outo vdds#branch
tran 10n $&stop 0 10n

* run check
* A missing vector or a NaN makes the condition read as false, which ends in the error.
let run_end = vecmax(time)
let run_end_us = run_end * 1e6
let run_peak = vecmax(abs(v(outl)) + abs(v(outh)) + abs(v(outs)) + abs(v(outo)) + abs(vdds#branch))
if run_end >= stop - 1n and run_peak < 100
  echo "run reached $&run_end_us us"
else
  echo "error: the transient did not reach its end or holds no valid outputs"
  quit 1
end

* settling after each change
* A change has settled after the last sample at which out_S is more than 10 mV from the
* held filter. One still outside at the last sample before the next edge reads 1000 us.
let outside_high = (abs(v(outs) - v(outh)) gt 0.01) and (time ge rise) and (time lt fall)
let outside_low = (abs(v(outs) - v(outl)) gt 0.01) and (time ge fall)
let end_high = vecmax((time lt fall) * time)
let last_high = vecmax(outside_high * time)
let last_low = vecmax(outside_low * time)
let settle_high_us = 1000
if last_high < end_high
  let settle_high_us = (last_high - rise) * (last_high gt rise) * 1e6
end
let settle_low_us = 1000
if last_low < run_end
  let settle_low_us = (last_low - fall) * (last_low gt fall) * 1e6
end
let rise_us = rise * 1e6
let fall_us = fall * 1e6
echo "bw high at $&rise_us us: out_S within 10 mV of out_H after $&settle_high_us us"
echo "bw low at $&fall_us us: out_S within 10 mV of out_L after $&settle_low_us us"
let mode_settle_us = settle_high_us
if settle_low_us > settle_high_us
  let mode_settle_us = settle_low_us
end

* supply current of filter S over two tone periods
let before_from = rise - 2u
let after_from = stop - 2u
let idd_before = 0
let idd_after = 0
meas tran idd_before avg vdds#branch from=$&before_from to=$&rise
meas tran idd_after avg vdds#branch from=$&after_from to=$&stop
if idd_before < 0 and idd_after < 0
  let mode_idd_ratio = idd_after / idd_before
else
  echo "error: no supply current of filter S"
  quit 1
end

* open pin against bw held low
let open_from = stop - 4u
let open_pin = -1
let open_gap = abs(v(outo) - v(outl))
meas tran open_pin max open_gap from=$&open_from to=$&stop
if open_pin >= 0
  let open_pin_mv = open_pin * 1000
else
  echo "error: no output of the open-pin filter"
  quit 1
end

echo "mode_settle_us = $&mode_settle_us"
echo "mode_idd_ratio = $&mode_idd_ratio"
echo "open_pin_mv = $&open_pin_mv"
.endc
.end
