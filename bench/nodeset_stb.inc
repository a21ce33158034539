* GENERATED FILE: written by bench/nodeset_guess.py from bench/oplist.sp (make nodeset); do not edit.
* Operating-point guess for every node of that deck's circuit, from the nominal typical
* operating point at 27 C. Regenerate after any change of the netlist's nodes.
.nodeset v(dvdd)=1.2000
.nodeset v(fa)=1.6777
.nodeset v(fb)=1.6776
.nodeset v(ga)=0.9908
.nodeset v(gb)=0.9904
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
.nodeset v(xbias.dfa)=2.5590
.nodeset v(xbias.dfb)=2.5590
.nodeset v(xbias.dga)=2.5450
.nodeset v(xbias.dgb)=2.5450
.nodeset v(xbias.dn)=2.5447
.nodeset v(xbias.er)=0.8590
.nodeset v(xbias.ncgs)=0.1962
.nodeset v(xbias.nfixs)=0.1975
.nodeset v(xbias.nref)=1.3070
.nodeset v(xbias.nrg)=1.1751
.nodeset v(xbias.nrgs)=0.1963
.nodeset v(xbias.nrss)=0.2044
.nodeset v(xbias.nsrs)=0.1797
.nodeset v(xbias.nsvs)=0.1722
.nodeset v(xbias.scg)=2.9091
.nodeset v(xbias.sfa)=2.9091
.nodeset v(xbias.sfb)=2.9091
.nodeset v(xbias.sga)=2.9105
.nodeset v(xbias.sgb)=2.9105
.nodeset v(xbias.sm)=2.9094
.nodeset v(xbias.smr)=2.9108
.nodeset v(xbias.sn)=2.9105
.nodeset v(xbias.snref)=0.1962
.nodeset v(xbias.sprg)=2.9089
.nodeset v(xbias.spun)=2.9090
.nodeset v(xbias.ssr)=2.9075
.nodeset v(xbias.sst)=1.7741
.nodeset v(xbias.sst2)=2.9095
.nodeset v(xbias.sv)=0.9300
.nodeset v(xbias.svbn)=2.9108
.nodeset v(xbias.svf)=0.9300
.nodeset v(xbias.tail_r)=0.8326
.nodeset v(xbias.ts)=0.8327
.nodeset v(xbias.vbnm)=1.0535
.nodeset v(xbias.vcp)=1.2913
.nodeset v(xbias.vgr)=1.6912
.nodeset v(xbias.vmid)=0.8247
.nodeset v(xbias.vrest)=0.9469
.nodeset v(xbias.xccg.1)=1.2913
.nodeset v(xbias.xcgr.1)=1.6912
.nodeset v(xbias.xcref.1)=1.6884
.nodeset v(xbias.xcrest.1)=0.9469
.nodeset v(xbias.xcsf.1)=0.9300
.nodeset v(xbias.xcsv.1)=0.9300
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
.nodeset v(xloop.efad)=0.2014
.nodeset v(xloop.efao)=0.2001
.nodeset v(xloop.efbd)=0.2011
.nodeset v(xloop.efbo)=0.1998
.nodeset v(xloop.efbo2)=0.2010
.nodeset v(xloop.esad)=0.3275
.nodeset v(xloop.esao1)=0.3275
.nodeset v(xloop.esao2)=0.3274
.nodeset v(xloop.esbd)=0.3277
.nodeset v(xloop.esbo1)=0.3276
.nodeset v(xloop.esbsh)=0.3694
.nodeset v(xloop.essh)=0.3692
.nodeset v(xloop.fxa)=0.9895
.nodeset v(xloop.fxb)=0.9892
.nodeset v(xloop.net_3_85_n18_63)=0.0000
.nodeset v(xloop.net_3_85_n26_49)=0.0000
.nodeset v(xloop.net_11_05_n18_63)=0.0000
.nodeset v(xloop.net_11_05_n26_49)=0.0000
.nodeset v(xloop.net_15_45_n19_03)=0.0000
.nodeset v(xloop.net_15_45_n19_46)=0.2955
.nodeset v(xloop.net_16_85_n7_43)=0.2216
.nodeset v(xloop.net_16_85_n19_03)=0.0000
.nodeset v(xloop.net_18_25_n19_03)=0.0000
.nodeset v(xloop.net_18_25_n19_46)=0.1477
.nodeset v(xloop.net_18_25_n26_49)=0.0000
.nodeset v(xloop.net_19_65_n7_43)=0.0739
.nodeset v(xloop.net_19_65_n19_03)=0.0000
.nodeset v(xloop.net_21_05_n19_03)=0.0000
.nodeset v(xloop.net_25_45_n18_63)=0.0000
.nodeset v(xloop.net_25_45_n26_49)=0.0000
.nodeset v(xloop.net_31_75_n22_69)=0.9902
.nodeset v(xloop.net_31_75_n26_49)=0.0000
.nodeset v(xloop.net_32_65_n18_63)=0.0000
.nodeset v(xloop.net_33_15_n26_49)=0.0000
.nodeset v(xloop.net_33_15_n26_92)=0.9899
.nodeset v(xloop.net_34_55_n22_69)=0.9897
.nodeset v(xloop.net_34_55_n26_49)=0.0000
.nodeset v(xloop.net_35_95_n26_49)=0.0000
.nodeset v(xloop.net_35_95_n26_92)=0.9894
.nodeset v(xloop.net_37_35_n26_49)=0.0000
.nodeset v(xloop.net_38_75_n15_43)=0.0000
.nodeset v(xloop.net_38_75_n15_86)=1.3895
.nodeset v(xloop.net_40_15_n15_43)=0.0000
.nodeset v(xloop.net_n4_35_n18_63)=0.0000
.nodeset v(xloop.net_n4_35_n26_49)=0.0000
.nodeset v(xloop.net_n11_55_n18_63)=0.0000
.nodeset v(xloop.net_n11_55_n26_49)=0.0000
.nodeset v(xloop.net_n15_95_n19_03)=0.0000
.nodeset v(xloop.net_n17_35_n19_03)=0.0000
.nodeset v(xloop.net_n17_35_n19_46)=0.2953
.nodeset v(xloop.net_n18_75_n7_43)=0.2215
.nodeset v(xloop.net_n18_75_n19_03)=0.0000
.nodeset v(xloop.net_n18_75_n26_49)=0.0000
.nodeset v(xloop.net_n20_15_n19_03)=0.0000
.nodeset v(xloop.net_n20_15_n19_46)=0.1477
.nodeset v(xloop.net_n21_55_n7_43)=0.0738
.nodeset v(xloop.net_n21_55_n19_03)=0.0000
.nodeset v(xloop.net_n25_95_n18_63)=0.0000
.nodeset v(xloop.net_n25_95_n26_49)=0.0000
.nodeset v(xloop.net_n32_25_n26_49)=0.0000
.nodeset v(xloop.net_n33_15_n18_63)=0.0000
.nodeset v(xloop.net_n33_65_n22_69)=0.9905
.nodeset v(xloop.net_n33_65_n26_49)=0.0000
.nodeset v(xloop.net_n35_05_n26_49)=0.0000
.nodeset v(xloop.net_n35_05_n26_92)=0.9903
.nodeset v(xloop.net_n36_45_n22_69)=0.9900
.nodeset v(xloop.net_n36_45_n26_49)=0.0000
.nodeset v(xloop.net_n37_85_n26_49)=0.0000
.nodeset v(xloop.net_n37_85_n26_92)=0.9898
.nodeset v(xloop.net_n39_25_n15_43)=0.0000
.nodeset v(xloop.net_n40_65_n15_43)=0.0000
.nodeset v(xloop.net_n40_65_n15_86)=1.3894
.nodeset v(xloop.sa)=1.1012
.nodeset v(xloop.sb)=1.1013
.nodeset v(xloop.x0.dt)=0.0000
.nodeset v(xloop.x1.dt)=0.0000
.nodeset v(xloop.x2.dt)=0.0000
.nodeset v(xloop.x3.dt)=0.0000
.nodeset v(xloop.x4.dt)=0.0000
.nodeset v(xloop.x5.dt)=0.0000
.nodeset v(xloop.x6.1)=0.9904
.nodeset v(xloop.x7.dt)=0.0000
.nodeset v(xloop.x8.dt)=0.0000
.nodeset v(xloop.x9.dt)=0.0000
.nodeset v(xloop.x10.dt)=0.0000
.nodeset v(xloop.x11.dt)=0.0000
.nodeset v(xloop.x12.dt)=0.0000
.nodeset v(xloop.x13.1)=0.9908
.nodeset v(xloop.x14.dt)=0.0000
.nodeset v(xloop.x15.1)=0.2001
.nodeset v(xloop.x16.dt)=0.0000
.nodeset v(xloop.x17.dt)=0.0000
.nodeset v(xloop.x18.dt)=0.0000
.nodeset v(xloop.x19.dt)=0.0000
.nodeset v(xloop.x20.1)=0.2010
.nodeset v(xloop.x21.dt)=0.0000
.nodeset v(xloop.x22.dt)=0.0000
.nodeset v(xloop.x23.1)=0.3694
.nodeset v(xloop.x24.dt)=0.0000
.nodeset v(xloop.x25.dt)=0.0000
.nodeset v(xloop.x26.dt)=0.0000
.nodeset v(xloop.x27.dt)=0.0000
.nodeset v(xloop.x28.dt)=0.0000
.nodeset v(xloop.x29.1)=0.2014
.nodeset v(xloop.x30.dt)=0.0000
.nodeset v(xloop.x31.dt)=0.0000
.nodeset v(xloop.x32.1)=1.6776
.nodeset v(xloop.x33.1)=0.3276
.nodeset v(xloop.x34.dt)=0.0000
.nodeset v(xloop.x35.1)=0.2011
.nodeset v(xloop.x36.dt)=0.0000
.nodeset v(xloop.x37.dt)=0.0000
.nodeset v(xloop.x38.dt)=0.0000
.nodeset v(xloop.x39.dt)=0.0000
.nodeset v(xloop.x40.dt)=0.0000
.nodeset v(xloop.x41.dt)=0.0000
.nodeset v(xloop.x42.1)=0.3692
.nodeset v(xloop.x43.1)=0.1998
.nodeset v(xloop.x44.1)=0.3275
.nodeset v(xloop.x45.1)=0.3277
.nodeset v(xloop.x46.dt)=0.0000
.nodeset v(xloop.x47.dt)=0.0000
.nodeset v(xloop.x48.dt)=0.0000
.nodeset v(xloop.x49.dt)=0.0000
.nodeset v(xloop.x50.1)=0.3274
.nodeset v(xloop.x51.dt)=0.0000
.nodeset v(xloop.x52.dt)=0.0000
.nodeset v(xloop.x53.1)=1.6777
.nodeset v(xloop.x54.1)=0.3275
.nodeset v(xloop.x55.dt)=0.0000
.nodeset v(xloop.x59.s1)=0.0000
.nodeset v(xloop.x59.t)=0.0000
.nodeset v(xloop.x60.s1)=0.0000
.nodeset v(xloop.x60.t)=0.0000
.nodeset v(xloop.x61.s1)=0.0000
.nodeset v(xloop.x61.t)=0.0000
.nodeset v(xloop.x62.s1)=0.0000
.nodeset v(xloop.x62.t)=0.0000
.nodeset v(xloop.x63.s1)=0.0000
.nodeset v(xloop.x63.t)=0.0000
.nodeset v(xloop.x64.s1)=0.0000
.nodeset v(xloop.x64.t)=0.0000
.nodeset v(xloop.xfad.s1)=0.0000
.nodeset v(xloop.xfad.t)=0.8719
.nodeset v(xloop.xfao.s1)=0.0000
.nodeset v(xloop.xfao.t)=0.6946
.nodeset v(xloop.xfbd.s1)=0.0000
.nodeset v(xloop.xfbd.t)=0.8705
.nodeset v(xloop.xfbo.s1)=0.0000
.nodeset v(xloop.xfbo.t)=0.6938
.nodeset v(xloop.xfbo2.s1)=0.0000
.nodeset v(xloop.xfbo2.t)=0.8229
.nodeset v(xloop.xsad.s1)=0.0000
.nodeset v(xloop.xsad.t)=0.4936
.nodeset v(xloop.xsao1.s1)=0.0000
.nodeset v(xloop.xsao1.t)=0.4232
.nodeset v(xloop.xsao2.s1)=0.0000
.nodeset v(xloop.xsao2.t)=0.3955
.nodeset v(xloop.xsash.s1)=0.0000
.nodeset v(xloop.xsash.t)=0.1017
.nodeset v(xloop.xsbd.s1)=0.0000
.nodeset v(xloop.xsbd.t)=0.4939
.nodeset v(xloop.xsbo1.s1)=0.0000
.nodeset v(xloop.xsbo1.t)=0.4231
.nodeset v(xloop.xsbsh.s1)=0.0000
.nodeset v(xloop.xsbsh.t)=0.1018
.nodeset v(xpair.ea)=0.8602
.nodeset v(xpair.eb)=0.8602
.nodeset v(xpair.net_0_85_n14_45)=0.0000
.nodeset v(xpair.net_3_05_n14_45)=0.0000
.nodeset v(xpair.net_5_25_n14_45)=0.0000
.nodeset v(xpair.net_n1_35_n14_8)=0.8464
.nodeset v(xpair.net_n1_35_n14_45)=0.0000
.nodeset v(xpair.net_n3_55_n14_8)=0.8464
.nodeset v(xpair.net_n3_55_n14_45)=0.0000
.nodeset v(xpair.net_n5_75_n14_45)=0.0000
.nodeset v(xpair.x0.1)=1.6493
.nodeset v(xpair.x1.dt)=0.0000
.nodeset v(xpair.x2.dt)=0.0000
.nodeset v(xpair.x3.dt)=0.0000
.nodeset v(xpair.x4.1)=1.6493
.nodeset v(xpair.x5.dt)=0.0000
.nodeset v(xpair.x6.dt)=0.0000
.nodeset v(xpair.x7.dt)=0.0000
.nodeset v(xpair.x10.s1)=0.0000
.nodeset v(xpair.x10.t)=0.0000
.nodeset v(xpair.x11.s1)=0.0000
.nodeset v(xpair.x11.t)=0.0000
.nodeset v(xpair.xq1a.s1)=0.0000
.nodeset v(xpair.xq1a.t)=0.8954
.nodeset v(xpair.xq1b.s1)=0.0000
.nodeset v(xpair.xq1b.t)=0.8956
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
.nodeset v(xtrim.net_1_48_n10_54)=0.0000
.nodeset v(xtrim.net_1_49_n15_82)=0.0000
.nodeset v(xtrim.x0)=0.0000
.nodeset v(xtrim.x1)=0.0000
.nodeset v(xtrim.x1.1)=0.8327
.nodeset v(xtrim.x2)=0.8327
.nodeset v(xtrim.x2.dt)=0.0000
.nodeset v(xtrim.x3)=0.8327
.nodeset v(xtrim.x4)=0.0000
.nodeset v(xtrim.x6.1)=3.3000
.nodeset v(xtrim.x10.dt)=0.0000
.nodeset v(xtrim.x15.1)=0.8327
.nodeset v(xtrim.x17.1)=0.0000
.nodeset v(xtrim.x19.1)=0.0000
.nodeset v(xtrim.x24.1)=0.8327
.nodeset v(xtrim.x26.1)=0.8327
.nodeset v(xtrim.x27.1)=3.3000
.nodeset v(xtrim.x29.1)=0.0000
.nodeset v(xtrim.x31.1)=0.8327
