igf output noise
.include $ROOT/cells/igf_lpf.spice

.param bw=0
* the integral runs to the setting's own edge frequency
.csparam edge={5meg*(1+bw)}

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
let noise_stop = edge
noise v(out) vin dec 40 1k $&noise_stop
set wr_singlescale
set wr_vecnames
wrdata noise.txt noise1.onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
