.subckt igf_bw vdd vss bw sn sp

* The pin's comparator steers one current, I0, into the high state (da) or the low state
* (db). Each state's current biases the amplifiers that hold its levels: sn at ref1
* (0.17 vdd) or fv (vdd), sp at ref2g (0.79 vdd), or sp forced to vss. Each amplifier
* drives one helper through a 1:25 (pull-up) or 1:40 (pull-down) mirror. A bleed and a pair ratio give the two helpers
* of a node a dead band of a few mV, so at rest both are off and the supply reaches sn
* and sp only through the filtered references and stray capacitance.
* No device sees more than about 0.83 vdd: the helpers, the current copies and the pin
* devices are cascoded from taps of the bias string, the amplifiers read sn and sp
* through clippers, and keepers hold the nodes between off devices.

* bias: I0 about 5 uA at tt (3.6 at ss, 5.5 at ff) from one rppd string, whose taps
* follow vdd at once
xrb1 vdd vcn vss rppd w=0.5u l=500u b=0 ; 260 kohm, puts vcn near 0.6 vdd
xrb2a vcn vk vss rppd w=0.5u l=77u b=0 ; 40 kohm, vk about 0.8 V above vcp, gate of the keepers
xrb2b vk vkl vss rppd w=0.5u l=77u b=0 ; 40 kohm
xrb2c vkl vcp vss rppd w=0.5u l=231u b=0 ; 120 kohm, vkl about 0.6 V above vcp, gate of the keepers of the helpers' cascodes
xrb3 vcp nb vss rppd w=0.5u l=58u b=0 ; 30 kohm, vcp about 1 V, gate of the pmos cascodes
xnb nb nb vss vss sg13_hv_nmos w=4u l=2u ; diode at I0, unit of the nmos tails
xbp pbl nb vss vss sg13_hv_nmos w=1u l=4u ; an eighth of xnb, feeds the pmos bleed reference
xpbl pbl pbl vdd vdd sg13_hv_pmos w=1u l=2u ; pmos diode at I0/8, reference of the bleeds

* pin: pull-down and comparator
xpdk bw vcn pdm vss sg13_hv_nmos w=1u l=1u ; cascode, keeps the pin's swing off xpdl and nb
xpdl pdm nb vss vss sg13_hv_nmos w=4u l=10u ; long, a fifth of xnb, about 1 uA
xct csc nb vss vss sg13_hv_nmos w=4u l=2u ; tail, I0
xcb dac bw csc vss sg13_hv_nmos w=4u l=1u ; bw side, its drain held below vcn by xck
xck da vcn dac vss sg13_hv_nmos w=4u l=1u ; cascode, keeps xcb within 2.3 V with bw at either rail
xcr db thr csc vss sg13_hv_nmos w=4u l=1u ; threshold side, as xcb
xda da da vdd vdd sg13_hv_pmos w=2u l=2u ; high state current, unit of the pmos copies
xdb db db vdd vdd sg13_hv_pmos w=2u l=2u ; low state current, as xda

* thresholds: 0.55 vdd, and 0.40 vdd once sn is high
xrc1 vdd thr vss rppd w=0.5u l=1298u b=0 ; 675 kohm, 0.45 of the string
xrc2 thr t2 vss rppd w=0.5u l=865u b=0 ; 450 kohm, 0.30
xrc3 t2 vss vss rppd w=0.5u l=721u b=0 ; 375 kohm, 0.25, shorted in the high state for 0.40 vdd
xsh t2 ysh vss vss sg13_hv_nmos w=0.5u l=5u ; long, about 70 kohm with sn high, about 0.1 uA with sn low at ff_3v6_125c
xcthr thr vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, keeps the pin's edges off thr

