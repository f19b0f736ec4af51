.subckt igf_bw vdd vss bw sn sp

* bias: I0 about 5 uA at tt from one rppd string
xrb1 vdd vcn vss rppd w=0.5u l=500u b=0 ; 260 kohm, puts vcn near 0.6 vdd
xrb2 vcn vcp vss rppd w=0.5u l=385u b=0 ; 200 kohm, with xrb1 and xrb3 sets I0 at about 5 uA
xrb3 vcp nb vss rppd w=0.5u l=58u b=0 ; 30 kohm, vcp about 1 V, gate of the pmos cascode
xnb nb nb vss vss sg13_hv_nmos w=4u l=2u ; diode at I0, unit of the tail and the pull-down

* pin: pull-down and comparator
xpdk bw vcn pdm vss sg13_hv_nmos w=1u l=1u ; cascode, keeps the pin's swing off xpdl
xpdl pdm nb vss vss sg13_hv_nmos w=4u l=10u ; long, a fifth of xnb, about 1 uA
xct csc nb vss vss sg13_hv_nmos w=4u l=2u ; tail, I0
xcb dac bw csc vss sg13_hv_nmos w=4u l=1u ; bw side, its drain held below vcn by xck
xck da vcn dac vss sg13_hv_nmos w=4u l=1u ; cascode, keeps xcb within 2.3 V with bw at either rail
xcr db thr csc vss sg13_hv_nmos w=4u l=1u ; threshold side, as xcb
xda da da vdd vdd sg13_hv_pmos w=2u l=2u ; high state current
xdb db db vdd vdd sg13_hv_pmos w=2u l=2u ; low state current, balances xda

* thresholds: 0.55 vdd, and 0.40 vdd once the high state shorts t2 to lo
xrc1 vdd thr vss rppd w=0.5u l=1298u b=0 ; 675 kohm, 0.45 of the string
xrc2 thr t2 vss rppd w=0.5u l=496u b=0 ; 258 kohm, 0.17
xrc3 t2 vss vss rppd w=0.5u l=1090u b=0 ; 567 kohm, 0.38
xsh t2 high lo vss sg13_hv_nmos w=2u l=1u ; shorts xrc3 to lo in the high state
xcthr thr vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, keeps the pin's edges off thr

* levels: hi 0.83 vdd and lo 0.17 vdd are the rails of the logic, p79 is the level of sp
* when off; 20 uA keeps hi and lo within a few mV while the logic switches
xrl1 vdd hi vss rppd w=2u l=120u b=0 ; 15.6 kohm, 0.17 of the string
xrl2 hi p79 vss rppd w=2u l=27.7u b=0 ; 3.6 kohm, 0.04
xrl3 p79 lo vss rppd w=2u l=429u b=0 ; 55.8 kohm, 0.62
xrl4 lo vss vss rppd w=2u l=120u b=0 ; 15.6 kohm, 0.17
xchi hi vss cap_cmim w=26u l=26u ; 1 pF
xcp79 p79 vss cap_cmim w=26u l=26u ; 1 pF
xclo lo vss cap_cmim w=26u l=26u ; 1 pF

* state: the high state current into xrm sets state 2 V above lo at typical
xsc1 sc da vdd vdd sg13_hv_pmos w=2u l=2u ; copy of xda
xsc2 state vcp sc vdd sg13_hv_pmos w=2u l=1u ; cascode, keeps state below vdd less a vsg
xrm state lo vss rppd w=0.5u l=770u b=0 ; 400 kohm, I0 times it spans the logic's supply

* logic between lo and hi, so no gate sees more than 0.66 vdd
xi1p low state hi hi sg13_hv_pmos w=2u l=1u ; twice xi1n for the hole mobility, it drives gates only
xi1n low state lo vss sg13_hv_nmos w=1u l=1u ; small, it drives gates only
xi2p high low hi hi sg13_hv_pmos w=2u l=1u ; as xi1p
xi2n high low lo vss sg13_hv_nmos w=1u l=1u ; as xi1n

* gate of the sn pull-up between lo and vdd, so that xpn is fully off in the low state
xi3p pgate high vdd vdd sg13_hv_pmos w=1u l=4u ; long, its leak with its gate at hi stays small against xi3n
xi3n pgate high lo vss sg13_hv_nmos w=2u l=1u ; wide against xi3p's leak
* gate of the sp pull-down between vss and hi, so that xnp is fully off in the low state
xi4p ngate low hi hi sg13_hv_pmos w=2u l=1u ; wide against xi4n's leak
xi4n ngate low vss vss sg13_hv_nmos w=1u l=4u ; long, as xi3p

* outputs
* sn is vdd or lo and sp is vss or p79. The clamps of the switches draw their largest current
* in the high state, through xpn and xnp, so those two get the width; in the low state the
* level string's 15 kohm taps carry the clamps' current.
xpn sn pgate vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2 ; sn pull-up to vdd, a few hundred ohm against the clamps' 60 uA
xnn sn low lo vss sg13_hv_nmos w=2u l=0.5u ; sn to lo in the low state
xnp sp ngate vss vss sg13_hv_nmos w=10u l=0.5u ng=2 ; sp pull-down to vss, as xpn
xpp sp high p79 vdd sg13_hv_pmos w=4u l=0.5u ; sp to p79 in the low state
xcsn sn vss cap_cmim w=26u l=26u ; 1 pF, charge for the gate feeds' edges
xcsp sp vss cap_cmim w=26u l=26u ; 1 pF, as xcsn

.ends
