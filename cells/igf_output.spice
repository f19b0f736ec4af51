.subckt igf_output vdd vss nbias pbias gp gn fn2 fp2 out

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

* Cc is split evenly between the two folding nodes, so that the Miller current returns to the
* side that each pair drives, and position B's gain near ft does not depend on which output
* device carries the load current.
xccn out fp2 cap_cmim w=21.2u l=21.2u ; half of cc, 0.68 pF, 1.35 pF in all, sized on the extracted opamp for 55 degrees in position b with 5 pF alone
xccp out fn2 cap_cmim w=21.2u l=21.2u ; the other half, on the vdd side

* fn2 follows most of the supply ripple and fp2 a smaller part of it, through the summing
* stage's self-bias, while out stays quiet, so xccp and xccn turn that ripple into current at
* the folding nodes. xccd injects the opposite current from vdd into fp2. It also shunts fp2,
* where half of the Miller current enters, so it is sized against B's ugf at slow transistors
* with bcs passives rather than for a full cancellation.
xccd fp2 vdd cap_cmim w=18u l=18u ; 0.49 pF, sized on the extracted opamp with the psrr, thd and ugf benches

.ends
