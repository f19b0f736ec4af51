igf filter on the opamp model, 1 V input step up and down about mid-supply
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param height=1 edge=1n
.include $ROOT/cells/igf_bias.spice
.include $ROOT/cells/igf_lpf.spice
.include model_lpf.inc

vdd vdd 0 {vdd}
vin src 0 pulse({vdd/2-height/2} {vdd/2+height/2} 0.5u {edge} {edge} 2u 10u)
rsrc src in 50
xf vdd 0 in out igf_lpf_model
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in src
tran 0.5n 4.5u 0 0.5n
wrdata step.txt v(out) v(in) v(src)
.endc
.end
