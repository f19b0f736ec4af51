* nodesets of the whole filter as xf with its input at vdd/2, written by benches/nodesets.py
* from the nominal operating points at tt_3v3_27c, ss_3v0_m40c, ff_3v6_125c in both bandwidth settings
.nodeset v(out)={1.6498+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.inpa)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.inpb)={1.6499+0.4999*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.nbias)={1.0025+0.0312*(vdd-3.3)+0.2821*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.outa)={1.6499+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.pbias)={2.2225+1.0126*(vdd-3.3)-0.2249*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.sn)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7375+0.8316*(vdd-3.3)+0.0173*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.sp)={2.6013+0.8027*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-2.6004-0.8005*(vdd-3.3)-0.0465*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.kick)={0.0006+0.0014*(vdd-3.3)+0.0005*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.middle)={0.9164+0.1797*(vdd-3.3)-0.0740*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.source)={0.1682+0.1598*(vdd-3.3)+0.1896*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbias.trickle)={2.0767+0.4127*(vdd-3.3)-0.1478*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.c1)={1.2522+1.0833*(vdd-3.3)+1.2651*(vdd-3.3)*(vdd-3.3)+bw*(0.3852+0.2668*(vdd-3.3)-3.3910*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.c2)={1.1920+0.6584*(vdd-3.3)+0.0826*(vdd-3.3)*(vdd-3.3)+bw*(0.3075+0.0660*(vdd-3.3)-0.4877*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.c3)={1.8476-0.3483*(vdd-3.3)-0.1780*(vdd-3.3)*(vdd-3.3)+bw*(0.5511+0.4265*(vdd-3.3)+0.0776*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.c4)={1.8479-0.3492*(vdd-3.3)-0.1796*(vdd-3.3)*(vdd-3.3)+bw*(0.5509+0.4275*(vdd-3.3)+0.0791*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.c5)={2.3978+0.0790*(vdd-3.3)-0.1022*(vdd-3.3)*(vdd-3.3)+bw*(-0.5449-0.3245*(vdd-3.3)+0.2418*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.c6)={1.2813+1.5200*(vdd-3.3)+2.3969*(vdd-3.3)*(vdd-3.3)+bw*(-0.0292-0.4275*(vdd-3.3)-1.1003*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.csc)={0.8497+0.5577*(vdd-3.3)-0.1901*(vdd-3.3)*(vdd-3.3)+bw*(0.1352-0.0816*(vdd-3.3)+0.2127*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.da)={2.9941+1.8000*(vdd-3.3)+0.4130*(vdd-3.3)*(vdd-3.3)+bw*(-0.9420-0.8426*(vdd-3.3)-0.4773*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.dac)={1.4555+0.8902*(vdd-3.3)+0.2730*(vdd-3.3)*(vdd-3.3)+bw*(-0.4641-0.4043*(vdd-3.3)-0.2410*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.db)={2.0540+0.9558*(vdd-3.3)-0.0608*(vdd-3.3)*(vdd-3.3)+bw*(0.9332+0.6287*(vdd-3.3)-0.2049*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.fa)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.fv)={3.3000+1.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.gpd)={0.0000+0.1994*(vdd-3.3)+0.6646*(vdd-3.3)*(vdd-3.3)+bw*(0.7973-0.3706*(vdd-3.3)-0.7170*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.gpu)={3.1180+1.4876*(vdd-3.3)-0.9009*(vdd-3.3)*(vdd-3.3)+bw*(0.1820-0.4880*(vdd-3.3)+0.8997*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.gsd)={0.1448+0.0482*(vdd-3.3)+0.0668*(vdd-3.3)*(vdd-3.3)+bw*(-0.1448-0.0356*(vdd-3.3)-0.0251*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.gsu)={3.1546+1.3673*(vdd-3.3)-1.1898*(vdd-3.3)*(vdd-3.3)+bw*(-0.1166+0.1502*(vdd-3.3)+0.6428*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.hnd)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(1.0266+0.4304*(vdd-3.3)-0.8889*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.hnu)={1.7429-0.1042*(vdd-3.3)+0.7145*(vdd-3.3)*(vdd-3.3)+bw*(1.5521+1.1075*(vdd-3.3)-0.6970*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.hpd)={1.5704+0.4751*(vdd-3.3)-1.2911*(vdd-3.3)*(vdd-3.3)+bw*(-1.5697-0.4732*(vdd-3.3)+1.2918*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.hpu)={2.6013+0.8028*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-1.4523+0.5080*(vdd-3.3)+1.5730*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.mhd)={3.0560+1.7214*(vdd-3.3)+0.0124*(vdd-3.3)*(vdd-3.3)+bw*(-0.5355-0.3488*(vdd-3.3)+0.2154*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.mhu)={3.0924+1.7200*(vdd-3.3)-0.1251*(vdd-3.3)*(vdd-3.3)+bw*(-0.5681-0.3517*(vdd-3.3)+0.3273*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.mld)={0.6869-0.3076*(vdd-3.3)-0.1783*(vdd-3.3)*(vdd-3.3)+bw*(-0.6844+0.3709*(vdd-3.3)+0.3676*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.mlu)={0.6843-0.3059*(vdd-3.3)-0.1789*(vdd-3.3)*(vdd-3.3)+bw*(-0.4808-0.1763*(vdd-3.3)+0.5820*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.mpd)={2.5184+1.3791*(vdd-3.3)+0.2516*(vdd-3.3)*(vdd-3.3)+bw*(0.5319+0.2781*(vdd-3.3)-0.4300*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.mpu)={2.5233+1.3589*(vdd-3.3)+0.1739*(vdd-3.3)*(vdd-3.3)+bw*(0.5691+0.3611*(vdd-3.3)-0.2990*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.na)={0.2193-0.6019*(vdd-3.3)-0.0358*(vdd-3.3)*(vdd-3.3)+bw*(0.6049+0.4005*(vdd-3.3)-0.0493*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.nb)={0.8235-0.2062*(vdd-3.3)-0.0860*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.nbb)={0.8234-0.2005*(vdd-3.3)-0.0868*(vdd-3.3)*(vdd-3.3)+bw*(-0.5968-0.3002*(vdd-3.3)+0.3518*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.nil)={0.5793-0.4499*(vdd-3.3)-0.2571*(vdd-3.3)*(vdd-3.3)+bw*(-0.5793+0.4636*(vdd-3.3)+0.3026*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.pbl)={2.3608+1.2172*(vdd-3.3)+0.1076*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.pdm)={0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(1.0418+0.4671*(vdd-3.3)+0.0367*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.pih)={3.2854+1.0225*(vdd-3.3)+0.0720*(vdd-3.3)*(vdd-3.3)+bw*(-0.1307-0.2166*(vdd-3.3)-0.7503*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.pip)={3.1815+0.4744*(vdd-3.3)-1.5452*(vdd-3.3)*(vdd-3.3)+bw*(0.1063+0.5453*(vdd-3.3)+1.6064*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.qf)={2.4707+1.3832*(vdd-3.3)+0.3049*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.ref1)={0.5606+0.1699*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.ref2)={2.6079+0.7903*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.ref2f)={2.6079+0.7903*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.ref2g)={2.6079+0.7903*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.rmid)={1.5843+0.4801*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.t2)={0.8250+0.0881*(vdd-3.3)-0.5390*(vdd-3.3)*(vdd-3.3)+bw*(-0.6899+0.0136*(vdd-3.3)+0.6649*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.thd)={1.5492+1.3532*(vdd-3.3)+0.0863*(vdd-3.3)*(vdd-3.3)+bw*(-0.3438-0.2017*(vdd-3.3)+0.1456*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.thr)={1.8148+0.4528*(vdd-3.3)-0.3234*(vdd-3.3)*(vdd-3.3)+bw*(-0.4140+0.0081*(vdd-3.3)+0.3990*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.thu)={1.5531+1.3576*(vdd-3.3)+0.0846*(vdd-3.3)*(vdd-3.3)+bw*(-0.3397-0.2017*(vdd-3.3)+0.1487*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.tld)={1.8892+0.1071*(vdd-3.3)-0.1381*(vdd-3.3)*(vdd-3.3)+bw*(-0.3704-0.1510*(vdd-3.3)+0.4045*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.tlu)={1.8893+0.1071*(vdd-3.3)-0.1382*(vdd-3.3)*(vdd-3.3)+bw*(-0.3704-0.1511*(vdd-3.3)+0.4047*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.tpd)={1.5886+0.9266*(vdd-3.3)+0.1503*(vdd-3.3)*(vdd-3.3)+bw*(0.3400+0.1316*(vdd-3.3)-0.3588*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.tpu)={1.5912+0.9310*(vdd-3.3)+0.1538*(vdd-3.3)*(vdd-3.3)+bw*(0.3380+0.1256*(vdd-3.3)-0.3622*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.vcn)={1.9881+0.3610*(vdd-3.3)-0.0458*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.vcp)={0.9764-0.1318*(vdd-3.3)-0.0808*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.vk)={1.7855+0.2623*(vdd-3.3)-0.0528*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.vkl)={1.5828+0.1636*(vdd-3.3)-0.0597*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.xsh)={1.2331+0.8968*(vdd-3.3)+0.7036*(vdd-3.3)*(vdd-3.3)+bw*(2.0619+0.1065*(vdd-3.3)-0.6862*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.xsl)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(0.9188+0.7163*(vdd-3.3)+0.2440*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.xsp)={2.6013+0.8027*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-1.7917-0.6770*(vdd-3.3)-0.0857*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.yfv)={2.1440+1.0813*(vdd-3.3)+0.0983*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xbw.ysh)={0.4323+0.9411*(vdd-3.3)+0.6893*(vdd-3.3)*(vdd-3.3)+bw*(1.7074+0.1429*(vdd-3.3)-0.5761*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fn1)={3.0034+0.7382*(vdd-3.3)-0.0881*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fn2)={3.0044+0.7419*(vdd-3.3)-0.0806*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fng)={2.4818+1.2883*(vdd-3.3)+0.0671*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fnr)={2.4818+1.2883*(vdd-3.3)+0.0671*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fp1)={0.3316+0.2810*(vdd-3.3)+0.0791*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fp2)={0.3275+0.2729*(vdd-3.3)+0.0672*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fpg)={0.7351-0.2287*(vdd-3.3)-0.0323*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.fpr)={0.7351-0.2287*(vdd-3.3)-0.0323*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.gn)={0.6911-0.2639*(vdd-3.3)+0.0380*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.gp)={2.5735+1.3129*(vdd-3.3)+0.0127*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.csn)={0.6765+0.5185*(vdd-3.3)-0.0507*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.csp)={2.4610+0.2145*(vdd-3.3)-0.0436*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.dsn)={3.0780+1.7134*(vdd-3.3)-0.4089*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)+0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xin.dsp)={0.3192-0.7251*(vdd-3.3)-0.1896*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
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
.nodeset v(xf.xopa.xrep.dsn)={3.0751+1.7177*(vdd-3.3)-0.4098*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.dsp)={0.3203-0.7274*(vdd-3.3)-0.1916*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.gc)={1.2749-0.6009*(vdd-3.3)+0.8848*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopa.xrep.gk)={0.2125-0.5390*(vdd-3.3)+0.5373*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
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
.nodeset v(xf.xopb.xin.dsn)={3.0779+1.7134*(vdd-3.3)-0.4089*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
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
.nodeset v(xf.xopb.xrep.dsn)={3.0750+1.7176*(vdd-3.3)-0.4099*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xopb.xrep.dsp)={0.3202-0.7281*(vdd-3.3)-0.1935*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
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
.nodeset v(xf.xrca.gn1)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7375+0.8315*(vdd-3.3)+0.0172*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gn2)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7375+0.8315*(vdd-3.3)+0.0172*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gp1)={2.6013+0.8027*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-2.6004-0.8005*(vdd-3.3)-0.0465*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.gp2)={2.6013+0.8027*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-2.6004-0.8005*(vdd-3.3)-0.0465*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.hc)={3.0750+0.8024*(vdd-3.3)-0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.lc)={0.2250+0.1976*(vdd-3.3)+0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.mid)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(-0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.well)={3.3000+0.9994*(vdd-3.3)-0.0018*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.x1)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrca.x2)={1.6500+0.5000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.cn)={0.9570-0.0354*(vdd-3.3)-0.0964*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.cp)={2.3600+1.1971*(vdd-3.3)+0.1854*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gn1)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7375+0.8315*(vdd-3.3)+0.0172*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gn2)={0.5575+0.1717*(vdd-3.3)+0.0002*(vdd-3.3)*(vdd-3.3)+bw*(2.7375+0.8315*(vdd-3.3)+0.0172*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gp1)={2.6013+0.8027*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-2.6004-0.8005*(vdd-3.3)-0.0465*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.gp2)={2.6013+0.8027*(vdd-3.3)+0.0476*(vdd-3.3)*(vdd-3.3)+bw*(-2.6004-0.8005*(vdd-3.3)-0.0465*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.hc)={3.0750+0.8024*(vdd-3.3)-0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.lc)={0.2250+0.1976*(vdd-3.3)+0.0450*(vdd-3.3)*(vdd-3.3)+bw*(0.0000+0.0000*(vdd-3.3)+0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.mid)={1.6499+0.4999*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.well)={3.3000+0.9994*(vdd-3.3)-0.0018*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0001*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.x1)={1.6499+0.4999*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
.nodeset v(xf.xrcb.x2)={1.6499+0.4999*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3)+bw*(0.0000-0.0000*(vdd-3.3)-0.0000*(vdd-3.3)*(vdd-3.3))}
