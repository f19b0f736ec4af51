igf filter on the opamp model, 1 ms two-tone record
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.include $ROOT/cells/igf_bias.spice
.include $ROOT/cells/igf_lpf.spice
.include model_lpf.inc

* the tones of the job bench, on a supply that is on from the start
vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} sin({vdd/2} 0.4 1meg)
vtone src tone sin(0 0.4 20meg)
rsrc tone in 50
xf vdd 0 in out igf_lpf_model
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in
* the measured 1000 periods of 1 MHz follow 9 us of settling, and the record starts 1 us
* earlier so that they lie wholly inside it. The step limit is a hundredth of 20 MHz
tran 0.5n 1.009m 8u 0.5n
wrdata twotone.txt v(out) v(in)
.endc
.end
