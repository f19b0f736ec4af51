.subckt igf_output vdd vss nbias pbias gp gn fp2 out

* The idle current sets the output pole against the load of position b, and the density is kept
* low enough that the devices stay near saturation with 0.2 V across them at the rail ends.
* Output devices and their replicas are at the kit's minimum length, because the gate
* capacitance at gp and gn sets both the output pole and the ft lost near the rails.
xmop out gp vdd vdd sg13_hv_pmos w=200u l=0.4u ng=20 ; pull-up, about 1 uA/um idle, narrow so its gate adds little to the compensated node
xmon out gn vss vss sg13_hv_nmos w=120u l=0.45u ng=12 ; pull-down, about 1.7 uA/um idle, near saturation at 0.2 V

xmfp gn pab gp vdd sg13_hv_pmos w=18u l=0.5u ng=2 ; floating control at half the branch current (about I0), wide for gm near weak inversion
xmfn gp nab gn vss sg13_hv_nmos w=8u l=0.5u ng=2 ; floating control at about I0, as xmfp

* The floating devices carry the summing branch current, twice the density of their replicas,
* so the idle current is about 5 times the replica current rather than the width ratio.
xmd1 pd1 pd1 vdd vdd sg13_hv_pmos w=24u l=0.4u ng=4 ; replica of xmop at 3/25, about 210 uA idle at tt
xmd2 pab pab pd1 vdd sg13_hv_pmos w=36u l=0.5u ng=4 ; replica of xmfp at twice its width, at I0
xmsp pab nbias vss vss sg13_hv_nmos w=10u l=2u ng=2 ; unit sink, I0
xmd3 nd1 nd1 vss vss sg13_hv_nmos w=14.4u l=0.45u ng=6 ; replica of xmon at 3/25, about 210 uA idle at tt
xmd4 nab nab nd1 vss sg13_hv_nmos w=16u l=0.5u ng=2 ; replica of xmfn at twice its width, at I0
xmsn nab pbias vdd vdd sg13_hv_pmos w=30u l=2u ng=4 ; unit source, I0

xccn out fp2 cap_cmim w=29.9u l=29.9u ; whole cc on the vss side, 1.35 pF, sized on the extracted opamp for 55 degrees in position b with 5 pF alone where ft peaks, slow with bcs passives, 3.0 V, 125 C

* fp2 follows about 0.13 of the supply ripple through the summing stage's
* self-bias, and xccn turns that into current at the output gates. xccd
* injects the opposite current from vdd.
xccd fp2 vdd cap_cmim w=13.8u l=13.8u ; 0.30 pF, 0.22 of xccn, cancels the ripple current of xccn

.ends
