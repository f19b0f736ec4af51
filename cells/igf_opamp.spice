.include igf_input.spice
.include igf_summing.spice
.include igf_output.spice

.subckt igf_opamp vdd vss nbias pbias inp inn out
xin vdd vss nbias pbias inp inn fn1 fn2 fp1 fp2 igf_input
xsum vdd vss fn1 fn2 fp1 fp2 gp gn igf_summing
xout vdd vss nbias pbias gp gn fn2 fp2 out igf_output

* common-mode return
* A replica stage with its drains tied draws the pairs' common-mode current, and equal halves of it
* are handed back to the folding nodes, so the summing stage's large gates need not
* move as the pairs hand over. Its gates sit on inn, which is the output in a follower, so
* that they add no capacitance to inp.
xrep vdd vss nbias pbias inn inn fnr fnr fpr fpr igf_input

* With the input stage's mid-range gm of 0.66 mS and I0 in each output the return gives
* 0.51 mV input-referred at one sigma at mid common mode (tt_3v3_27c), against 1 mV.
xrnd1 fnr fnr vdd vdd sg13_hv_pmos w=144u l=1.8u ng=16 ; diode half, as xrno1
xrnd2 fnr fnr vdd vdd sg13_hv_pmos w=144u l=1.8u ng=16 ; diode half, as xrno1
xrno1 fn1 fng vdd vdd sg13_hv_pmos w=144u l=1.8u ng=16 ; 1:1 to one diode half, W*L 259 um2, W/L 80 for headroom at 4*I0
xrno2 fn2 fng vdd vdd sg13_hv_pmos w=144u l=1.8u ng=16 ; 1:1 to one diode half, into fn2
xrkn fnr nbias vss vss sg13_hv_nmos w=1.5u l=6u ng=1 ; keeper, I0/20, holds fnr under vdd while the replica's nmos pair is off
xrkp fpr pbias vdd vdd sg13_hv_pmos w=1.5u l=2u ng=1 ; keeper, as xrkn
xrpd1 fpr fpr vss vss sg13_hv_nmos w=96u l=3u ng=12 ; diode half, as xrpo1
xrpd2 fpr fpr vss vss sg13_hv_nmos w=96u l=3u ng=12 ; diode half, as xrpo1
xrpo1 fp1 fpg vss vss sg13_hv_nmos w=96u l=3u ng=12 ; 1:1 to one diode half, W*L 288 um2, W/L 32 for headroom at 4*I0
xrpo2 fp2 fpg vss vss sg13_hv_nmos w=96u l=3u ng=12 ; 1:1 to one diode half, from fp2

* The mirror gates are fed through resistors, so that the return acts on the signal's harmonics
* but fades near ft. A return at full speed adds the pairs' common-mode current step to the
* differential signal at each hand-over, which raises ft there, where the phase margin is least.
* A slower return lags the fifth harmonic of a 1 MHz signal, which position B's filter section
* lifts about five times at its 5 MHz edge, and THD under mismatch rises: the pole sits near
* 15 MHz, between the two.
xrfn fnr fng vss rppd w=1u l=20u b=0 ; about 5.2 kohm, 1 um wide to fit the drawn 20 um; with the gates of xrno1 and xrno2 a pole estimated near 15 MHz (half that of 2.7 kohm)
xrfp fpr fpg vss rppd w=1u l=20u b=0 ; about 5.2 kohm, with the gates of xrpo1 and xrpo2
.ends
