* nodesets of the whole filter as xf with its input at vdd/2, written by benches/nodesets.py
* from the nominal operating points at tt_3v3_27c, ss_3v0_m40c, ff_3v6_125c in both bandwidth settings
.nodeset v(out)={1.6498+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.inpa)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.inpb)={1.6499+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.nbias)={1.0025+0.0312*(vdd-3.3)+0.2821*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.outa)={1.6499+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.pbias)={2.2225+1.0126*(vdd-3.3)-0.2249*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.sn)={0.5688+0.1724*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(2.7312+0.8276*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.sp)={2.5989+0.7875*(vdd-3.3)+0.0003*(vdd-3.3)*(vdd-3.3)+bw*(-2.5989-0.7875*(vdd-3.3)-0.0003*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.kick)={0.0006+0.0014*(vdd-3.3)+0.0005*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.middle)={0.9164+0.1797*(vdd-3.3)-0.0740*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.source)={0.1682+0.1598*(vdd-3.3)+0.1896*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.trickle)={2.0767+0.4127*(vdd-3.3)-0.1478*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.csc)={0.8496+0.6373*(vdd-3.3)+0.0747*(vdd-3.3)*(vdd-3.3)+bw*(0.1346-0.1614*(vdd-3.3)-0.0520*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.da)={3.0042+1.7965*(vdd-3.3)+0.3740*(vdd-3.3)*(vdd-3.3)+bw*(-0.9523-0.8392*(vdd-3.3)-0.4384*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.dac)={1.4549+0.8899*(vdd-3.3)+0.2729*(vdd-3.3)*(vdd-3.3)+bw*(-0.4642-0.4044*(vdd-3.3)-0.2408*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.db)={2.0538+0.9546*(vdd-3.3)-0.0646*(vdd-3.3)*(vdd-3.3)+bw*(0.9682+0.6388*(vdd-3.3)-0.2473*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.hi)={2.7312+0.8276*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0167-0.0056*(vdd-3.3)-0.0277*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.high)={0.5688+0.1724*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3)+bw*(2.1791+0.6496*(vdd-3.3)-0.0277*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.lo)={0.5688+0.1724*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0879+0.0359*(vdd-3.3)-0.0067*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.low)={2.7312+0.8276*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3)+bw*(-2.0745-0.6193*(vdd-3.3)-0.0067*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.nb)={0.8236-0.2062*(vdd-3.3)-0.0860*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.ngate)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(2.7468+0.8114*(vdd-3.3)-0.0507*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.p79)={2.5989+0.7875*(vdd-3.3)+0.0003*(vdd-3.3)*(vdd-3.3)+bw*(0.0211-0.0031*(vdd-3.3)-0.0264*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.pdm)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(1.0411+0.4667*(vdd-3.3)+0.0368*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.pgate)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-2.6433-0.7913*(vdd-3.3)-0.0053*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.sc)={1.8409-0.3406*(vdd-3.3)-0.1397*(vdd-3.3)*(vdd-3.3)+bw*(0.9105+1.4254*(vdd-3.3)+0.2186*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.state)={0.5688+0.1724*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.1069+0.9862*(vdd-3.3)-0.1723*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.t2)={1.2472+0.3779*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-0.5859-0.1643*(vdd-3.3)-0.0014*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.thr)={1.8149+0.5500*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-0.4238-0.1189*(vdd-3.3)-0.0010*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.vcn)={1.9874+0.3607*(vdd-3.3)-0.0457*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.vcp)={0.9765-0.1317*(vdd-3.3)-0.0808*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fn1)={3.0034+0.7382*(vdd-3.3)-0.0881*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fn2)={3.0044+0.7419*(vdd-3.3)-0.0806*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fng)={2.4818+1.2883*(vdd-3.3)+0.0671*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fnr)={2.4818+1.2883*(vdd-3.3)+0.0671*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fp1)={0.3316+0.2810*(vdd-3.3)+0.0791*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fp2)={0.3275+0.2729*(vdd-3.3)+0.0672*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fpg)={0.7351-0.2287*(vdd-3.3)-0.0323*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fpr)={0.7351-0.2287*(vdd-3.3)-0.0323*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.gn)={0.6911-0.2639*(vdd-3.3)+0.0380*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.gp)={2.5735+1.3129*(vdd-3.3)+0.0127*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.csn)={0.6765+0.5185*(vdd-3.3)-0.0507*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.csp)={2.4610+0.2145*(vdd-3.3)-0.0436*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.dsn)={3.0780+1.7134*(vdd-3.3)-0.4089*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.dsp)={0.3192-0.7251*(vdd-3.3)-0.1896*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.gc)={1.2716-0.5954*(vdd-3.3)+0.8887*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.gk)={0.2096-0.5337*(vdd-3.3)+0.5419*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.sdn)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.sdp)={0.0000-0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.vrn)={1.0550+0.0897*(vdd-3.3)+0.3520*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.vrp)={2.2045+0.9936*(vdd-3.3)-0.2377*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.xrn)={0.1928+0.1860*(vdd-3.3)+0.2308*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.xrp)={3.0254+0.7145*(vdd-3.3)-0.2778*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xout.nab)={1.6216-0.4577*(vdd-3.3)+0.0399*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xout.nd1)={0.7154-0.2154*(vdd-3.3)+0.0076*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xout.pab)={1.4301+1.7142*(vdd-3.3)+0.1300*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xout.pd1)={2.5200+1.3138*(vdd-3.3)+0.0680*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.csn)={0.6740+0.5209*(vdd-3.3)-0.0501*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.csp)={2.4626+0.2127*(vdd-3.3)-0.0440*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.dsn)={3.0751+1.7177*(vdd-3.3)-0.4098*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.dsp)={0.3203-0.7274*(vdd-3.3)-0.1916*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.gc)={1.2749-0.6009*(vdd-3.3)+0.8848*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.gk)={0.2125-0.5390*(vdd-3.3)+0.5373*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.sdn)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.sdp)={0.0000-0.0000*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.vrn)={1.0550+0.0897*(vdd-3.3)+0.3520*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.vrp)={2.2045+0.9936*(vdd-3.3)-0.2377*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.xrn)={0.1928+0.1860*(vdd-3.3)+0.2308*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.xrp)={3.0254+0.7145*(vdd-3.3)-0.2778*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xsum.midn)={1.0946+0.0711*(vdd-3.3)-0.0007*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xsum.midp)={2.1786+1.0138*(vdd-3.3)+0.0779*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xsum.ta)={2.3415+1.1554*(vdd-3.3)+0.0893*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xsum.tb)={0.9117-0.0880*(vdd-3.3)-0.0136*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fn1)={3.0034+0.7382*(vdd-3.3)-0.0881*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fn2)={3.0044+0.7419*(vdd-3.3)-0.0806*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fng)={2.4818+1.2883*(vdd-3.3)+0.0671*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fnr)={2.4818+1.2883*(vdd-3.3)+0.0671*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fp1)={0.3316+0.2810*(vdd-3.3)+0.0791*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fp2)={0.3275+0.2729*(vdd-3.3)+0.0672*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fpg)={0.7351-0.2287*(vdd-3.3)-0.0323*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.fpr)={0.7351-0.2287*(vdd-3.3)-0.0323*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.gn)={0.6911-0.2639*(vdd-3.3)+0.0380*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.gp)={2.5735+1.3129*(vdd-3.3)+0.0127*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.csn)={0.6764+0.5184*(vdd-3.3)-0.0507*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.csp)={2.4609+0.2144*(vdd-3.3)-0.0436*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.dsn)={3.0779+1.7134*(vdd-3.3)-0.4089*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.dsp)={0.3191-0.7257*(vdd-3.3)-0.1915*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.gc)={1.2717-0.5954*(vdd-3.3)+0.8885*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.gk)={0.2097-0.5337*(vdd-3.3)+0.5416*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.sdn)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.sdp)={0.0000-0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.vrn)={1.0550+0.0897*(vdd-3.3)+0.3520*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.vrp)={2.2045+0.9936*(vdd-3.3)-0.2377*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.xrn)={0.1928+0.1860*(vdd-3.3)+0.2308*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xin.xrp)={3.0254+0.7145*(vdd-3.3)-0.2778*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xout.nab)={1.6216-0.4577*(vdd-3.3)+0.0399*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xout.nd1)={0.7154-0.2154*(vdd-3.3)+0.0076*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xout.pab)={1.4301+1.7142*(vdd-3.3)+0.1300*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xout.pd1)={2.5200+1.3138*(vdd-3.3)+0.0680*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.csn)={0.6740+0.5208*(vdd-3.3)-0.0501*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.csp)={2.4625+0.2126*(vdd-3.3)-0.0441*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.dsn)={3.0750+1.7176*(vdd-3.3)-0.4099*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.dsp)={0.3202-0.7281*(vdd-3.3)-0.1936*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.gc)={1.2750-0.6009*(vdd-3.3)+0.8846*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.gk)={0.2126-0.5390*(vdd-3.3)+0.5370*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.sdn)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.sdp)={0.0000-0.0000*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.vrn)={1.0550+0.0897*(vdd-3.3)+0.3520*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.vrp)={2.2045+0.9936*(vdd-3.3)-0.2377*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.xrn)={0.1928+0.1860*(vdd-3.3)+0.2308*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.xrp)={3.0254+0.7145*(vdd-3.3)-0.2778*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xsum.midn)={1.0946+0.0711*(vdd-3.3)-0.0007*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xsum.midp)={2.1786+1.0138*(vdd-3.3)+0.0779*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xsum.ta)={2.3415+1.1554*(vdd-3.3)+0.0893*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xsum.tb)={0.9117-0.0880*(vdd-3.3)-0.0136*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.cn)={0.9570-0.0354*(vdd-3.3)-0.0964*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.cp)={2.3600+1.1971*(vdd-3.3)+0.1854*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gn1)={0.5688+0.1725*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7312+0.8275*(vdd-3.3)-0.0002*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gn2)={0.5688+0.1725*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7312+0.8275*(vdd-3.3)-0.0002*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gp1)={2.5989+0.7875*(vdd-3.3)+0.0003*(vdd-3.3)*(vdd-3.3)+bw*(-2.5989-0.7875*(vdd-3.3)-0.0003*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gp2)={2.5989+0.7875*(vdd-3.3)+0.0003*(vdd-3.3)*(vdd-3.3)+bw*(-2.5989-0.7875*(vdd-3.3)-0.0003*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.hc)={3.0750+0.8024*(vdd-3.3)-0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.lc)={0.2250+0.1976*(vdd-3.3)+0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.mid)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.well)={3.3000+0.9994*(vdd-3.3)-0.0019*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.x1)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.x2)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.cn)={0.9570-0.0354*(vdd-3.3)-0.0964*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.cp)={2.3600+1.1971*(vdd-3.3)+0.1854*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gn1)={0.5688+0.1725*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7312+0.8275*(vdd-3.3)-0.0002*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gn2)={0.5688+0.1725*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7312+0.8275*(vdd-3.3)-0.0002*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gp1)={2.5989+0.7875*(vdd-3.3)+0.0003*(vdd-3.3)*(vdd-3.3)+bw*(-2.5989-0.7875*(vdd-3.3)-0.0003*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gp2)={2.5989+0.7875*(vdd-3.3)+0.0003*(vdd-3.3)*(vdd-3.3)+bw*(-2.5989-0.7875*(vdd-3.3)-0.0003*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.hc)={3.0750+0.8024*(vdd-3.3)-0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.lc)={0.2250+0.1976*(vdd-3.3)+0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.mid)={1.6499+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.well)={3.3000+0.9994*(vdd-3.3)-0.0019*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.x1)={1.6499+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.x2)={1.6499+0.4999*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
