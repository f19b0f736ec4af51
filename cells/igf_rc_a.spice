.subckt igf_rc_a in inp out vss vdd sn sp

* 5 MHz section
xr1 in mid vss rppd w=2u l=38.4u b=0 ; 5 kohm
xr2 mid inp vss rppd w=2u l=38.4u b=0 ; 5 kohm
xc1 mid out cap_cmim w=63.9u l=63.9u ; 6.15 pF, 6.89 pF scaled for the follower's lag
xc2 inp vss cap_cmim w=61.5u l=61.5u ; 5.67 pF, sets q 0.541 with the off branches' junctions

* 10 MHz branches
* Each switch sits at the low-impedance end of its branch, so that the charge of its
* junctions and channel reaches the section through the branch resistor.
xp1 x1 mid vss rppd w=2u l=33.7u b=0 ; 4.40 kohm, halves the section with the switch's ron, 10 MHz at tt_3v3_27c on the extracted opamp
xsn1 in gn1 x1 vss sg13_hv_nmos w=20u l=0.45u ng=4 ; ron about 170 ohm with xsp1 at mid-supply, ss_3v0_m40c
xsp1 in gp1 x1 well sg13_hv_pmos w=40u l=0.4u ng=8 ; twice xsn1 for the hole mobility
xp2 x2 inp vss rppd w=2u l=33.7u b=0 ; as xp1
xsn2 mid gn2 x2 vss sg13_hv_nmos w=20u l=0.45u ng=4 ; as xsn1
xsp2 mid gp2 x2 well sg13_hv_pmos w=40u l=0.4u ng=8 ; as xsp1

* gate feeds
* The capacitors keep the channel's signal off the gates, which would otherwise follow
* the signal above vdd and overstress the clamps.
xrgn1 sn gn1 vss rppd w=0.5u l=385u b=0 ; 200 kohm, limits the clamp current
xrgp1 sp gp1 vss rppd w=0.5u l=385u b=0 ; as xrgn1
xcgn1 gn1 vss cap_cmim w=14u l=14u ; 0.3 pF, seven times the channel, so that a fast edge drags the gate by at most 0.4 V
xcgp1 gp1 vss cap_cmim w=14u l=14u ; as xcgn1
xrgn2 sn gn2 vss rppd w=0.5u l=385u b=0 ; as xrgn1
xrgp2 sp gp2 vss rppd w=0.5u l=385u b=0 ; as xrgn1
xcgn2 gn2 vss cap_cmim w=14u l=14u ; as xcgn1
xcgp2 gp2 vss cap_cmim w=14u l=14u ; as xcgn1

* clipping clamps
* A clamp conducts once its switch's node comes within about 0.3 V of a rail at 3.6 V,
* where a gate at the opposite rail would pass 3.3 V, and pulls the gate towards that node.
xcn1 gn1 cn in vss sg13_hv_nmos w=1u l=1u ; 1/20 of xdn, so it carries a twentieth of the string's current with in at lc
xcp1 gp1 cp in well sg13_hv_pmos w=2u l=1u ; 1/20 of xdp, as xcn1
xcn2 gn2 cn mid vss sg13_hv_nmos w=1u l=1u ; as xcn1
xcp2 gp2 cp mid well sg13_hv_pmos w=2u l=1u ; as xcp1

* clamp levels
xdp cp cp hc hc sg13_hv_pmos w=40u l=1u ng=4 ; sets cp one vsg below hc
xrh vdd hc vss rppd w=0.5u l=61.5u b=0 ; 32 kohm, hc about 0.3 V below vdd at ff_3v6_125c
xrd cp cn vss rppd w=0.5u l=385u b=0 ; 200 kohm, 5 to 11 uA through the string
xdn cn cn lc vss sg13_hv_nmos w=20u l=1u ng=2 ; sets cn one vgs above lc
xrl lc vss vss rppd w=0.5u l=61.5u b=0 ; 32 kohm, lc about 0.3 V above vss at ff_3v6_125c

* switch wells
xrw vdd well vss rppd w=0.5u l=962u b=0 ; 500 kohm, the wells draw only leakage
xcw well vss cap_cmim w=47.6u l=47.6u ; 3.4 pF, a 94 kHz pole, so the junctions of the pmos switches pass a tenth of the ripple at 1 MHz

* wire loads
xcw1 mid vss cparasitic c=30f
xcw2 inp vss cparasitic c=20f
xcw3 x1 vss cparasitic c=10f
xcw4 x2 vss cparasitic c=10f
.ends
