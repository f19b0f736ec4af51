* nodesets of the whole filter as xf with its input at vdd/2, written by benches/nodesets.py
* from the nominal operating points at tt_3v3_27c, ss_3v0_m40c, ff_3v6_125c
.nodeset v(out)={1.6498+0.4998*(vdd-3.3)}
.nodeset v(xf.inpa)={1.6500+0.5000*(vdd-3.3)}
.nodeset v(xf.inpb)={1.6499+0.4999*(vdd-3.3)}
.nodeset v(xf.nbias)={1.0194+0.0312*(vdd-3.3)}
.nodeset v(xf.outa)={1.6499+0.4999*(vdd-3.3)}
.nodeset v(xf.pbias)={2.2090+1.0126*(vdd-3.3)}
.nodeset v(xf.xbias.kick)={0.0006+0.0014*(vdd-3.3)}
.nodeset v(xf.xbias.middle)={0.9120+0.1797*(vdd-3.3)}
.nodeset v(xf.xbias.source)={0.1796+0.1598*(vdd-3.3)}
.nodeset v(xf.xbias.trickle)={2.0678+0.4127*(vdd-3.3)}
.nodeset v(xf.xopa.fn1)={2.9981+0.7382*(vdd-3.3)}
.nodeset v(xf.xopa.fn2)={2.9996+0.7419*(vdd-3.3)}
.nodeset v(xf.xopa.fng)={2.4858+1.2883*(vdd-3.3)}
.nodeset v(xf.xopa.fnr)={2.4858+1.2883*(vdd-3.3)}
.nodeset v(xf.xopa.fp1)={0.3363+0.2810*(vdd-3.3)}
.nodeset v(xf.xopa.fp2)={0.3315+0.2729*(vdd-3.3)}
.nodeset v(xf.xopa.fpg)={0.7332-0.2287*(vdd-3.3)}
.nodeset v(xf.xopa.fpr)={0.7332-0.2287*(vdd-3.3)}
.nodeset v(xf.xopa.gn)={0.6934-0.2639*(vdd-3.3)}
.nodeset v(xf.xopa.gp)={2.5743+1.3129*(vdd-3.3)}
.nodeset v(xf.xopa.xin.csn)={0.6734+0.5185*(vdd-3.3)}
.nodeset v(xf.xopa.xin.csp)={2.4584+0.2145*(vdd-3.3)}
.nodeset v(xf.xopa.xin.dsn)={3.0534+1.7134*(vdd-3.3)}
.nodeset v(xf.xopa.xin.dsp)={0.3078-0.7251*(vdd-3.3)}
.nodeset v(xf.xopa.xin.gc)={1.3249-0.5954*(vdd-3.3)}
.nodeset v(xf.xopa.xin.gk)={0.2421-0.5337*(vdd-3.3)}
.nodeset v(xf.xopa.xin.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xin.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xin.vrn)={1.0761+0.0897*(vdd-3.3)}
.nodeset v(xf.xopa.xin.vrp)={2.1902+0.9936*(vdd-3.3)}
.nodeset v(xf.xopa.xin.xrn)={0.2067+0.1860*(vdd-3.3)}
.nodeset v(xf.xopa.xin.xrp)={3.0088+0.7145*(vdd-3.3)}
.nodeset v(xf.xopa.xout.nab)={1.6240-0.4577*(vdd-3.3)}
.nodeset v(xf.xopa.xout.nd1)={0.7158-0.2154*(vdd-3.3)}
.nodeset v(xf.xopa.xout.pab)={1.4379+1.7142*(vdd-3.3)}
.nodeset v(xf.xopa.xout.pd1)={2.5241+1.3138*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.csn)={0.6710+0.5209*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.csp)={2.4599+0.2127*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.dsn)={3.0505+1.7177*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.dsp)={0.3088-0.7275*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.gc)={1.3280-0.6009*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.gk)={0.2448-0.5390*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.vrn)={1.0761+0.0897*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.vrp)={2.1902+0.9936*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.xrn)={0.2067+0.1860*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.xrp)={3.0088+0.7145*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.midn)={1.0945+0.0711*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.midp)={2.1832+1.0138*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.ta)={2.3468+1.1554*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.tb)={0.9109-0.0880*(vdd-3.3)}
.nodeset v(xf.xopb.fn1)={2.9981+0.7382*(vdd-3.3)}
.nodeset v(xf.xopb.fn2)={2.9996+0.7419*(vdd-3.3)}
.nodeset v(xf.xopb.fng)={2.4858+1.2883*(vdd-3.3)}
.nodeset v(xf.xopb.fnr)={2.4858+1.2883*(vdd-3.3)}
.nodeset v(xf.xopb.fp1)={0.3363+0.2810*(vdd-3.3)}
.nodeset v(xf.xopb.fp2)={0.3315+0.2729*(vdd-3.3)}
.nodeset v(xf.xopb.fpg)={0.7332-0.2287*(vdd-3.3)}
.nodeset v(xf.xopb.fpr)={0.7332-0.2287*(vdd-3.3)}
.nodeset v(xf.xopb.gn)={0.6934-0.2639*(vdd-3.3)}
.nodeset v(xf.xopb.gp)={2.5743+1.3129*(vdd-3.3)}
.nodeset v(xf.xopb.xin.csn)={0.6733+0.5184*(vdd-3.3)}
.nodeset v(xf.xopb.xin.csp)={2.4583+0.2144*(vdd-3.3)}
.nodeset v(xf.xopb.xin.dsn)={3.0533+1.7134*(vdd-3.3)}
.nodeset v(xf.xopb.xin.dsp)={0.3076-0.7258*(vdd-3.3)}
.nodeset v(xf.xopb.xin.gc)={1.3250-0.5954*(vdd-3.3)}
.nodeset v(xf.xopb.xin.gk)={0.2422-0.5337*(vdd-3.3)}
.nodeset v(xf.xopb.xin.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xin.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xin.vrn)={1.0761+0.0897*(vdd-3.3)}
.nodeset v(xf.xopb.xin.vrp)={2.1902+0.9936*(vdd-3.3)}
.nodeset v(xf.xopb.xin.xrn)={0.2067+0.1860*(vdd-3.3)}
.nodeset v(xf.xopb.xin.xrp)={3.0088+0.7145*(vdd-3.3)}
.nodeset v(xf.xopb.xout.nab)={1.6240-0.4577*(vdd-3.3)}
.nodeset v(xf.xopb.xout.nd1)={0.7158-0.2154*(vdd-3.3)}
.nodeset v(xf.xopb.xout.pab)={1.4379+1.7142*(vdd-3.3)}
.nodeset v(xf.xopb.xout.pd1)={2.5241+1.3138*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.csn)={0.6710+0.5208*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.csp)={2.4598+0.2126*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.dsn)={3.0504+1.7176*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.dsp)={0.3086-0.7282*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.gc)={1.3281-0.6009*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.gk)={0.2448-0.5390*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.vrn)={1.0761+0.0897*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.vrp)={2.1902+0.9936*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.xrn)={0.2067+0.1860*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.xrp)={3.0088+0.7145*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.midn)={1.0945+0.0711*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.midp)={2.1832+1.0138*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.ta)={2.3468+1.1554*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.tb)={0.9109-0.0880*(vdd-3.3)}
.nodeset v(xf.xrca.mid)={1.6500+0.5000*(vdd-3.3)}
.nodeset v(xf.xrcb.mid)={1.6499+0.4999*(vdd-3.3)}
