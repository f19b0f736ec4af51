igf opamp model parameters at one corner
* benches/model_run.py puts the corner's models and cells above this line

vdd vdd 0 {vdd}
xbias vdd 0 nbias pbias igf_bias
xcwn nbias 0 cparasitic c=30f
xcwp pbias 0 cparasitic c=30f
vmid mid 0 {vdd/2}

* open loop with no load: dc feedback through a large inductor, ac into inn or out
vsupply vddo 0 {vdd}
vcm cm 0 {vdd/2}
xol vddo 0 nbias pbias cm olinn olout igf_opamp
lfb olout olinn 1g
cfb olinn oldrive 1
vdrive oldrive 0 dc 0 ac 0
iout 0 olout dc 0 ac 0

* follower with the filter's load, its input at the point's common mode through 50 ohm,
* then at mid-supply a 1 V step up and down, and slow ramps to each rail
vin source cm dc 0 ac 0 pwl(0 0 20n 0 21n -0.5 150n -0.5 151n 0.5 280n 0.5 281n -0.5 410n -0.5
+ 600n {vdd/2} 800n {vdd/2} 1u {-vdd/2} 1.2u {-vdd/2})
rsource source fin 50
xfo vdd 0 nbias pbias fin fout fout igf_opamp
rload fout mid 10k
cload fout 0 5p

.option method=gear reltol=1e-4 rshunt=1e12 itl1=1000 itl2=500
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
optran 1 1 1 0 10u 0

* benches/model_run.py sets the point, its common mode cmv and mid, the point at mid-supply
alter vcm dc = cmv
op
let op_cm = v(cm)
if length(op_cm) = 1
  let iref_ua = v(xbias.source) / 4.3k * 1e6
  let iq_ma = -i(vsupply) * 1000
else
  echo "error: no operating point by Newton, gmin or source stepping"
  quit 1
end
echo "point $point: reference $&iref_ua uA, opamp supply $&iq_ma mA"
echo "iq_ma = $&iq_ma"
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
if iq_ma >= 0.3
else
  echo "error: opamp supply current below its band"
  quit 1
end

* open-loop gain
setplot const
alter vdrive ac = 1
ac dec 10 1k 1g
let cm = 0 * frequency + cmv
let gain = -v(olout) / v(olinn)
wrdata open_loop_{$point}.txt cm gain
alter vdrive ac = 0

* inp admittance of the follower
setplot const
alter vin ac = 1
ac dec 20 100k 10meg
let yin = (v(source) - v(fin)) / 50 / v(fin)
wrdata input_admittance_{$point}.txt yin
alter vin ac = 0

if $point = $mid
  * open-loop output impedance
  setplot const
  alter iout ac = 1
  ac dec 20 100k 1g
  let zout = v(olout)
  wrdata output_impedance.txt zout
  alter iout ac = 0

  * steps and rails
  setplot const
  tran 0.5n 1.2u
  let out = v(fout)
  wrdata step.txt out
  meas tran out_high max v(fout) from=700n to=800n
  meas tran out_low min v(fout) from=1.1u to=1.2u
  echo "out_high = $&out_high"
  echo "out_low = $&out_low"
end
.endc
.end
