* operating point of the whole filter as xf, checked before the deck's own block
* runs its analysis: a dead reference or a follower off its input voids the run
* every node of the filter starts near its operating point at the corner, which Newton
* needs in some mismatch samples at ss_3v0_m40c
.include $ROOT/build/nodesets.inc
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
if error_a_mv <= 10
else
  echo "error: follower a off its bias point"
  quit 1
end
if error_b_mv <= 10
else
  echo "error: follower b off its bias point"
  quit 1
end
.endc
