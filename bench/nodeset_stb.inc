* GENERATED FILE: written by bench/nodeset_guess.py from bench/oplist.sp (make nodeset); do not edit.
* Operating-point guess for every node of that deck's circuit, from the nominal typical
* operating point at 27 C. Regenerate after any change of the netlist's nodes.
.nodeset v(dvdd)=1.2000
.nodeset v(fa)=1.6280
.nodeset v(fb)=1.6277
.nodeset v(ga)=0.9976
.nodeset v(gb)=0.9973
.nodeset v(in)=1.6493
.nodeset v(iref)=1.6884
.nodeset v(n1)=0.9473
.nodeset v(out)=1.6505
.nodeset v(out_drv)=1.6505
.nodeset v(src)=0.0000
.nodeset v(tail)=0.8327
.nodeset v(tail_drv)=0.8327
.nodeset v(trim0)=0.0000
.nodeset v(trim1)=0.0000
.nodeset v(trim2)=0.0000
.nodeset v(trim3)=0.0000
.nodeset v(trim4)=1.2000
.nodeset v(tsrc0)=0.0000
.nodeset v(tsrc1)=0.0000
.nodeset v(tsrc2)=0.0000
.nodeset v(tsrc3)=0.0000
.nodeset v(tsrc4)=1.2000
.nodeset v(vbn)=2.3690
.nodeset v(vbp)=1.6884
.nodeset v(vcm)=1.6493
.nodeset v(vdd)=3.3000
.nodeset v(xbias.cr)=1.2569
.nodeset v(xbias.da)=0.9169
.nodeset v(xbias.dfa)=2.5587
.nodeset v(xbias.dfb)=2.5587
.nodeset v(xbias.dga)=2.5453
.nodeset v(xbias.dgb)=2.5453
.nodeset v(xbias.dn)=2.5450
.nodeset v(xbias.er)=0.8590
.nodeset v(xbias.ncgs)=0.1962
.nodeset v(xbias.nfixs)=0.1975
.nodeset v(xbias.nref)=1.3070
.nodeset v(xbias.nrg)=1.1751
.nodeset v(xbias.nrgs)=0.1963
.nodeset v(xbias.nrss)=0.2044
.nodeset v(xbias.nsrs)=0.1797
.nodeset v(xbias.nsvs)=0.1765
.nodeset v(xbias.scg)=2.9091
.nodeset v(xbias.sfa)=2.9091
.nodeset v(xbias.sfb)=2.9091
.nodeset v(xbias.sga)=2.9097
.nodeset v(xbias.sgb)=2.9097
.nodeset v(xbias.sm)=2.9094
.nodeset v(xbias.smr)=2.9100
.nodeset v(xbias.sn)=2.9097
.nodeset v(xbias.snref)=0.1962
.nodeset v(xbias.sprg)=2.9089
.nodeset v(xbias.spun)=2.9090
.nodeset v(xbias.ssr)=2.9075
.nodeset v(xbias.sst)=1.7741
.nodeset v(xbias.sst2)=2.9095
.nodeset v(xbias.sv)=0.9376
.nodeset v(xbias.svbn)=2.9108
.nodeset v(xbias.svf)=0.9376
.nodeset v(xbias.tail_r)=0.8326
.nodeset v(xbias.ts)=0.8327
.nodeset v(xbias.vbnm)=1.0535
.nodeset v(xbias.vcp)=1.2913
.nodeset v(xbias.vgr)=1.6895
.nodeset v(xbias.vmid)=0.8247
.nodeset v(xbias.vrest)=0.9469
.nodeset v(xbias.xccg.1)=1.2913
.nodeset v(xbias.xcgr.1)=1.6895
.nodeset v(xbias.xcref.1)=1.6884
.nodeset v(xbias.xcrest.1)=0.9469
.nodeset v(xbias.xcsf.1)=0.9376
.nodeset v(xbias.xcsv.1)=0.9376
.nodeset v(xbias.xcts.1)=0.8327
.nodeset v(xbias.xcvbn.1)=2.3690
.nodeset v(xbias.xcvcm.1)=1.6493
.nodeset v(xbias.xqr.s1)=0.0000
.nodeset v(xbias.xqr.t)=0.4467
.nodeset v(xbias.xqv1.s1)=0.0000
.nodeset v(xbias.xqv1.t)=2.7602
.nodeset v(xbias.xqv2.s1)=0.0000
.nodeset v(xbias.xqv2.t)=2.7602
.nodeset v(xbias.xrcg.dt)=0.0000
.nodeset v(xbias.xrer.dt)=0.0000
.nodeset v(xbias.xrm.dt)=0.0000
.nodeset v(xbias.xrmr.dt)=0.0000
.nodeset v(xbias.xrncg.dt)=0.0000
.nodeset v(xbias.xrnfix.dt)=0.0000
.nodeset v(xbias.xrnref.dt)=0.0000
.nodeset v(xbias.xrnrg.dt)=0.0000
.nodeset v(xbias.xrnrs.dt)=0.0000
.nodeset v(xbias.xrnsr.dt)=0.0000
.nodeset v(xbias.xrnsv.dt)=0.0000
.nodeset v(xbias.xrprg.dt)=0.0000
.nodeset v(xbias.xrpun.dt)=0.0000
.nodeset v(xbias.xrsf.dt)=0.0000
.nodeset v(xbias.xrsfa.dt)=0.0000
.nodeset v(xbias.xrsfb.dt)=0.0000
.nodeset v(xbias.xrsga.dt)=0.0000
.nodeset v(xbias.xrsgb.dt)=0.0000
.nodeset v(xbias.xrsn.dt)=0.0000
.nodeset v(xbias.xrsr.dt)=0.0000
.nodeset v(xbias.xrst.dt)=0.0000
.nodeset v(xbias.xrsvbn.dt)=0.0000
.nodeset v(xbias.xrts.dt)=0.0000
.nodeset v(xbias.xrv.dt)=0.0000
.nodeset v(xbias.xrvbp.dt)=0.0000
.nodeset v(xloop.efad)=0.2074
.nodeset v(xloop.efao)=0.2061
.nodeset v(xloop.efbd)=0.2071
.nodeset v(xloop.efbo)=0.2058
.nodeset v(xloop.efbo2)=0.2070
.nodeset v(xloop.esad)=0.3125
.nodeset v(xloop.esao1)=0.3125
.nodeset v(xloop.esao2)=0.3125
.nodeset v(xloop.esbd)=0.3126
.nodeset v(xloop.esbo1)=0.3126
.nodeset v(xloop.esbsh)=0.3536
.nodeset v(xloop.essh)=0.3535
.nodeset v(xloop.fxa)=0.9964
.nodeset v(xloop.fxb)=0.9961
.nodeset v(xloop.sa)=1.0849
.nodeset v(xloop.sb)=1.0849
.nodeset v(xloop.xcfad.1)=0.2074
.nodeset v(xloop.xcfao.1)=0.2061
.nodeset v(xloop.xcfbd.1)=0.2071
.nodeset v(xloop.xcfbo.1)=0.2058
.nodeset v(xloop.xcfbo2.1)=0.2070
.nodeset v(xloop.xcfxa.1)=0.9976
.nodeset v(xloop.xcfxb.1)=0.9973
.nodeset v(xloop.xclsa.1)=1.6280
.nodeset v(xloop.xclsb.1)=1.6277
.nodeset v(xloop.xcsad.1)=0.3125
.nodeset v(xloop.xcsao1.1)=0.3125
.nodeset v(xloop.xcsao2.1)=0.3125
.nodeset v(xloop.xcsash.1)=0.3535
.nodeset v(xloop.xcsbd.1)=0.3126
.nodeset v(xloop.xcsbo1.1)=0.3126
.nodeset v(xloop.xcsbsh.1)=0.3536
.nodeset v(xloop.xfad.s1)=0.0000
.nodeset v(xloop.xfad.t)=0.8987
.nodeset v(xloop.xfao.s1)=0.0000
.nodeset v(xloop.xfao.t)=0.7086
.nodeset v(xloop.xfbd.s1)=0.0000
.nodeset v(xloop.xfbd.t)=0.8975
.nodeset v(xloop.xfbo.s1)=0.0000
.nodeset v(xloop.xfbo.t)=0.7079
.nodeset v(xloop.xfbo2.s1)=0.0000
.nodeset v(xloop.xfbo2.t)=0.8406
.nodeset v(xloop.xrfad.dt)=0.0000
.nodeset v(xloop.xrfao.dt)=0.0000
.nodeset v(xloop.xrfbd.dt)=0.0000
.nodeset v(xloop.xrfbo.dt)=0.0000
.nodeset v(xloop.xrfbo2.dt)=0.0000
.nodeset v(xloop.xrfxa.dt)=0.0000
.nodeset v(xloop.xrfxb.dt)=0.0000
.nodeset v(xloop.xrlsa.dt)=0.0000
.nodeset v(xloop.xrlsb.dt)=0.0000
.nodeset v(xloop.xrsad.dt)=0.0000
.nodeset v(xloop.xrsao1.dt)=0.0000
.nodeset v(xloop.xrsao2.dt)=0.0000
.nodeset v(xloop.xrsash.dt)=0.0000
.nodeset v(xloop.xrsbd.dt)=0.0000
.nodeset v(xloop.xrsbo1.dt)=0.0000
.nodeset v(xloop.xrsbsh.dt)=0.0000
.nodeset v(xloop.xsad.s1)=0.0000
.nodeset v(xloop.xsad.t)=0.4702
.nodeset v(xloop.xsao1.s1)=0.0000
.nodeset v(xloop.xsao1.t)=0.4171
.nodeset v(xloop.xsao2.s1)=0.0000
.nodeset v(xloop.xsao2.t)=0.3865
.nodeset v(xloop.xsash.s1)=0.0000
.nodeset v(xloop.xsash.t)=0.0992
.nodeset v(xloop.xsbd.s1)=0.0000
.nodeset v(xloop.xsbd.t)=0.4704
.nodeset v(xloop.xsbo1.s1)=0.0000
.nodeset v(xloop.xsbo1.t)=0.4170
.nodeset v(xloop.xsbsh.s1)=0.0000
.nodeset v(xloop.xsbsh.t)=0.0992
.nodeset v(xpair.ea)=0.8593
.nodeset v(xpair.eb)=0.8593
.nodeset v(xpair.xcbal.1)=1.6493
.nodeset v(xpair.xcnull.1)=1.6493
.nodeset v(xpair.xq1a.s1)=0.0000
.nodeset v(xpair.xq1a.t)=0.8672
.nodeset v(xpair.xq1b.s1)=0.0000
.nodeset v(xpair.xq1b.t)=0.8673
.nodeset v(xpair.xrea.dt)=0.0000
.nodeset v(xpair.xreb.dt)=0.0000
.nodeset v(xrf.xcf.1)=1.6493
.nodeset v(xrf.xrf.dt)=0.0000
.nodeset v(xstage2.b2)=0.9464
.nodeset v(xstage2.c2)=1.1470
.nodeset v(xstage2.cz)=0.9464
.nodeset v(xstage2.e2)=0.1410
.nodeset v(xstage2.mid)=0.9468
.nodeset v(xstage2.sload)=3.0762
.nodeset v(xstage2.xcb2.1)=0.9464
.nodeset v(xstage2.xcc.1)=1.6505
.nodeset v(xstage2.xcmid.1)=0.9468
.nodeset v(xstage2.xcn1.1)=0.9473
.nodeset v(xstage2.xq2.s1)=0.0000
.nodeset v(xstage2.xq2.t)=2.0508
.nodeset v(xstage2.xre2.dt)=0.0000
.nodeset v(xstage2.xrl1.dt)=0.0000
.nodeset v(xstage2.xrl2.dt)=0.0000
.nodeset v(xstage2.xrload.dt)=0.0000
.nodeset v(xstage2.xrz.dt)=0.0000
.nodeset v(xtrim.gate2)=0.0000
.nodeset v(xtrim.gate3)=0.0000
.nodeset v(xtrim.gate4)=3.3000
.nodeset v(xtrim.gateb2)=3.3000
.nodeset v(xtrim.gateb3)=3.3000
.nodeset v(xtrim.gateb4)=0.0000
.nodeset v(xtrim.x0)=0.0000
.nodeset v(xtrim.x1)=0.0000
.nodeset v(xtrim.x2)=0.8327
.nodeset v(xtrim.x3)=0.8327
.nodeset v(xtrim.x4)=0.0000
.nodeset v(xtrim.xdecouple2.1)=3.3000
.nodeset v(xtrim.xdecouple3.1)=3.3000
.nodeset v(xtrim.xdecouple4.1)=0.0000
.nodeset v(xtrim.xhold0.dt)=0.0000
.nodeset v(xtrim.xhold1.dt)=0.0000
.nodeset v(xtrim.xseries0.1)=0.8327
.nodeset v(xtrim.xseries1.1)=0.8327
.nodeset v(xtrim.xseries2.1)=0.8327
.nodeset v(xtrim.xseries3.1)=0.8327
.nodeset v(xtrim.xseries4.1)=0.8327
