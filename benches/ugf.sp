igf opamp unity-gain frequency and phase margin over common mode
.include $ROOT/build/ugf/nodeset.inc

.param bw=0

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
rsrc cm in 50
xbias vdd 0 nbias pbias igf_bias
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xbw vdd 0 bw sn sp igf_bw
xcwsn sn 0 cparasitic c=60f
xcwsp sp 0 cparasitic c=60f
vmid mid 0 {vdd/2}
xcwn nbias 0 cparasitic c=30f
xcwp pbias 0 cparasitic c=30f

* loop broken at the output pin of a
xcaa vdd 0 nbias pbias cainp cainn capin igf_opamp
vsera cainn caout dc 0 ac 0
vtiana caout capin dc 0 ac 0
itiana 0 caout dc 0 ac 0
xcarca in cainp caout 0 vdd sn sp igf_rc_a
xcarcb caout cbinp cbout 0 vdd sn sp igf_rc_b
xcab vdd 0 nbias pbias cbinp cbout cbout igf_opamp
rcab cbout mid 10k
ccab cbout 0 5p
xcwa1 caout 0 cparasitic c=40f
xcwa2 cbout 0 cparasitic c=40f

* loop broken at the output pin of b
xcba vdd 0 nbias pbias dainp daout daout igf_opamp
xcbrca in dainp daout 0 vdd sn sp igf_rc_a
xcbrcb daout dbinp dbout 0 vdd sn sp igf_rc_b
xcbb vdd 0 nbias pbias dbinp dbinn dbpin igf_opamp
vserb dbinn dbout dc 0 ac 0
vtianb dbout dbpin dc 0 ac 0
itianb 0 dbout dc 0 ac 0
rcbb dbout mid 10k
ccbb dbout 0 5p
xcwb1 daout 0 cparasitic c=40f
xcwb2 dbout 0 cparasitic c=40f

* loop broken at the output pin of b, 5 pF alone on out
xcea vdd 0 nbias pbias eainp eaout eaout igf_opamp
xcerca in eainp eaout 0 vdd sn sp igf_rc_a
xcercb eaout ebinp ebout 0 vdd sn sp igf_rc_b
xceb vdd 0 nbias pbias ebinp ebout ebpin igf_opamp
vtianc ebout ebpin dc 0 ac 0
itianc 0 ebout dc 0 ac 0
cceb ebout 0 5p
xcwe1 eaout 0 cparasitic c=40f
xcwe2 ebout 0 cparasitic c=40f

* the same without the external load
xcua vdd 0 nbias pbias uainp uaout uaout igf_opamp
xcurca in uainp uaout 0 vdd sn sp igf_rc_a
xcurcb uaout ubinp ubout 0 vdd sn sp igf_rc_b
xcub vdd 0 nbias pbias ubinp ubout ubpin igf_opamp
vtianu ubout ubpin dc 0 ac 0
itianu 0 ubout dc 0 ac 0
xcwu1 uaout 0 cparasitic c=40f
xcwu2 ubout 0 cparasitic c=40f

* KLU runs these eight opamps about twice as fast as the default solver, and read one point at
* ff_3v6_125c the same to eight digits
.option method=gear reltol=1e-4 rshunt=1e12 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set width=200

* benches/ugf_run.py sets the list of points that this run takes and the grid's step
setplot const
foreach point $points
  let cmv = 0.2 + $point * grid_step
  alter vcm dc = cmv

  * bias point
  op
  let iref_ua = v(xbias.source) / 4.3k * 1e6
  let worst_mv = 0
  foreach node caout cbout daout dbout eaout ebout uaout ubout
    let error_mv = abs(v($node) - v(in)) * 1000
    if error_mv <= worst_mv
    else
      let worst_mv = error_mv
    end
  end
  echo "point $point at $&cmv V: reference $&iref_ua uA, worst follower $&worst_mv mV"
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
  if worst_mv <= 10
  else
    echo "error: a follower is off its bias point"
    quit 1
  end

  * open-loop gain, a source in series with inn alone, so that the out pin drives its own network
  alter vsera ac = 1
  alter vserb ac = 1
  ac dec 20 1meg 1g
  let a = v(capin)/(v(cainp) - v(cainn))
  let b = v(dbpin)/(v(dbinp) - v(dbinn))
  set gain = $curplot
  alter vsera ac = 0
  alter vserb ac = 0

  * voltage injection
  alter vtiana ac = 1
  alter vtianb ac = 1
  alter vtianc ac = 1
  alter vtianu ac = 1
  alter itiana ac = 0
  alter itianb ac = 0
  alter itianc ac = 0
  alter itianu ac = 0
  ac dec 20 1meg 1g
  let va1 = v(caout)
  let ia1 = i(vtiana)
  let vb1 = v(dbout)
  let ib1 = i(vtianb)
  let vc1 = v(ebout)
  let ic1 = i(vtianc)
  let vu1 = v(ubout)
  let iu1 = i(vtianu)
  set first = $curplot

  * current injection
  alter vtiana ac = 0
  alter vtianb ac = 0
  alter vtianc ac = 0
  alter vtianu ac = 0
  alter itiana ac = 1
  alter itianb ac = 1
  alter itianc ac = 1
  alter itianu ac = 1
  ac dec 20 1meg 1g
  let cm = 0*frequency + cmv
  let a = {$gain}.a
  let v1 = {$first}.va1
  let i1 = {$first}.ia1
  let v2 = v(caout)
  let i2 = i(vtiana)
  wrdata ugf_a_{$point}.txt cm a v1 i1 v2 i2
  let a = {$gain}.b
  let v1 = {$first}.vb1
  let i1 = {$first}.ib1
  let v2 = v(dbout)
  let i2 = i(vtianb)
  wrdata ugf_b_{$point}.txt cm a v1 i1 v2 i2
  let v1 = {$first}.vc1
  let i1 = {$first}.ic1
  let v2 = v(ebout)
  let i2 = i(vtianc)
  wrdata ugf_b5_{$point}.txt cm a v1 i1 v2 i2
  let v1 = {$first}.vu1
  let i1 = {$first}.iu1
  let v2 = v(ubout)
  let i2 = i(vtianu)
  wrdata ugf_bu_{$point}.txt cm a v1 i1 v2 i2

  destroy all
  setplot const
end
.endc
.end
