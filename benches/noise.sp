igf output noise
.include $ROOT/cells/igf_lpf.spice

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} ac 1
rsrc src in 50
xf vdd 0 in out igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4
.include $ROOT/benches/bias_check.inc
.control
set num_threads=1
noise v(out) vin dec 40 1k 5meg
set wr_singlescale
set wr_vecnames
wrdata noise.txt noise1.onoise_spectrum
setplot noise2
let noise_uvrms = onoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
