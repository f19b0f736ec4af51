igf distortion at 1 MHz
.include $ROOT/cells/igf_lpf.spice

.param bw=0

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} sin({vdd/2} 1 1meg)
rsrc src in 50
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p
* every node of the filter starts near its operating point at the corner, which Newton
* needs in some mismatch samples at ss_3v0_m40c
.include $ROOT/build/nodesets.inc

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
