igf opamp supply rejection, one follower in position b
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include cells/igf_bias.spice
.include cells/igf_opamp.spice
.include cells/igf_rc_b.spice
.include cells/igf_bw.spice

vdd vdd 0 dc {vdd} ac 1
vin src 0 dc {vdd/2} ac 0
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

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let iref_ua = v(xbias.source) / 4.3k * 1e6
let error_mv = abs(v(out) - v(inp)) * 1000
echo "bias check: reference $&iref_ua uA, follower $&error_mv mV"
if iref_ua < 20
  echo "error: reference current below its band"
  quit 1
end
if iref_ua > 80
  echo "error: reference current above its band"
  quit 1
end
if error_mv > 10
  echo "error: follower off its bias point"
  quit 1
end

* closed-loop gain, supply quiet
alter @vdd[acmag] = 0
alter @vin[acmag] = 1
ac dec 20 100k 100meg
let follow = v(out) / v(inp)

* supply alone
alter @vdd[acmag] = 1
alter @vin[acmag] = 0
ac dec 20 100k 100meg

* out feeds back into inp through c1, so the input-referred error is out/follow - inp
let error_in = v(out) / ac1.follow - v(inp)
let rejection_in = -db(error_in)
let rejection_out = -db(v(out))
meas ac psrr_in_1mhz_db find rejection_in at=1e6
meas ac psrr_in_10mhz_db find rejection_in at=10e6
meas ac psrr_out_1mhz_db find rejection_out at=1e6
meas ac psrr_out_10mhz_db find rejection_out at=10e6

* node ripple in db of the supply ripple, against the rail the node must follow
* the folding nodes and cascode gates are taken against vss, as the compensation caps see them
let gp_vdd = db(1 - v(xop.gp))
let gn_vss = db(v(xop.gn))
let fn1_vss = db(v(xop.fn1))
let fn2_vss = db(v(xop.fn2))
let fp1_vss = db(v(xop.fp1))
let fp2_vss = db(v(xop.fp2))
let ta_vdd = db(1 - v(xop.xsum.ta))
let midp_vss = db(v(xop.xsum.midp))
let midn_vss = db(v(xop.xsum.midn))
let tb_vss = db(v(xop.xsum.tb))
let pab_vdd = db(1 - v(xop.xout.pab))
let nab_vss = db(v(xop.xout.nab))
let pbias_vdd = db(1 - v(pbias))
let nbias_vss = db(v(nbias))
let csp_vss = db(v(xop.xin.csp))
let csn_vss = db(v(xop.xin.csn))
foreach node gp_vdd gn_vss fn1_vss fn2_vss fp1_vss fp2_vss ta_vdd midp_vss midn_vss tb_vss pab_vdd nab_vss pbias_vdd nbias_vss csp_vss csn_vss
  meas ac {$node}_1mhz_db find $node at=1e6
  meas ac {$node}_10mhz_db find $node at=10e6
end
.endc
.end
