igf opamp alone, open-loop gain at mid supply with the load of filter position b
vdd vdd 0 {vdd}

* I0 from ideal sources into diodes sized as the bias block's, so the opamp is judged alone
ibn vdd nbias 40u
xbn nbias nbias 0 0 sg13_hv_nmos w=10u l=2u ng=2
ibp pbias 0 40u
xbp pbias pbias vdd vdd sg13_hv_pmos w=30u l=2u ng=4
vcm cm 0 {vdd/2}
vin inp cm dc 0 ac 1

* dc feedback through 1 Mohm, ac ground on inn, so v(out)/v(inp) is the open-loop gain
xop vdd 0 nbias pbias inp inn out igf_opamp
rfb out inn 1meg
cfb inn 0 1
rload out cm 10k
cload out 0 5p

.control
set num_threads=1
op
ac dec 50 1k 1g
meas ac ft_hz when vdb(out)=0 fall=1
let ft_mhz = ft_hz / 1e6
echo "ft_mhz = $&ft_mhz"
.endc
.end
