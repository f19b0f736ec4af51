igf supply dip with the input following the supply
.include $ROOT/cells/igf_lpf.spice

.param bw=0

vdd vdd 0 pwl(0 0 1u {vdd} 10u {vdd} 10.2u 2.0 12.2u 2.0 12.4u {vdd})
* the driver's mid-rail output follows the supply, the case where the switch levels cross
esrc src 0 vdd 0 0.5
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
save vdd#branch vdd in out xf.outa
tran 10n 30u 0 10n
meas tran idd_before avg vdd#branch from=8u to=10u
meas tran idd_after avg vdd#branch from=28u to=30u
let error_a = abs(v(xf.outa) - v(in))
let error_b = abs(v(out) - v(in))
meas tran settle_a max error_a from=28u to=30u
meas tran settle_b max error_b from=28u to=30u
if settle_a <= 0.01
else
  echo "error: follower a did not return after the dip"
  quit 1
end
if settle_b <= 0.01
else
  echo "error: follower b did not return after the dip"
  quit 1
end
let idd_ratio = idd_after / idd_before
echo "idd_ratio = $&idd_ratio"
.endc
.end
