igf supply rejection
.include $ROOT/cells/igf_lpf.spice

.param bw=0

vdd vdd 0 dc {vdd} ac 1
vin src 0 {vdd/2}
rsrc src in 50
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4
.include $ROOT/benches/bias_check.inc
.control
set num_threads=1
ac dec 50 100k 20meg
let rejection = -db(v(out))
meas ac psrr_1mhz_db find rejection at=1e6
meas ac psrr_10mhz_db find rejection at=10e6
set wr_singlescale
set wr_vecnames
wrdata psrr.txt v(out)
.endc
.end