* state currents
xna1 c4 da vdd vdd sg13_hv_pmos w=2u l=2u ; copy of xda
xna2 na vcp c4 vdd sg13_hv_pmos w=2u l=1u ; cascode, keeps c4 above 1 V while na is near vss
xna3 vdd vk c4 vss sg13_hv_nmos w=0.5u l=1u ; keeper, holds c4 near vcp while xna1 is off
xna na na vss vss sg13_hv_nmos w=4u l=2u ; diode, unit of the high state nmos tails
xnb1 c5 db vdd vdd sg13_hv_pmos w=2u l=2u ; copy of xdb
xnb2 nbb vcp c5 vdd sg13_hv_pmos w=2u l=1u ; cascode, as xna2
xnb3 vdd vk c5 vss sg13_hv_nmos w=0.5u l=1u ; keeper, as xna3
xnbb nbb nbb vss vss sg13_hv_nmos w=4u l=2u ; diode, unit of the low state nmos tails
xfa1 c3 da vdd vdd sg13_hv_pmos w=2u l=2u ; copy of xda, forces the sp pull-down on in the high state
xfa2 gpd vcp c3 vdd sg13_hv_pmos w=2u l=1u ; cascode, as xna2
xfa3 vdd vk c3 vss sg13_hv_nmos w=0.5u l=1u ; keeper, as xna3

* references
xra1 vdd fa vss rppd w=0.5u l=481u b=0 ; 250 kohm, with xca1 the first of two 0.5 us poles
xca1 fa vss cap_cmim w=36.5u l=36.5u ; 2 pF
xra2 fa fv vss rppd w=0.5u l=481u b=0 ; 250 kohm, second pole
xca2 fv vss cap_cmim w=36.5u l=36.5u ; 2 pF, fv carries gate current only, so it sits at vdd
xqa1 vdd vdd fa vss sg13_hv_nmos w=4u l=0.5u ; clamp, wide enough to follow a 1 us ramp within one vgs
xqa2 vdd vdd fv vss sg13_hv_nmos w=4u l=0.5u ; clamp, as xqa1; neither conducts at rest
xrr1 vdd ref2 vss rppd w=0.5u l=363u b=0 ; 189 kohm, 0.21 of the string
xcr2 ref2 vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, first pole of ref2
xrr2a ref2 rmid vss rppd w=0.5u l=537u b=0 ; 279 kohm, with xrr2b 0.62 of the string
xrr2b rmid ref1 vss rppd w=0.5u l=537u b=0 ; 279 kohm
xrf2 ref2 ref2f vss rppd w=0.5u l=721u b=0 ; 375 kohm, second pole of ref2
xcf2 ref2f vss cap_cmim w=25.8u l=25.8u ; 1 pF, small so that the string settles within 5 us of power-up
xrg2 ref2f ref2g vss rppd w=0.5u l=721u b=0 ; 375 kohm, third pole
xcg2 ref2g vss cap_cmim w=25.8u l=25.8u ; 1 pF, as xcf2
xqr1 ref2 ref2 ref2f vss sg13_hv_nmos w=2u l=1u ; bypass diode for power-up, no current at rest
xqr2 ref2f ref2f ref2g vss sg13_hv_nmos w=2u l=1u ; as xqr1
xqf1 vdd vdd qf vss sg13_hv_nmos w=0.5u l=2u ; clamp, holds ref2g within two vgs of vdd on a 1 us ramp
xqf2 qf qf ref2g vss sg13_hv_nmos w=0.5u l=2u ; clamp, as xqf1
xcr1 ref1 vss cap_cmim w=31.6u l=31.6u ; 1.5 pF, ref1 needs only a quarter of the ripple gone
xrr3 ref1 vss vss rppd w=0.5u l=294u b=0 ; 153 kohm, 0.17 of the string

* sn, low state: p pairs on ref1
xkl sn vcn xsl vss sg13_hv_nmos w=1u l=0.5u ; clipper, passes sn up to vcn less a vgs
xldt tld db vdd vdd sg13_hv_pmos w=2u l=2u ; tail, I0 from xdb
xlda gsd ref1 tld vdd sg13_hv_pmos w=16u l=2u ng=8 ; ref side, weak inversion for the narrowest dead band
xldb mld xsl tld vdd sg13_hv_pmos w=16u l=2u ng=8 ; sn side, as xlda
xldm1 mld mld vss vss sg13_hv_nmos w=8u l=2u ng=2 ; mirror in weak inversion, so that the output reaches ground when off
xldm2 gsd mld vss vss sg13_hv_nmos w=8u l=2u ng=2 ; mirror, as xldm1

