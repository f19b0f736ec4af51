igf opamp inp capacitance over common mode, follower position b

vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}
xbias vdd 0 nbias pbias igf_bias
xcwn nbias 0 cparasitic c=30f
xcwp pbias 0 cparasitic c=30f
vmid mid 0 {vdd/2}

* the network drives inp from the common-mode source, and the pin's current is read in vpin
* the 5 MHz setting, its pin held low
.param bw=0
xbw vdd 0 0 sn sp igf_bw
xrcb cm net out 0 vdd sn sp igf_rc_b
vpin net inp dc 0
iinject 0 net dc 0 ac 1
xopb vdd 0 nbias pbias inp out out igf_opamp
rload out mid 10k
cload out 0 5p
xcwo out 0 cparasitic c=40f

.nodeset v(nbias)=1.0 v(pbias)={vdd-1.08}
* the sweep's first point starts the self-biased summing stage and the output control
* near their typical levels, and the points take their nodesets from the sweep
.nodeset v(xopb.fn1)={vdd-0.30} v(xopb.fn2)={vdd-0.30} v(xopb.gp)={vdd-0.64}
.nodeset v(xopb.xsum.ta)={vdd-0.96} v(xopb.xsum.midp)={vdd-1.12}
.nodeset v(xopb.fp1)=0.33 v(xopb.fp2)=0.33 v(xopb.gn)=0.65
.nodeset v(xopb.xsum.tb)=0.91 v(xopb.xsum.midn)=1.10

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set width=200

* no transient fallback, so a point whose nodesets don't lead Newton to its operating point fails
optran 1 1 1 0 10u 0

* benches/inp_cap_run.py sets the list of points that this run takes
setplot const
foreach point $points
  let cmv = 0.2 + $point * 0.025
  alter vcm dc = cmv

  * bias point, the error branch second because a failed expression in a condition reads as false
  op
  let op_cm = v(cm)
  if length(op_cm) = 1
    let iref_ua = v(xbias.source) / 4.3k * 1e6
    let error_mv = abs(v(out) - v(cm)) * 1000
  else
    echo "error: no operating point by Newton, gmin or source stepping at point $point"
    quit 1
  end
  if iref_ua >= 20 and iref_ua <= 80 and error_mv <= 10
    echo "point $point at $&cmv V: reference $&iref_ua uA, follower $&error_mv mV"
  else
    echo "error: point $point off its bias point: reference $&iref_ua uA, follower $&error_mv mV"
    quit 1
  end

  * The capacitance is read at 1 MHz, within 0.3% of its value at 100 kHz. From about
  * 2.5 MHz up the follower's loop gain no longer bootstraps the gates and the reading
  * moves by several percent.
  ac lin 1 1meg 1meg
  let cap_ff = imag(i(vpin) / v(inp)) / (2 * pi * frequency) * 1e15
  echo "capacitance at point $point: $&cap_ff fF"

  destroy all
  setplot const
end
.endc
.end
