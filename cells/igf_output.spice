.subckt igf_output vdd vss nbias pbias gp gn fp2 out

* The output devices run at low current density so that they stay near saturation with
* 0.2 V across them at the rail ends. Lower density costs output-stage gm, so the ft in
* position b falls about 10% against a denser stage.
xmop out gp vdd vdd sg13_hv_pmos w=340u l=0.5u ng=34 ; pull-up, about 0.17 uA/um idle, near saturation at 0.2 V with the 10 kohm load
xmon out gn vss vss sg13_hv_nmos w=120u l=0.5u ng=12 ; pull-down, about 0.5 uA/um idle, near saturation at 0.2 V

xmfp gn pab gp vdd sg13_hv_pmos w=18u l=0.5u ng=2 ; floating control at half the branch current (I0/2), wide for gm near weak inversion
xmfn gp nab gn vss sg13_hv_nmos w=8u l=0.5u ng=2 ; floating control at I0/2, as xmfp

xmd1 pd1 pd1 vdd vdd sg13_hv_pmos w=408u l=0.5u ng=51 ; replica of xmop at 6/5, about 60 uA idle at tt
xmd2 pab pab pd1 vdd sg13_hv_pmos w=36u l=0.5u ng=4 ; replica of xmfp at twice its width and current
xmsp pab nbias vss vss sg13_hv_nmos w=10u l=2u ng=2 ; unit sink, I0
xmd3 nd1 nd1 vss vss sg13_hv_nmos w=144u l=0.5u ng=36 ; replica of xmon at 6/5, about 60 uA idle at tt
xmd4 nab nab nd1 vss sg13_hv_nmos w=16u l=0.5u ng=2 ; replica of xmfn at twice its width and current
xmsn nab pbias vdd vdd sg13_hv_pmos w=30u l=2u ng=4 ; unit source, I0

xccn out fp2 cap_cmim w=22.85u l=22.85u ; whole cc on the vss side, 0.79 pF

* fp2 follows about 0.13 of the supply ripple through the summing stage's
* self-bias, and xccn turns that into current at the output gates. xccd
* injects the opposite current from vdd.
xccd fp2 vdd cap_cmim w=12u l=12u ; 0.22 pF, cancels the ripple current of xccn

xcw1 gp vss cparasitic c=20f
xcw2 gn vss cparasitic c=20f
xcw3 out vss cparasitic c=30f
xcw4 pab vss cparasitic c=5f
xcw5 nab vss cparasitic c=5f
.ends
