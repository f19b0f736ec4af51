igf section resistance over the signal level, both settings
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 bw=0
.csparam top={vdd-0.2}
.include cells/igf_bw.spice
.include cells/igf_rc_a.spice

vdd vdd 0 {vdd}
vpin pin 0 {bw*vdd}
rpin pin bw 1k
xbw vdd 0 bw sn sp igf_bw

* every node of the section at vcom, and in 10 mV above and then below it. The clamps draw a
* current of their own near the rails, so the resistance is taken from the difference of the two.
vcom com 0 {vdd/2}
vstep in com dc 0.01
xrc in com com 0 vdd sn sp igf_rc_a

.option method=gear reltol=1e-5 rshunt=1e12
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let stop = top
dc vcom 0.2 $&stop 0.05
set above = $curplot
alter vstep dc = -0.01
dc vcom 0.2 $&stop 0.05
let section = 0.02 / abs({$above}.vstep#branch - vstep#branch)
wrdata section_r.txt section
.endc
.end
