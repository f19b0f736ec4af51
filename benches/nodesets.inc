* nodesets of the whole filter as xf with its input at vdd/2, written by benches/nodesets.py
* from the nominal operating points at tt_3v3_27c, ss_3v0_m40c, ff_3v6_125c
.nodeset v(out)={1.6499+0.5004*(vdd-3.3)}
.nodeset v(xf.inpa)={1.6500+0.5000*(vdd-3.3)}
.nodeset v(xf.inpb)={1.6500+0.5002*(vdd-3.3)}
.nodeset v(xf.nbias)={1.0194+0.0312*(vdd-3.3)}
.nodeset v(xf.outa)={1.6500+0.5002*(vdd-3.3)}
.nodeset v(xf.pbias)={2.2090+1.0126*(vdd-3.3)}
.nodeset v(xf.xbias.kick)={0.0006+0.0014*(vdd-3.3)}
.nodeset v(xf.xbias.middle)={0.9120+0.1797*(vdd-3.3)}
.nodeset v(xf.xbias.source)={0.1796+0.1598*(vdd-3.3)}
.nodeset v(xf.xbias.trickle)={2.0678+0.4127*(vdd-3.3)}
.nodeset v(xf.xopa.fn1)={2.9967+0.7367*(vdd-3.3)}
.nodeset v(xf.xopa.fn2)={3.0021+0.7580*(vdd-3.3)}
.nodeset v(xf.xopa.fnr)={2.4883+1.2908*(vdd-3.3)}
.nodeset v(xf.xopa.fp1)={0.3379+0.2823*(vdd-3.3)}
.nodeset v(xf.xopa.fp2)={0.3299+0.2626*(vdd-3.3)}
.nodeset v(xf.xopa.fpr)={0.7305-0.2308*(vdd-3.3)}
.nodeset v(xf.xopa.gn)={0.6356-0.3365*(vdd-3.3)}
.nodeset v(xf.xopa.gp)={2.6767+1.4367*(vdd-3.3)}
.nodeset v(xf.xopa.xin.csn)={0.7314+0.5742*(vdd-3.3)}
.nodeset v(xf.xopa.xin.csp)={2.3831+0.1518*(vdd-3.3)}
.nodeset v(xf.xopa.xin.dsn)={3.0776+1.7241*(vdd-3.3)}
.nodeset v(xf.xopa.xin.dsp)={0.2960-0.6892*(vdd-3.3)}
.nodeset v(xf.xopa.xin.gc)={1.2737-0.5969*(vdd-3.3)}
.nodeset v(xf.xopa.xin.gk)={0.2166-0.4983*(vdd-3.3)}
.nodeset v(xf.xopa.xin.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xin.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xin.vrn)={1.0530+0.0628*(vdd-3.3)}
.nodeset v(xf.xopa.xin.vrp)={2.1973+1.0010*(vdd-3.3)}
.nodeset v(xf.xopa.xin.xrn)={0.2464+0.2189*(vdd-3.3)}
.nodeset v(xf.xopa.xin.xrp)={2.9391+0.6577*(vdd-3.3)}
.nodeset v(xf.xopa.xout.nab)={1.5023-0.6273*(vdd-3.3)}
.nodeset v(xf.xopa.xout.nd1)={0.6131-0.3555*(vdd-3.3)}
.nodeset v(xf.xopa.xout.pab)={1.6883+1.9398*(vdd-3.3)}
.nodeset v(xf.xopa.xout.pd1)={2.7082+1.4728*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.csn)={0.7292+0.5765*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.csp)={2.3846+0.1502*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.dsn)={3.0763+1.7273*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.dsp)={0.2975-0.6896*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.gc)={1.2755-0.6023*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.gk)={0.2183-0.5040*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.vrn)={1.0530+0.0628*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.vrp)={2.1973+1.0010*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.xrn)={0.2464+0.2189*(vdd-3.3)}
.nodeset v(xf.xopa.xrep.xrp)={2.9391+0.6577*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.midn)={1.0966+0.0727*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.midp)={2.1812+1.0115*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.ta)={2.3441+1.1526*(vdd-3.3)}
.nodeset v(xf.xopa.xsum.tb)={0.9136-0.0857*(vdd-3.3)}
.nodeset v(xf.xopb.fn1)={2.9967+0.7367*(vdd-3.3)}
.nodeset v(xf.xopb.fn2)={3.0021+0.7580*(vdd-3.3)}
.nodeset v(xf.xopb.fnr)={2.4883+1.2908*(vdd-3.3)}
.nodeset v(xf.xopb.fp1)={0.3379+0.2823*(vdd-3.3)}
.nodeset v(xf.xopb.fp2)={0.3299+0.2626*(vdd-3.3)}
.nodeset v(xf.xopb.fpr)={0.7305-0.2308*(vdd-3.3)}
.nodeset v(xf.xopb.gn)={0.6356-0.3365*(vdd-3.3)}
.nodeset v(xf.xopb.gp)={2.6767+1.4367*(vdd-3.3)}
.nodeset v(xf.xopb.xin.csn)={0.7314+0.5743*(vdd-3.3)}
.nodeset v(xf.xopb.xin.csp)={2.3831+0.1520*(vdd-3.3)}
.nodeset v(xf.xopb.xin.dsn)={3.0775+1.7242*(vdd-3.3)}
.nodeset v(xf.xopb.xin.dsp)={0.2960-0.6889*(vdd-3.3)}
.nodeset v(xf.xopb.xin.gc)={1.2737-0.5970*(vdd-3.3)}
.nodeset v(xf.xopb.xin.gk)={0.2166-0.4984*(vdd-3.3)}
.nodeset v(xf.xopb.xin.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xin.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xin.vrn)={1.0530+0.0628*(vdd-3.3)}
.nodeset v(xf.xopb.xin.vrp)={2.1973+1.0010*(vdd-3.3)}
.nodeset v(xf.xopb.xin.xrn)={0.2464+0.2189*(vdd-3.3)}
.nodeset v(xf.xopb.xin.xrp)={2.9391+0.6577*(vdd-3.3)}
.nodeset v(xf.xopb.xout.nab)={1.5023-0.6273*(vdd-3.3)}
.nodeset v(xf.xopb.xout.nd1)={0.6131-0.3555*(vdd-3.3)}
.nodeset v(xf.xopb.xout.pab)={1.6883+1.9398*(vdd-3.3)}
.nodeset v(xf.xopb.xout.pd1)={2.7082+1.4728*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.csn)={0.7291+0.5767*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.csp)={2.3845+0.1504*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.dsn)={3.0763+1.7274*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.dsp)={0.2975-0.6893*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.gc)={1.2755-0.6024*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.gk)={0.2184-0.5042*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.sdn)={3.3000+1.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.sdp)={0.0000-0.0000*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.vrn)={1.0530+0.0628*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.vrp)={2.1973+1.0010*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.xrn)={0.2464+0.2189*(vdd-3.3)}
.nodeset v(xf.xopb.xrep.xrp)={2.9391+0.6577*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.midn)={1.0966+0.0727*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.midp)={2.1812+1.0115*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.ta)={2.3441+1.1526*(vdd-3.3)}
.nodeset v(xf.xopb.xsum.tb)={0.9136-0.0857*(vdd-3.3)}
.nodeset v(xf.xrca.mid)={1.6500+0.5000*(vdd-3.3)}
.nodeset v(xf.xrcb.mid)={1.6500+0.5002*(vdd-3.3)}