xlut tlu db vdd vdd sg13_hv_pmos w=2u l=2u ; tail, as xldt
xlua nil xsl tlu vdd sg13_hv_pmos w=16u l=2u ng=8 ; sn side, as xlda
xlub mlu ref1 tlu vdd sg13_hv_pmos w=16u l=2u ng=8 ; ref side, as xlda
xlum1 mlu mlu vss vss sg13_hv_nmos w=8u l=2u ng=2 ; mirror, as xldm1
xlum2 nil mlu vss vss sg13_hv_nmos w=8u l=2u ng=2 ; mirror, as xldm1
xnil nil nil vss vss sg13_hv_nmos w=1u l=0.5u ; turns the pull-up demand over to an nmos copy
xnic1 c2 nil vss vss sg13_hv_nmos w=1u l=0.5u ; copy of xnil
xnic2 gsu vcn c2 vss sg13_hv_nmos w=1u l=0.5u ; cascode, keeps gsu's swing off xnic1
xnic3 vss vk c2 vdd sg13_hv_pmos w=0.5u l=1u ; keeper, holds c2 below vk plus a vsg while xnic1 is off

* sn, high state: n pairs on sn and fv shifted down by followers
xkh sn vcp xsh vdd sg13_hv_pmos w=1u l=0.5u ; clipper, passes sn down to vcp plus a vsg
xkhk vdd vk xsh vss sg13_hv_nmos w=0.5u l=1u ; keeper, holds xsh near 1 V while sn is low, so the n pairs see less than 3.1 V
xfs vdd xsh ysh vss sg13_hv_nmos w=4u l=1u ; follower, shifts sn down by a vgs for the n pairs
xfss ysh nb vss vss sg13_hv_nmos w=2u l=2u ; sink, half of I0
xfr vdd fv yfv vss sg13_hv_nmos w=4u l=1u ; follower, matched to xfs
xfrs yfv nb vss vss sg13_hv_nmos w=2u l=2u ; sink, as xfss

xhut thu na vss vss sg13_hv_nmos w=4u l=2u ; tail, I0 from na
xhua gsu yfv thu vss sg13_hv_nmos w=16u l=2u ng=16 ; ref side, 16 of 17 units, so the pull-up starts about 8 mV below fv
xhub mhu ysh thu vss sg13_hv_nmos w=17u l=2u ng=17 ; sn side, 17 units
xhum1 mhu mhu vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror in weak inversion, so that gsu reaches vdd when off
xhum2 gsu mhu vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1

xhdt thd na vss vss sg13_hv_nmos w=4u l=2u ; tail, as xhut
xhda pih ysh thd vss sg13_hv_nmos w=16u l=2u ng=8 ; sn side
xhdb mhd yfv thd vss sg13_hv_nmos w=16u l=2u ng=8 ; ref side, as xhda
xhdm1 mhd mhd vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1
xhdm2 pih mhd vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1
xpih pih pih vdd vdd sg13_hv_pmos w=1u l=0.5u ; turns the pull-down demand over to a pmos copy
xpic1 c1 pih vdd vdd sg13_hv_pmos w=1u l=0.5u ; copy of xpih
xpic2 gsd vcp c1 vdd sg13_hv_pmos w=1u l=0.5u ; cascode, keeps gsd's swing off xpic1
xpic3 vdd vk c1 vss sg13_hv_nmos w=0.5u l=1u ; keeper, as xna3

