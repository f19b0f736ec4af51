igf opamp systematic offset, one follower in position b
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include cells/igf_bias.spice
.include cells/igf_opamp.spice
.include cells/igf_lpf.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vin src 0 {vdd/2}
xbias vdd 0 nbias pbias igf_bias
xrc src inp out 0 igf_lpf_rc_b
xop vdd 0 nbias pbias inp out out igf_opamp

* filter output load
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p
xcw1 out 0 cparasitic c=40f
xcw2 nbias 0 cparasitic c=30f
xcw3 pbias 0 cparasitic c=30f

* The operating point of this deck falls back to a transient at ss_3v0_m40c, so the
* figure comes from a supply ramp instead. Tight tolerances keep the error well under 0.1 mV.
.option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13 rshunt=1e12
.control
set num_threads=1
save out inp xbias.source
tran 10n 30u 0 10n
let error = v(out) - v(inp)
meas tran vos_avg avg error from=25u to=30u
meas tran vos_min min error from=25u to=30u
meas tran vos_max max error from=25u to=30u
meas tran source_end avg v(xbias.source) from=25u to=30u
let iref_ua = source_end / 4.3k * 1e6
let settle_mv = (vos_max - vos_min) * 1000
echo "bias check: reference $&iref_ua uA, out - inp moves $&settle_mv mV over the last 5 us"
if not (iref_ua >= 20)
  echo "error: reference current below its band"
  quit 1
end
if not (iref_ua <= 80)
  echo "error: reference current above its band"
  quit 1
end
if not (settle_mv <= 0.05)
  echo "error: follower not settled"
  quit 1
end
let vos_sys_mv = vos_avg * 1000
if not (abs(vos_sys_mv) <= 100)
  echo "error: follower off its bias point"
  quit 1
end
echo "vos_sys_mv = $&vos_sys_mv"
.endc
.end
