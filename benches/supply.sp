igf supply current
.include $ROOT/cells/igf_lpf.spice

.param bw=0

vdd vdd 0 pwl(0 0 1u {vdd})
vin src 0 {vdd/2}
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
save vdd#branch out in xf.outa
tran 10n 20u 0 10n
meas tran idd avg vdd#branch from=15u to=20u
let error_a = abs(v(xf.outa) - v(in))
let error_b = abs(v(out) - v(in))
meas tran settle_a max error_a from=15u to=20u
meas tran settle_b max error_b from=15u to=20u
if settle_a <= 0.01
else
  echo "error: follower a not settled"
  quit 1
end
if settle_b <= 0.01
else
  echo "error: follower b not settled"
  quit 1
end
let idd_ma = -idd * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
