* GENERATED FILE: written by bench/nodeset_guess.py from bench/oplist_top.sp (make nodeset); do not edit.
* Operating-point guess for every node of that deck's circuit, from the nominal typical
* operating point at 27 C. Regenerate after any change of the netlist's nodes.
.nodeset v(dvdd)=1.2000
.nodeset v(in)=1.6493
.nodeset v(iref)=1.6884
.nodeset v(out)=1.6505
.nodeset v(src)=0.0000
.nodeset v(trim0)={0.0000 + bit0*(1.2000)}
.nodeset v(trim1)={0.0000 + bit1*(1.2000)}
.nodeset v(trim2)={0.0000 + bit2*(1.2000)}
.nodeset v(trim3)={0.0000 + bit3*(1.2000)}
.nodeset v(trim4)={0.0000 + bit4*(1.2000)}
.nodeset v(tsrc0)={0.0000 + bit0*(1.2000)}
.nodeset v(tsrc1)={0.0000 + bit1*(1.2000)}
.nodeset v(tsrc2)={0.0000 + bit2*(1.2000)}
.nodeset v(tsrc3)={0.0000 + bit3*(1.2000)}
.nodeset v(tsrc4)={0.0000 + bit4*(1.2000)}
.nodeset v(vdd)=3.3000
.nodeset v(xdut.fa)=1.6280
.nodeset v(xdut.fb)=1.6277
.nodeset v(xdut.ga)=0.9976
.nodeset v(xdut.gb)=0.9973
.nodeset v(xdut.n1)=0.9473
.nodeset v(xdut.tail)=0.8327
.nodeset v(xdut.vbn)=2.3690
.nodeset v(xdut.vbp)=1.6884
.nodeset v(xdut.vcm)=1.6493
.nodeset v(xdut.xbias.cr)=1.2569
.nodeset v(xdut.xbias.da)=0.9169
.nodeset v(xdut.xbias.dfa)=2.5587
.nodeset v(xdut.xbias.dfb)=2.5587
.nodeset v(xdut.xbias.dga)=2.5453
.nodeset v(xdut.xbias.dgb)=2.5453
.nodeset v(xdut.xbias.dn)=2.5450
.nodeset v(xdut.xbias.er)=0.8590
.nodeset v(xdut.xbias.ncgs)=0.1962
.nodeset v(xdut.xbias.nfixs)=0.1975
.nodeset v(xdut.xbias.nref)=1.3070
.nodeset v(xdut.xbias.nrg)=1.1751
.nodeset v(xdut.xbias.nrgs)=0.1963
.nodeset v(xdut.xbias.nrss)=0.2044
.nodeset v(xdut.xbias.nsrs)=0.1797
.nodeset v(xdut.xbias.nsvs)=0.1765
.nodeset v(xdut.xbias.scg)=2.9091
.nodeset v(xdut.xbias.sfa)=2.9091
.nodeset v(xdut.xbias.sfb)=2.9091
.nodeset v(xdut.xbias.sga)=2.9097
.nodeset v(xdut.xbias.sgb)=2.9097
.nodeset v(xdut.xbias.sm)=2.9094
.nodeset v(xdut.xbias.smr)=2.9100
.nodeset v(xdut.xbias.sn)=2.9097
.nodeset v(xdut.xbias.snref)=0.1962
.nodeset v(xdut.xbias.sprg)=2.9089
.nodeset v(xdut.xbias.spun)=2.9090
.nodeset v(xdut.xbias.ssr)=2.9075
.nodeset v(xdut.xbias.sst)=1.7741
.nodeset v(xdut.xbias.sst2)=2.9095
.nodeset v(xdut.xbias.sv)=0.9376
.nodeset v(xdut.xbias.svbn)=2.9108
.nodeset v(xdut.xbias.svf)=0.9376
.nodeset v(xdut.xbias.tail_r)=0.8326
.nodeset v(xdut.xbias.ts)=0.8327
.nodeset v(xdut.xbias.vbnm)=1.0535
.nodeset v(xdut.xbias.vcp)=1.2913
.nodeset v(xdut.xbias.vgr)=1.6895
.nodeset v(xdut.xbias.vmid)=0.8247
.nodeset v(xdut.xbias.vrest)=0.9469
.nodeset v(xdut.xbias.xccg.1)=1.2913
.nodeset v(xdut.xbias.xcgr.1)=1.6895
.nodeset v(xdut.xbias.xcref.1)=1.6884
.nodeset v(xdut.xbias.xcrest.1)=0.9469
.nodeset v(xdut.xbias.xcsf.1)=0.9376
.nodeset v(xdut.xbias.xcsv.1)=0.9376
.nodeset v(xdut.xbias.xcts.1)=0.8327
.nodeset v(xdut.xbias.xcvbn.1)=2.3690
.nodeset v(xdut.xbias.xcvcm.1)=1.6493
.nodeset v(xdut.xbias.xqr.s1)=0.0000
.nodeset v(xdut.xbias.xqr.t)=0.4467
.nodeset v(xdut.xbias.xqv1.s1)=0.0000
.nodeset v(xdut.xbias.xqv1.t)=2.7602
.nodeset v(xdut.xbias.xqv2.s1)=0.0000
.nodeset v(xdut.xbias.xqv2.t)=2.7602
.nodeset v(xdut.xbias.xrcg.dt)=0.0000
.nodeset v(xdut.xbias.xrer.dt)=0.0000
.nodeset v(xdut.xbias.xrm.dt)=0.0000
.nodeset v(xdut.xbias.xrmr.dt)=0.0000
.nodeset v(xdut.xbias.xrncg.dt)=0.0000
.nodeset v(xdut.xbias.xrnfix.dt)=0.0000
.nodeset v(xdut.xbias.xrnref.dt)=0.0000
.nodeset v(xdut.xbias.xrnrg.dt)=0.0000
.nodeset v(xdut.xbias.xrnrs.dt)=0.0000
.nodeset v(xdut.xbias.xrnsr.dt)=0.0000
.nodeset v(xdut.xbias.xrnsv.dt)=0.0000
.nodeset v(xdut.xbias.xrprg.dt)=0.0000
.nodeset v(xdut.xbias.xrpun.dt)=0.0000
.nodeset v(xdut.xbias.xrsf.dt)=0.0000
.nodeset v(xdut.xbias.xrsfa.dt)=0.0000
.nodeset v(xdut.xbias.xrsfb.dt)=0.0000
.nodeset v(xdut.xbias.xrsga.dt)=0.0000
.nodeset v(xdut.xbias.xrsgb.dt)=0.0000
.nodeset v(xdut.xbias.xrsn.dt)=0.0000
.nodeset v(xdut.xbias.xrsr.dt)=0.0000
.nodeset v(xdut.xbias.xrst.dt)=0.0000
.nodeset v(xdut.xbias.xrsvbn.dt)=0.0000
.nodeset v(xdut.xbias.xrts.dt)=0.0000
.nodeset v(xdut.xbias.xrv.dt)=0.0000
.nodeset v(xdut.xbias.xrvbp.dt)=0.0000
.nodeset v(xdut.xloop.efad)=0.2074
.nodeset v(xdut.xloop.efao)=0.2061
.nodeset v(xdut.xloop.efbd)=0.2071
.nodeset v(xdut.xloop.efbo)=0.2058
.nodeset v(xdut.xloop.efbo2)=0.2070
.nodeset v(xdut.xloop.esad)=0.3125
.nodeset v(xdut.xloop.esao1)=0.3125
.nodeset v(xdut.xloop.esao2)=0.3125
.nodeset v(xdut.xloop.esbd)=0.3126
.nodeset v(xdut.xloop.esbo1)=0.3126
.nodeset v(xdut.xloop.esbsh)=0.3536
.nodeset v(xdut.xloop.essh)=0.3535
.nodeset v(xdut.xloop.fxa)=0.9964
.nodeset v(xdut.xloop.fxb)=0.9961
.nodeset v(xdut.xloop.sa)=1.0849
.nodeset v(xdut.xloop.sb)=1.0849
.nodeset v(xdut.xloop.xcfad.1)=0.2074
.nodeset v(xdut.xloop.xcfao.1)=0.2061
.nodeset v(xdut.xloop.xcfbd.1)=0.2071
.nodeset v(xdut.xloop.xcfbo.1)=0.2058
.nodeset v(xdut.xloop.xcfbo2.1)=0.2070
.nodeset v(xdut.xloop.xcfxa.1)=0.9976
.nodeset v(xdut.xloop.xcfxb.1)=0.9973
.nodeset v(xdut.xloop.xclsa.1)=1.6280
.nodeset v(xdut.xloop.xclsb.1)=1.6277
.nodeset v(xdut.xloop.xcsad.1)=0.3125
.nodeset v(xdut.xloop.xcsao1.1)=0.3125
.nodeset v(xdut.xloop.xcsao2.1)=0.3125
.nodeset v(xdut.xloop.xcsash.1)=0.3535
.nodeset v(xdut.xloop.xcsbd.1)=0.3126
.nodeset v(xdut.xloop.xcsbo1.1)=0.3126
.nodeset v(xdut.xloop.xcsbsh.1)=0.3536
.nodeset v(xdut.xloop.xfad.s1)=0.0000
.nodeset v(xdut.xloop.xfad.t)=0.8988
.nodeset v(xdut.xloop.xfao.s1)=0.0000
.nodeset v(xdut.xloop.xfao.t)=0.7086
.nodeset v(xdut.xloop.xfbd.s1)=0.0000
.nodeset v(xdut.xloop.xfbd.t)=0.8975
.nodeset v(xdut.xloop.xfbo.s1)=0.0000
.nodeset v(xdut.xloop.xfbo.t)=0.7080
.nodeset v(xdut.xloop.xfbo2.s1)=0.0000
.nodeset v(xdut.xloop.xfbo2.t)=0.8406
.nodeset v(xdut.xloop.xrfad.dt)=0.0000
.nodeset v(xdut.xloop.xrfao.dt)=0.0000
.nodeset v(xdut.xloop.xrfbd.dt)=0.0000
.nodeset v(xdut.xloop.xrfbo.dt)=0.0000
.nodeset v(xdut.xloop.xrfbo2.dt)=0.0000
.nodeset v(xdut.xloop.xrfxa.dt)=0.0000
.nodeset v(xdut.xloop.xrfxb.dt)=0.0000
.nodeset v(xdut.xloop.xrlsa.dt)=0.0000
.nodeset v(xdut.xloop.xrlsb.dt)=0.0000
.nodeset v(xdut.xloop.xrsad.dt)=0.0000
.nodeset v(xdut.xloop.xrsao1.dt)=0.0000
.nodeset v(xdut.xloop.xrsao2.dt)=0.0000
.nodeset v(xdut.xloop.xrsash.dt)=0.0000
.nodeset v(xdut.xloop.xrsbd.dt)=0.0000
.nodeset v(xdut.xloop.xrsbo1.dt)=0.0000
.nodeset v(xdut.xloop.xrsbsh.dt)=0.0000
.nodeset v(xdut.xloop.xsad.s1)=0.0000
.nodeset v(xdut.xloop.xsad.t)=0.4702
.nodeset v(xdut.xloop.xsao1.s1)=0.0000
.nodeset v(xdut.xloop.xsao1.t)=0.4171
.nodeset v(xdut.xloop.xsao2.s1)=0.0000
.nodeset v(xdut.xloop.xsao2.t)=0.3865
.nodeset v(xdut.xloop.xsash.s1)=0.0000
.nodeset v(xdut.xloop.xsash.t)=0.0992
.nodeset v(xdut.xloop.xsbd.s1)=0.0000
.nodeset v(xdut.xloop.xsbd.t)=0.4703
.nodeset v(xdut.xloop.xsbo1.s1)=0.0000
.nodeset v(xdut.xloop.xsbo1.t)=0.4170
.nodeset v(xdut.xloop.xsbsh.s1)=0.0000
.nodeset v(xdut.xloop.xsbsh.t)=0.0992
.nodeset v(xdut.xpair.ea)=0.8593
.nodeset v(xdut.xpair.eb)=0.8593
.nodeset v(xdut.xpair.xcbal.1)=1.6493
.nodeset v(xdut.xpair.xcnull.1)=1.6493
.nodeset v(xdut.xpair.xq1a.s1)=0.0000
.nodeset v(xdut.xpair.xq1a.t)=0.8672
.nodeset v(xdut.xpair.xq1b.s1)=0.0000
.nodeset v(xdut.xpair.xq1b.t)=0.8673
.nodeset v(xdut.xpair.xrea.dt)=0.0000
.nodeset v(xdut.xpair.xreb.dt)=0.0000
.nodeset v(xdut.xrf.xcf.1)=1.6493
.nodeset v(xdut.xrf.xrf.dt)=0.0000
.nodeset v(xdut.xstage2.b2)=0.9464
.nodeset v(xdut.xstage2.c2)=1.1470
.nodeset v(xdut.xstage2.cz)=0.9464
.nodeset v(xdut.xstage2.e2)=0.1410
.nodeset v(xdut.xstage2.mid)=0.9468
.nodeset v(xdut.xstage2.sload)=3.0762
.nodeset v(xdut.xstage2.xcb2.1)=0.9464
.nodeset v(xdut.xstage2.xcc.1)=1.6505
.nodeset v(xdut.xstage2.xcmid.1)=0.9468
.nodeset v(xdut.xstage2.xcn1.1)=0.9473
.nodeset v(xdut.xstage2.xq2.s1)=0.0000
.nodeset v(xdut.xstage2.xq2.t)=2.0508
.nodeset v(xdut.xstage2.xre2.dt)=0.0000
.nodeset v(xdut.xstage2.xrl1.dt)=0.0000
.nodeset v(xdut.xstage2.xrl2.dt)=0.0000
.nodeset v(xdut.xstage2.xrload.dt)=0.0000
.nodeset v(xdut.xstage2.xrz.dt)=0.0000
.nodeset v(xdut.xtrim.gate2)={0.0000 + bit2*(3.3000)}
.nodeset v(xdut.xtrim.gate3)={0.0000 + bit3*(3.3000)}
.nodeset v(xdut.xtrim.gate4)={0.0000 + bit4*(3.3000)}
.nodeset v(xdut.xtrim.gateb2)={3.3000 + bit2*(-3.3000)}
.nodeset v(xdut.xtrim.gateb3)={3.3000 + bit3*(-3.3000)}
.nodeset v(xdut.xtrim.gateb4)={3.3000 + bit4*(-3.3000)}
.nodeset v(xdut.xtrim.x0)=0.0000
.nodeset v(xdut.xtrim.x1)=0.0000
.nodeset v(xdut.xtrim.x2)={0.8327 + bit2*(-0.8327)}
.nodeset v(xdut.xtrim.x3)={0.8327 + bit3*(-0.8327)}
.nodeset v(xdut.xtrim.x4)={0.8327 + bit4*(-0.8327)}
.nodeset v(xdut.xtrim.xdecouple2.1)={3.3000 + bit2*(-3.3000)}
.nodeset v(xdut.xtrim.xdecouple3.1)={3.3000 + bit3*(-3.3000)}
.nodeset v(xdut.xtrim.xdecouple4.1)={3.3000 + bit4*(-3.3000)}
.nodeset v(xdut.xtrim.xhold0.dt)=0.0000
.nodeset v(xdut.xtrim.xhold1.dt)=0.0000
.nodeset v(xdut.xtrim.xseries0.1)=0.8327
.nodeset v(xdut.xtrim.xseries1.1)=0.8327
.nodeset v(xdut.xtrim.xseries2.1)=0.8327
.nodeset v(xdut.xtrim.xseries3.1)=0.8327
.nodeset v(xdut.xtrim.xseries4.1)=0.8327
