igf whole filter from power-up, two tones
.include $ROOT/cells/igf_lpf.spice
.include $ROOT/build/vgs/probe_save.inc

.param bw=0

vdd vdd 0 pwl(0 0 1u {vdd})
vin src 0 dc {vdd/2} sin({vdd/2} 0.4 1meg) 
* the stopband tone sits at four times the setting's edge frequency
vtone src tone sin(0 0.4 {20meg*(1+bw)})
.csparam step={1n/(1+bw)}
rsrc tone in 50
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in
let tran_step = step
tran $&tran_step 15u 0 $&tran_step
wrdata job.txt v(out) v(in)
.endc
.include $ROOT/build/vgs/probe.inc
.end
