igf filter on the opamp model, distortion at one amplitude and frequency
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3
.param vpp=2 frequency=1meg periods=4
.include $ROOT/cells/igf_bias.spice
.include $ROOT/cells/igf_lpf.spice
.include model_lpf.inc

vdd vdd 0 {vdd}
vin src 0 dc {vdd/2} sin({vdd/2} {vpp/2} {frequency})
rsrc src in 50
xf vdd 0 in out igf_lpf_model
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

* the run starts from the operating point, and 5 us let the filter settle before the
* measured periods. The step limit is a hundredth of the fifth harmonic's period
.csparam tstop={5u + periods/frequency}
.csparam tmax={0.002/frequency}

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save out in
tran $&tmax $&tstop 0 $&tmax
wrdata thd.txt v(out) v(in)
.endc
.end
