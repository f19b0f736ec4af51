igf output offset
.include $ROOT/cells/igf_lpf.spice

.param bw=0

vdd vdd 0 {vdd}
vin src 0 {vdd/2}
rsrc src in 50
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p
* every node of the filter starts near its operating point at the corner, which Newton
* needs in some mismatch samples at ss_3v0_m40c
.include $ROOT/build/nodesets.inc

.option method=gear reltol=1e-4 itl1=1000 itl2=500
.control
set num_threads=1

* ngspice falls back to a transient operating point when Newton, gmin and source
* stepping fail, and says so only in a note. A step of 0 turns the fallback off,
* so such a run stops here instead of measuring a state that need not be a DC solution.
optran 1 1 1 0 10u 0
op
* a failed expression in a condition reads as false, so the test is written the way round
* that a missing operating point falls into the error branch
let op_in = v(in)
if length(op_in) = 1
  echo "operating point by Newton"
else
  echo "error: no operating point by Newton, gmin or source stepping"
  quit 1
end

* the offset is the figure here, so the follower band is only a railed-output test
let iref_ua = v(xf.xbias.source) / 4.3k * 1e6
let error_a_mv = abs(v(xf.outa) - v(in)) * 1000
let error_b_mv = abs(v(out) - v(in)) * 1000
echo "bias check: reference $&iref_ua uA, followers $&error_a_mv and $&error_b_mv mV"
if iref_ua >= 20
else
  echo "error: reference current below its band"
  quit 1
end
if iref_ua <= 80
else
  echo "error: reference current above its band"
  quit 1
end
if error_a_mv <= 100
else
  echo "error: follower a off its bias point"
  quit 1
end
if error_b_mv <= 100
else
  echo "error: follower b off its bias point"
  quit 1
end
let vos_mv = (v(out) - v(in)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
