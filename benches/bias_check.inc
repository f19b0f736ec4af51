* operating point of the whole filter as xf, checked before the deck's own block
* runs its analysis: a dead reference or a follower off its input voids the run
.nodeset v(xf.nbias)=1.0 v(xf.pbias)={vdd-1.08}
.nodeset v(xf.xopa.fn1)={vdd-0.37} v(xf.xopa.fn2)={vdd-0.37} v(xf.xopa.gp)={vdd-0.72}
.nodeset v(xf.xopa.xsum.ta)={vdd-0.97} v(xf.xopa.xsum.midp)={vdd-1.29}
.nodeset v(xf.xopa.fp1)=0.38 v(xf.xopa.fp2)=0.38 v(xf.xopa.gn)=0.71
.nodeset v(xf.xopa.xsum.tb)=0.85 v(xf.xopa.xsum.midn)=1.19
.nodeset v(xf.xopb.fn1)={vdd-0.37} v(xf.xopb.fn2)={vdd-0.37} v(xf.xopb.gp)={vdd-0.72}
.nodeset v(xf.xopb.xsum.ta)={vdd-0.97} v(xf.xopb.xsum.midp)={vdd-1.29}
.nodeset v(xf.xopb.fp1)=0.38 v(xf.xopb.fp2)=0.38 v(xf.xopb.gn)=0.71
.nodeset v(xf.xopb.xsum.tb)=0.85 v(xf.xopb.xsum.midn)=1.19
.option itl1=1000 itl2=500

.control
set num_threads=1

* the transient fallback is turned off for this and every later analysis of the deck, and a
* failed expression in a condition reads as false, so the test runs into its error branch
optran 1 1 1 0 10u 0
op
let op_in = v(in)
if length(op_in) = 1
  echo "operating point by Newton"
else
  echo "error: no operating point by Newton, gmin or source stepping"
  quit 1
end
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
if not (error_a_mv <= 10)
  echo "error: follower a off its bias point"
  quit 1
end
if not (error_b_mv <= 10)
  echo "error: follower b off its bias point"
  quit 1
end
.endc
