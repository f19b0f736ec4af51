igf filter response
.include $ROOT/cells/igf_lpf.spice

.param bw=0

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} ac 1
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
ac dec 100 10k 100meg
let h = v(out)/v(src)
set wr_singlescale
set wr_vecnames
wrdata response.txt h
let hdb = db(h)
let h0 = hdb[0]
meas ac f3db when hdb=h0-3 fall=1
let f3db_mhz = f3db/1e6
echo "f3db_mhz = $&f3db_mhz"
.endc
.end
