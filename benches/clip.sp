igf gate voltages with the filter driven into both rails
.include $ROOT/cells/igf_lpf.spice
.include $ROOT/build/vgs/probe_save.inc

.param bw=0

vdd vdd 0 pwl(0 0 1u {vdd})
vin src 0 pwl(0 {vdd/2} 4u {vdd/2} 4.01u {vdd} 12u {vdd} 12.01u 0 20u 0 20.01u {vdd/2} 24u {vdd/2})
rsrc src in 50
ebw bwdrive 0 vdd 0 {bw}
rbw bwdrive bw 1k
xf vdd 0 in out bw igf_lpf
vmid mid 0 {vdd/2}
rload out mid 10k
cload out 0 5p

.option method=gear reltol=1e-4
.control
set num_threads=1
save out in xf.outa
tran 5n 24u 0 5n
let error_a = abs(v(xf.outa) - v(in))
let error_b = abs(v(out) - v(in))
meas tran recover_a max error_a from=23u to=24u
meas tran recover_b max error_b from=23u to=24u
* a failed measure reads as false in a condition, so the error is the else branch
if recover_a <= 0.01 and recover_b <= 0.01
  echo "both followers recovered from the rails"
else
  echo "error: a follower did not recover from the rails"
  quit 1
end
.endc
.include $ROOT/build/vgs/probe.inc
.end
