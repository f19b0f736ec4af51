.subckt igf_summing vdd vss fn1 fn2 fp1 fp2 gp gn

* branch current about 2*I0, set by the resistor chain
* With the input stage's mid-range gm of 0.66 mS (tt_3v3_27c) the sources and sinks give
* 0.85 mV input-referred at one sigma at mid common mode, against 1.5 mV. Larger
* devices would pull the mirror pole at ta and tb down towards ft.
xmp1 fn1 ta vdd vdd sg13_hv_pmos w=62u l=1.2u ng=8 ; source, W*L 74 um2 at about 0.3 V overdrive
xmp2 fn2 ta vdd vdd sg13_hv_pmos w=62u l=1.2u ng=8 ; source, matched to xmp1
xmp3 ta midp fn1 vdd sg13_hv_pmos w=180u l=0.5u ng=36 ; cascode, weak inversion for 0.18 V vdsat at ff
xmp4 gp midp fn2 vdd sg13_hv_pmos w=180u l=0.5u ng=36 ; cascode, matched to xmp3

* The cascode gates are split because their spacing must grow with vdd. A single gate
* left the supply excess on the sources and sinks and starved the cascodes at 3.6 V.
xr1 ta midp vss rppd w=2u l=16u b=0 ; places fn2 above the source vdsat
xr3 midp midn vss rppd w=2u l=108u b=0 ; takes the supply excess, sets the branch current
xr2 midn tb vss rppd w=2u l=18u b=0 ; places fp2 above the sink vdsat

xmn3 tb midn fp1 vss sg13_hv_nmos w=80u l=0.5u ng=20 ; cascode, weak inversion for 0.18 V vdsat at ff
xmn4 gn midn fp2 vss sg13_hv_nmos w=80u l=0.5u ng=20 ; cascode, matched to xmn3
xmn1 fp1 tb vss vss sg13_hv_nmos w=46u l=2.8u ng=8 ; sink, W*L 129 um2 at about 0.35 V overdrive
xmn2 fp2 tb vss vss sg13_hv_nmos w=46u l=2.8u ng=8 ; sink, matched to xmn1

.ends
