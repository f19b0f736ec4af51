igf filter response on transistors and on the opamp model
* benches/model_run.py puts the corner's models and cells above this line
.include $ROOT/cells/igf_lpf.spice
.param bw=0

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} ac 1
vmid mid 0 {vdd/2}
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k

* transistors
rsrc src in 50
xf vdd 0 in out bw igf_lpf
rload out mid 10k
cload out 0 5p

* model
rsrcm src inm 50
xm vdd 0 inm outm bw igf_lpf_model
rloadm outm mid 10k
cloadm outm 0 5p

.include model_lpf.inc

.option method=gear reltol=1e-4 rshunt=1e12
.include $ROOT/benches/bias_check.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 200 100k 100meg
let transistors = v(out) / v(src)
let model = v(outm) / v(src)
wrdata response.txt transistors model

* 10 MHz setting
alterparam bw=1
reset
ac dec 200 100k 100meg
let transistors = v(out) / v(src)
let model = v(outm) / v(src)
wrdata response_10m.txt transistors model
.endc
.end
