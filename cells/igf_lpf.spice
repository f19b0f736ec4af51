.subckt igf_lpf vdd vss in out bw
xbias vdd vss nbias pbias igf_bias
xbw vdd vss bw sn sp igf_bw
xrca in inpa outa vss vdd sn sp igf_rc_a
xopa vdd vss nbias pbias inpa outa outa igf_opamp
xrcb outa inpb out vss vdd sn sp igf_rc_b
xopb vdd vss nbias pbias inpb out out igf_opamp

xcw1 outa vss cparasitic c=40f
xcw2 out vss cparasitic c=40f
xcw3 nbias vss cparasitic c=30f
xcw4 pbias vss cparasitic c=30f
xcw5 sn vss cparasitic c=60f ; routed to both sections
xcw6 sp vss cparasitic c=60f ; routed to both sections
.ends
