igf output offset
.include $ROOT/cells/igf_lpf.spice

vdd vdd 0 {vdd}
vin src 0 {vdd/2}
rsrc src in 50
xf vdd 0 in out igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p
.nodeset v(xf.nbias)=1.0 v(xf.pbias)={vdd-1.08}
* the self-biased summing stages and the output control start near their typical levels,
* which Newton needs in some mismatch samples
.nodeset v(xf.xopa.fn1)={vdd-0.37} v(xf.xopa.fn2)={vdd-0.37} v(xf.xopa.gp)={vdd-0.72}
.nodeset v(xf.xopa.xsum.ta)={vdd-0.97} v(xf.xopa.xsum.midp)={vdd-1.29}
.nodeset v(xf.xopa.fp1)=0.38 v(xf.xopa.fp2)=0.38 v(xf.xopa.gn)=0.71
.nodeset v(xf.xopa.xsum.tb)=0.85 v(xf.xopa.xsum.midn)=1.19
.nodeset v(xf.xopb.fn1)={vdd-0.37} v(xf.xopb.fn2)={vdd-0.37} v(xf.xopb.gp)={vdd-0.72}
.nodeset v(xf.xopb.xsum.ta)={vdd-0.97} v(xf.xopb.xsum.midp)={vdd-1.29}
.nodeset v(xf.xopb.fp1)=0.38 v(xf.xopb.fp2)=0.38 v(xf.xopb.gn)=0.71
.nodeset v(xf.xopb.xsum.tb)=0.85 v(xf.xopb.xsum.midn)=1.19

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
if not (iref_ua >= 20)
  echo "error: reference current below its band"
  quit 1
end
if not (iref_ua <= 80)
  echo "error: reference current above its band"
  quit 1
end
if not (error_a_mv <= 100)
  echo "error: follower a off its bias point"
  quit 1
end
if not (error_b_mv <= 100)
  echo "error: follower b off its bias point"
  quit 1
end
let vos_mv = (v(out) - v(in)) * 1000
echo "vos_mv = $&vos_mv"
.endc
.end
