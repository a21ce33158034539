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
.nodeset v(xdut.fa)=1.6777
.nodeset v(xdut.fb)=1.6776
.nodeset v(xdut.ga)=0.9908
.nodeset v(xdut.gb)=0.9904
.nodeset v(xdut.n1)=0.9473
.nodeset v(xdut.tail)=0.8327
.nodeset v(xdut.vbn)=2.3690
.nodeset v(xdut.vbp)=1.6884
.nodeset v(xdut.vcm)=1.6493
.nodeset v(xdut.xbias.cr)=1.2569
.nodeset v(xdut.xbias.da)=0.9169
.nodeset v(xdut.xbias.dfa)=2.5590
.nodeset v(xdut.xbias.dfb)=2.5590
.nodeset v(xdut.xbias.dga)=2.5450
.nodeset v(xdut.xbias.dgb)=2.5450
.nodeset v(xdut.xbias.dn)=2.5447
.nodeset v(xdut.xbias.er)=0.8590
.nodeset v(xdut.xbias.ncgs)=0.1962
.nodeset v(xdut.xbias.nfixs)=0.1975
.nodeset v(xdut.xbias.nref)=1.3070
.nodeset v(xdut.xbias.nrg)=1.1751
.nodeset v(xdut.xbias.nrgs)=0.1963
.nodeset v(xdut.xbias.nrss)=0.2044
.nodeset v(xdut.xbias.nsrs)=0.1797
.nodeset v(xdut.xbias.nsvs)=0.1722
.nodeset v(xdut.xbias.scg)=2.9091
.nodeset v(xdut.xbias.sfa)=2.9091
.nodeset v(xdut.xbias.sfb)=2.9091
.nodeset v(xdut.xbias.sga)=2.9105
.nodeset v(xdut.xbias.sgb)=2.9105
.nodeset v(xdut.xbias.sm)=2.9094
.nodeset v(xdut.xbias.smr)=2.9108
.nodeset v(xdut.xbias.sn)=2.9105
.nodeset v(xdut.xbias.snref)=0.1962
.nodeset v(xdut.xbias.sprg)=2.9089
.nodeset v(xdut.xbias.spun)=2.9090
.nodeset v(xdut.xbias.ssr)=2.9075
.nodeset v(xdut.xbias.sst)=1.7741
.nodeset v(xdut.xbias.sst2)=2.9095
.nodeset v(xdut.xbias.sv)=0.9300
.nodeset v(xdut.xbias.svbn)=2.9108
.nodeset v(xdut.xbias.svf)=0.9300
.nodeset v(xdut.xbias.tail_r)=0.8326
.nodeset v(xdut.xbias.ts)=0.8327
.nodeset v(xdut.xbias.vbnm)=1.0535
.nodeset v(xdut.xbias.vcp)=1.2913
.nodeset v(xdut.xbias.vgr)=1.6912
.nodeset v(xdut.xbias.vmid)=0.8247
.nodeset v(xdut.xbias.vrest)=0.9469
.nodeset v(xdut.xbias.xccg.1)=1.2913
.nodeset v(xdut.xbias.xcgr.1)=1.6912
.nodeset v(xdut.xbias.xcref.1)=1.6884
.nodeset v(xdut.xbias.xcrest.1)=0.9469
.nodeset v(xdut.xbias.xcsf.1)=0.9300
.nodeset v(xdut.xbias.xcsv.1)=0.9300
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
.nodeset v(xdut.xloop.efad)=0.2014
.nodeset v(xdut.xloop.efao)=0.2001
.nodeset v(xdut.xloop.efbd)=0.2011
.nodeset v(xdut.xloop.efbo)=0.1998
.nodeset v(xdut.xloop.efbo2)=0.2010
.nodeset v(xdut.xloop.esad)=0.3275
.nodeset v(xdut.xloop.esao1)=0.3275
.nodeset v(xdut.xloop.esao2)=0.3274
.nodeset v(xdut.xloop.esbd)=0.3277
.nodeset v(xdut.xloop.esbo1)=0.3276
.nodeset v(xdut.xloop.esbsh)=0.3694
.nodeset v(xdut.xloop.essh)=0.3692
.nodeset v(xdut.xloop.fxa)=0.9895
.nodeset v(xdut.xloop.fxb)=0.9892
.nodeset v(xdut.xloop.net_3_85_n18_63)=0.0000
.nodeset v(xdut.xloop.net_3_85_n26_49)=0.0000
.nodeset v(xdut.xloop.net_11_05_n18_63)=0.0000
.nodeset v(xdut.xloop.net_11_05_n26_49)=0.0000
.nodeset v(xdut.xloop.net_15_45_n19_03)=0.0000
.nodeset v(xdut.xloop.net_15_45_n19_46)=0.2955
.nodeset v(xdut.xloop.net_16_85_n7_43)=0.2216
.nodeset v(xdut.xloop.net_16_85_n19_03)=0.0000
.nodeset v(xdut.xloop.net_18_25_n19_03)=0.0000
.nodeset v(xdut.xloop.net_18_25_n19_46)=0.1477
.nodeset v(xdut.xloop.net_18_25_n26_49)=0.0000
.nodeset v(xdut.xloop.net_19_65_n7_43)=0.0739
.nodeset v(xdut.xloop.net_19_65_n19_03)=0.0000
.nodeset v(xdut.xloop.net_21_05_n19_03)=0.0000
.nodeset v(xdut.xloop.net_25_45_n18_63)=0.0000
.nodeset v(xdut.xloop.net_25_45_n26_49)=0.0000
.nodeset v(xdut.xloop.net_31_75_n22_69)=0.9902
.nodeset v(xdut.xloop.net_31_75_n26_49)=0.0000
.nodeset v(xdut.xloop.net_32_65_n18_63)=0.0000
.nodeset v(xdut.xloop.net_33_15_n26_49)=0.0000
.nodeset v(xdut.xloop.net_33_15_n26_92)=0.9899
.nodeset v(xdut.xloop.net_34_55_n22_69)=0.9897
.nodeset v(xdut.xloop.net_34_55_n26_49)=0.0000
.nodeset v(xdut.xloop.net_35_95_n26_49)=0.0000
.nodeset v(xdut.xloop.net_35_95_n26_92)=0.9894
.nodeset v(xdut.xloop.net_37_35_n26_49)=0.0000
.nodeset v(xdut.xloop.net_38_75_n15_43)=0.0000
.nodeset v(xdut.xloop.net_38_75_n15_86)=1.3895
.nodeset v(xdut.xloop.net_40_15_n15_43)=0.0000
.nodeset v(xdut.xloop.net_n4_35_n18_63)=0.0000
.nodeset v(xdut.xloop.net_n4_35_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n11_55_n18_63)=0.0000
.nodeset v(xdut.xloop.net_n11_55_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n15_95_n19_03)=0.0000
.nodeset v(xdut.xloop.net_n17_35_n19_03)=0.0000
.nodeset v(xdut.xloop.net_n17_35_n19_46)=0.2953
.nodeset v(xdut.xloop.net_n18_75_n7_43)=0.2215
.nodeset v(xdut.xloop.net_n18_75_n19_03)=0.0000
.nodeset v(xdut.xloop.net_n18_75_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n20_15_n19_03)=0.0000
.nodeset v(xdut.xloop.net_n20_15_n19_46)=0.1477
.nodeset v(xdut.xloop.net_n21_55_n7_43)=0.0738
.nodeset v(xdut.xloop.net_n21_55_n19_03)=0.0000
.nodeset v(xdut.xloop.net_n25_95_n18_63)=0.0000
.nodeset v(xdut.xloop.net_n25_95_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n32_25_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n33_15_n18_63)=0.0000
.nodeset v(xdut.xloop.net_n33_65_n22_69)=0.9905
.nodeset v(xdut.xloop.net_n33_65_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n35_05_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n35_05_n26_92)=0.9903
.nodeset v(xdut.xloop.net_n36_45_n22_69)=0.9900
.nodeset v(xdut.xloop.net_n36_45_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n37_85_n26_49)=0.0000
.nodeset v(xdut.xloop.net_n37_85_n26_92)=0.9898
.nodeset v(xdut.xloop.net_n39_25_n15_43)=0.0000
.nodeset v(xdut.xloop.net_n40_65_n15_43)=0.0000
.nodeset v(xdut.xloop.net_n40_65_n15_86)=1.3894
.nodeset v(xdut.xloop.sa)=1.1012
.nodeset v(xdut.xloop.sb)=1.1013
.nodeset v(xdut.xloop.x0.dt)=0.0000
.nodeset v(xdut.xloop.x1.dt)=0.0000
.nodeset v(xdut.xloop.x2.dt)=0.0000
.nodeset v(xdut.xloop.x3.dt)=0.0000
.nodeset v(xdut.xloop.x4.dt)=0.0000
.nodeset v(xdut.xloop.x5.dt)=0.0000
.nodeset v(xdut.xloop.x6.1)=0.9904
.nodeset v(xdut.xloop.x7.dt)=0.0000
.nodeset v(xdut.xloop.x8.dt)=0.0000
.nodeset v(xdut.xloop.x9.dt)=0.0000
.nodeset v(xdut.xloop.x10.dt)=0.0000
.nodeset v(xdut.xloop.x11.dt)=0.0000
.nodeset v(xdut.xloop.x12.dt)=0.0000
.nodeset v(xdut.xloop.x13.1)=0.9908
.nodeset v(xdut.xloop.x14.dt)=0.0000
.nodeset v(xdut.xloop.x15.1)=0.2001
.nodeset v(xdut.xloop.x16.dt)=0.0000
.nodeset v(xdut.xloop.x17.dt)=0.0000
.nodeset v(xdut.xloop.x18.dt)=0.0000
.nodeset v(xdut.xloop.x19.dt)=0.0000
.nodeset v(xdut.xloop.x20.1)=0.2010
.nodeset v(xdut.xloop.x21.dt)=0.0000
.nodeset v(xdut.xloop.x22.dt)=0.0000
.nodeset v(xdut.xloop.x23.1)=0.3694
.nodeset v(xdut.xloop.x24.dt)=0.0000
.nodeset v(xdut.xloop.x25.dt)=0.0000
.nodeset v(xdut.xloop.x26.dt)=0.0000
.nodeset v(xdut.xloop.x27.dt)=0.0000
.nodeset v(xdut.xloop.x28.dt)=0.0000
.nodeset v(xdut.xloop.x29.1)=0.2014
.nodeset v(xdut.xloop.x30.dt)=0.0000
.nodeset v(xdut.xloop.x31.dt)=0.0000
.nodeset v(xdut.xloop.x32.1)=1.6776
.nodeset v(xdut.xloop.x33.1)=0.3276
.nodeset v(xdut.xloop.x34.dt)=0.0000
.nodeset v(xdut.xloop.x35.1)=0.2011
.nodeset v(xdut.xloop.x36.dt)=0.0000
.nodeset v(xdut.xloop.x37.dt)=0.0000
.nodeset v(xdut.xloop.x38.dt)=0.0000
.nodeset v(xdut.xloop.x39.dt)=0.0000
.nodeset v(xdut.xloop.x40.dt)=0.0000
.nodeset v(xdut.xloop.x41.dt)=0.0000
.nodeset v(xdut.xloop.x42.1)=0.3692
.nodeset v(xdut.xloop.x43.1)=0.1998
.nodeset v(xdut.xloop.x44.1)=0.3275
.nodeset v(xdut.xloop.x45.1)=0.3277
.nodeset v(xdut.xloop.x46.dt)=0.0000
.nodeset v(xdut.xloop.x47.dt)=0.0000
.nodeset v(xdut.xloop.x48.dt)=0.0000
.nodeset v(xdut.xloop.x49.dt)=0.0000
.nodeset v(xdut.xloop.x50.1)=0.3274
.nodeset v(xdut.xloop.x51.dt)=0.0000
.nodeset v(xdut.xloop.x52.dt)=0.0000
.nodeset v(xdut.xloop.x53.1)=1.6777
.nodeset v(xdut.xloop.x54.1)=0.3275
.nodeset v(xdut.xloop.x55.dt)=0.0000
.nodeset v(xdut.xloop.x59.s1)=0.0000
.nodeset v(xdut.xloop.x59.t)=0.0000
.nodeset v(xdut.xloop.x60.s1)=0.0000
.nodeset v(xdut.xloop.x60.t)=0.0000
.nodeset v(xdut.xloop.x61.s1)=0.0000
.nodeset v(xdut.xloop.x61.t)=0.0000
.nodeset v(xdut.xloop.x62.s1)=0.0000
.nodeset v(xdut.xloop.x62.t)=0.0000
.nodeset v(xdut.xloop.x63.s1)=0.0000
.nodeset v(xdut.xloop.x63.t)=0.0000
.nodeset v(xdut.xloop.x64.s1)=0.0000
.nodeset v(xdut.xloop.x64.t)=0.0000
.nodeset v(xdut.xloop.xfad.s1)=0.0000
.nodeset v(xdut.xloop.xfad.t)=0.8719
.nodeset v(xdut.xloop.xfao.s1)=0.0000
.nodeset v(xdut.xloop.xfao.t)=0.6946
.nodeset v(xdut.xloop.xfbd.s1)=0.0000
.nodeset v(xdut.xloop.xfbd.t)=0.8705
.nodeset v(xdut.xloop.xfbo.s1)=0.0000
.nodeset v(xdut.xloop.xfbo.t)=0.6938
.nodeset v(xdut.xloop.xfbo2.s1)=0.0000
.nodeset v(xdut.xloop.xfbo2.t)=0.8229
.nodeset v(xdut.xloop.xsad.s1)=0.0000
.nodeset v(xdut.xloop.xsad.t)=0.4936
.nodeset v(xdut.xloop.xsao1.s1)=0.0000
.nodeset v(xdut.xloop.xsao1.t)=0.4232
.nodeset v(xdut.xloop.xsao2.s1)=0.0000
.nodeset v(xdut.xloop.xsao2.t)=0.3955
.nodeset v(xdut.xloop.xsash.s1)=0.0000
.nodeset v(xdut.xloop.xsash.t)=0.1017
.nodeset v(xdut.xloop.xsbd.s1)=0.0000
.nodeset v(xdut.xloop.xsbd.t)=0.4939
.nodeset v(xdut.xloop.xsbo1.s1)=0.0000
.nodeset v(xdut.xloop.xsbo1.t)=0.4231
.nodeset v(xdut.xloop.xsbsh.s1)=0.0000
.nodeset v(xdut.xloop.xsbsh.t)=0.1018
.nodeset v(xdut.xpair.ea)=0.8602
.nodeset v(xdut.xpair.eb)=0.8602
.nodeset v(xdut.xpair.net_0_85_n14_45)=0.0000
.nodeset v(xdut.xpair.net_3_05_n14_45)=0.0000
.nodeset v(xdut.xpair.net_5_25_n14_45)=0.0000
.nodeset v(xdut.xpair.net_n1_35_n14_8)=0.8464
.nodeset v(xdut.xpair.net_n1_35_n14_45)=0.0000
.nodeset v(xdut.xpair.net_n3_55_n14_8)=0.8464
.nodeset v(xdut.xpair.net_n3_55_n14_45)=0.0000
.nodeset v(xdut.xpair.net_n5_75_n14_45)=0.0000
.nodeset v(xdut.xpair.x0.1)=1.6493
.nodeset v(xdut.xpair.x1.dt)=0.0000
.nodeset v(xdut.xpair.x2.dt)=0.0000
.nodeset v(xdut.xpair.x3.dt)=0.0000
.nodeset v(xdut.xpair.x4.1)=1.6493
.nodeset v(xdut.xpair.x5.dt)=0.0000
.nodeset v(xdut.xpair.x6.dt)=0.0000
.nodeset v(xdut.xpair.x7.dt)=0.0000
.nodeset v(xdut.xpair.x10.s1)=0.0000
.nodeset v(xdut.xpair.x10.t)=0.0000
.nodeset v(xdut.xpair.x11.s1)=0.0000
.nodeset v(xdut.xpair.x11.t)=0.0000
.nodeset v(xdut.xpair.xq1a.s1)=0.0000
.nodeset v(xdut.xpair.xq1a.t)=0.8954
.nodeset v(xdut.xpair.xq1b.s1)=0.0000
.nodeset v(xdut.xpair.xq1b.t)=0.8956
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
.nodeset v(xdut.xtrim.net_1_48_n10_54)=0.0000
.nodeset v(xdut.xtrim.net_1_49_n15_82)=0.0000
.nodeset v(xdut.xtrim.x0)=0.0000
.nodeset v(xdut.xtrim.x1)=0.0000
.nodeset v(xdut.xtrim.x1.1)=0.8327
.nodeset v(xdut.xtrim.x2)={0.8327 + bit2*(-0.8327)}
.nodeset v(xdut.xtrim.x2.dt)=0.0000
.nodeset v(xdut.xtrim.x3)={0.8327 + bit3*(-0.8327)}
.nodeset v(xdut.xtrim.x4)={0.8327 + bit4*(-0.8327)}
.nodeset v(xdut.xtrim.x6.1)={3.3000 + bit3*(-3.3000)}
.nodeset v(xdut.xtrim.x10.dt)=0.0000
.nodeset v(xdut.xtrim.x15.1)=0.8327
.nodeset v(xdut.xtrim.x17.1)=0.0000
.nodeset v(xdut.xtrim.x19.1)={3.3000 + bit4*(-3.3000)}
.nodeset v(xdut.xtrim.x24.1)=0.8327
.nodeset v(xdut.xtrim.x26.1)=0.8327
.nodeset v(xdut.xtrim.x27.1)={3.3000 + bit2*(-3.3000)}
.nodeset v(xdut.xtrim.x29.1)=0.0000
.nodeset v(xdut.xtrim.x31.1)=0.8327
