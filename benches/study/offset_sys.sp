igf opamp systematic offset, one follower in position b
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include cells/igf_bias.spice
.include cells/igf_opamp.spice
.include cells/igf_rc_b.spice
.include cells/igf_bw.spice

vdd vdd 0 {vdd}
vin src 0 {vdd/2}
xbias vdd 0 nbias pbias igf_bias
xbw vdd 0 0 sn sp igf_bw
xrc src inp out 0 vdd sn sp igf_rc_b
xop vdd 0 nbias pbias inp out out igf_opamp

* filter output load
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p
xcw1 out 0 cparasitic c=40f
xcw2 nbias 0 cparasitic c=30f
xcw3 pbias 0 cparasitic c=30f

* tools/offset_sys.py writes the filter's nodesets for these names into the run folder
.include nodesets.inc

.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13 rshunt=1e12 itl1=1000 itl2=500
.control
set num_threads=1

* no transient fallback, and the error branch second as in the offset bench
optran 1 1 1 0 10u 0
op
let op_inp = v(inp)
if length(op_inp) = 1
  echo "operating point by Newton"
else
  echo "error: no operating point by Newton, gmin or source stepping"
  quit 1
end

let iref_ua = v(xbias.source) / 4.3k * 1e6
let vos_sys_mv = (v(out) - v(inp)) * 1000
echo "bias check: reference $&iref_ua uA"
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
if abs(vos_sys_mv) <= 100
else
  echo "error: follower off its bias point"
  quit 1
end
echo "vos_sys_mv = $&vos_sys_mv"

* the same follower where one pair works alone, reached by sweeps from the middle
let start = v(vdd) / 2
let top = v(vdd) - 0.3
set start = $&start
set top = $&top
dc vin $start $top 25m
let last = length(v(out)) - 1
let vos_top_mv = (v(out)[last] - v(inp)[last]) * 1000
echo "vos_top_mv = $&vos_top_mv"
dc vin $start 0.3 -25m
let last = length(v(out)) - 1
let vos_bottom_mv = (v(out)[last] - v(inp)[last]) * 1000
echo "vos_bottom_mv = $&vos_bottom_mv"
.endc
.end
