igf distortion at 1 MHz
.include $ROOT/cells/igf_lpf.spice

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} sin({vdd/2} 1 1meg)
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

.option method=gear reltol=1e-5 abstol=1e-13 vntol=1e-7 itl1=1000 itl2=500
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in

* no transient fallback for the initial operating point, as in the offset bench
optran 1 1 1 0 10u 0
tran 0.5n 9u 4u 0.5n
let tran_out = v(out)
if length(tran_out) > 1
  echo "operating point by Newton"
else
  echo "error: no operating point by Newton, gmin or source stepping"
  quit 1
end
wrdata thd.txt v(out) v(in)
.endc
.end