* sn helpers
xnud gsu gsu vdd vdd sg13_hv_pmos w=1u l=0.5u ; diode, one 25th of xnuh
xbsu gsu pbl vdd vdd sg13_hv_pmos w=0.5u l=4u ; bleed of about 150 nA, the dead band below the pull-up
xnuh hnu gsu vdd vdd sg13_hv_pmos w=25u l=0.5u ng=5 ; pull-up, 25 times xnud, more than 80 uA at ss
xnuc sn vcp hnu vdd sg13_hv_pmos w=25u l=0.5u ng=5 ; cascode, keeps sn's swing off xnuh
xnuk vdd vkl hnu vss sg13_hv_nmos w=0.5u l=1u ; keeper, holds hnu near vcp while the pull-up is off
xndd gsd gsd vss vss sg13_hv_nmos w=1u l=0.5u ; diode, one 40th of xndh
xbsd gsd nb vss vss sg13_hv_nmos w=0.5u l=8u ; bleed of about 150 nA, the dead band above the pull-down
xndh hnd gsd vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ; pull-down, 40 times xndd, more than 80 uA at ss
xndc sn vcn hnd vss sg13_hv_nmos w=40u l=0.5u ng=8 ; cascode, keeps sn at vdd off xndh
xcsn sn vss cap_cmim w=57.7u l=57.7u ; 5 pF, dominant pole of both loops and charge for the pin edges

* sp, low state: n pairs on ref2
xkp sp vss xsp vdd sg13_hv_pmos w=1u l=0.5u ; clipper, gate on vss so that xsp follows sp down to about 1 V
xkpk vdd vk xsp vss sg13_hv_nmos w=0.5u l=1u ; keeper, holds xsp near 1 V while sp is low
xkpd xsp xsp sp vss sg13_hv_nmos w=0.5u l=1u ; lets xsp fall back towards sp
xput tpu nbb vss vss sg13_hv_nmos w=4u l=2u ; tail, I0 from nbb
xpua gpu ref2g tpu vss sg13_hv_nmos w=16u l=2u ng=8 ; ref side, 8 of 9 units, so the pull-up starts a few mV below ref2g
xpub mpu xsp tpu vss sg13_hv_nmos w=18u l=2u ng=9 ; sp side, 9 units
xpum1 mpu mpu vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1
xpum2 gpu mpu vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1

xpdt tpd nbb vss vss sg13_hv_nmos w=4u l=2u ; tail, as xput
xpda pip xsp tpd vss sg13_hv_nmos w=16u l=2u ng=8 ; sp side
xpdb mpd ref2g tpd vss sg13_hv_nmos w=16u l=2u ng=8 ; ref side, as xpda
xpdm1 mpd mpd vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1
xpdm2 pip mpd vdd vdd sg13_hv_pmos w=16u l=2u ng=4 ; mirror, as xhum1
xpip pip pip vdd vdd sg13_hv_pmos w=1u l=0.5u ; turns the pull-down demand over to a pmos copy
xppc1 c6 pip vdd vdd sg13_hv_pmos w=1u l=0.5u ; copy of xpip
xppc2 gpd vcp c6 vdd sg13_hv_pmos w=1u l=0.5u ; cascode, as xpic2
xppc3 vdd vk c6 vss sg13_hv_nmos w=0.5u l=1u ; keeper, as xna3

* sp helpers
xpud gpu gpu vdd vdd sg13_hv_pmos w=1u l=0.5u ; diode, one 25th of xpuh
xbpu gpu pbl vdd vdd sg13_hv_pmos w=0.5u l=4u ; bleed, as xbsu
xpuh hpu gpu vdd vdd sg13_hv_pmos w=25u l=0.5u ng=5 ; pull-up, 25 times xpud
xpuc sp vcp hpu vdd sg13_hv_pmos w=25u l=0.5u ng=5 ; cascode, keeps sp at vss off xpuh
xpuk vdd vkl hpu vss sg13_hv_nmos w=0.5u l=1u ; keeper, as xnuk
xpdd gpd gpd vss vss sg13_hv_nmos w=1u l=0.5u ; diode, one 40th of xpdh
xbpd gpd nb vss vss sg13_hv_nmos w=0.5u l=8u ; bleed, as xbsd
xpdh hpd gpd vss vss sg13_hv_nmos w=40u l=0.5u ng=8 ; pull-down, 40 times xpdd, forced on in the high state
xpdc sp vcn hpd vss sg13_hv_nmos w=40u l=0.5u ng=8 ; cascode, keeps sp's swing off xpdh
xcsp sp vss cap_cmim w=57.7u l=57.7u ; 5 pF, as xcsn

.ends
