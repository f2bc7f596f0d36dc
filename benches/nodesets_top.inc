* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit.
.nodeset v(cmp)=0.0000 v(xpiesel.core_ok)={vdd-0.0001-1.00*iload} v(core_ok_lv)=1.2000 v(xpiesel.ctl_hv0)=0.0000
+ v(xpiesel.ctl_hv1)=0.0000 v(xpiesel.ctl_hv10)=0.0000 v(xpiesel.ctl_hv11)=0.0000 v(xpiesel.ctl_hv12)=0.0000
+ v(xpiesel.ctl_hv13)=0.0000 v(xpiesel.ctl_hv14)=0.0000 v(xpiesel.ctl_hv15)=0.0000 v(xpiesel.ctl_hv16)=0.0000
+ v(xpiesel.ctl_hv17)=0.0000 v(xpiesel.ctl_hv18)=0.0000 v(xpiesel.ctl_hv19)=0.0000 v(xpiesel.ctl_hv2)=0.0000
+ v(xpiesel.ctl_hv3)=0.0000 v(xpiesel.ctl_hv4)=0.0000 v(xpiesel.ctl_hv5)=0.0000 v(xpiesel.ctl_hv6)=0.0000
+ v(xpiesel.ctl_hv7)=0.0000 v(xpiesel.ctl_hv8)=0.0000 v(xpiesel.ctl_hv9)=0.0000 v(xpiesel.ctl_hvb0)={vdd-0.0001-1.00*iload}
+ v(xpiesel.ctl_hvb1)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb10)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb11)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb12)={vdd-0.0001-1.00*iload}
+ v(xpiesel.ctl_hvb13)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb14)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb15)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb16)={vdd-0.0001-1.00*iload}
+ v(xpiesel.ctl_hvb17)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb18)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb19)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb2)={vdd-0.0001-1.00*iload}
+ v(xpiesel.ctl_hvb3)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb4)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb5)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb6)={vdd-0.0001-1.00*iload}
+ v(xpiesel.ctl_hvb7)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb8)={vdd-0.0001-1.00*iload} v(xpiesel.ctl_hvb9)={vdd-0.0001-1.00*iload} v(xpiesel.decision)=0.0000
+ v(xpiesel.eaout)={vdd-1.1365-1.00*iload} v(xpiesel.fold_a)=0.9473 v(xpiesel.fold_b)=0.9455 v(xpiesel.ib_buf)=0.9155
+ v(xpiesel.ib_cmp)=0.9204 v(xpiesel.ib_ea)={vdd-1.3575-1.00*iload} v(xpiesel.in_a)=0.5463 v(xpiesel.in_b)=0.5463
+ v(xpiesel.tail)=1.5129 v(xpiesel.va)=0.5463 v(xpiesel.vb)=0.5463 v(xpiesel.vbg)=0.6005
+ v(xpiesel.vcas)={1.3225-1.00*iload} v(xpiesel.vg)={vdd-1.1365-1.00*iload} v(xpiesel.vmid)={vdd-1.1628-1.00*iload} v(vref)=0.6005
+ v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.6867-1.00*iload} v(xpiesel.xamp.lb)={vdd-0.6872-1.00*iload} v(xpiesel.xamp.nr)=1.5070
+ v(xpiesel.xamp.pl)={vdd-1.3842-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.6174-0.99*iload} v(xpiesel.xamp.ra)={vdd-0.1753-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1753-1.00*iload}
+ v(xpiesel.xamp.rc)=0.9479 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.rr)=0.4475 v(xpiesel.xamp.rv)=0.4453
+ v(xpiesel.xamp.sa)=0.4491 v(xpiesel.xamp.sb)=0.4491 v(xpiesel.xamp.vcn)={vdd-1.4741} v(xpiesel.xbank.da0)=0.9533
+ v(xpiesel.xbank.da1)=1.5129 v(xpiesel.xbank.da2)=1.5129 v(xpiesel.xbank.da3)=1.5129 v(xpiesel.xbank.da4)=1.5129
+ v(xpiesel.xbank.da5)=1.5129 v(xpiesel.xbank.da6)=1.5129 v(xpiesel.xbank.da7)=1.5129 v(xpiesel.xbank.db0)=0.9515
+ v(xpiesel.xbank.db1)=1.5129 v(xpiesel.xbank.db2)=1.5129 v(xpiesel.xbank.db3)=1.5129 v(xpiesel.xbank.db4)=1.5129
+ v(xpiesel.xbank.db5)=1.5129 v(xpiesel.xbank.db6)=1.5129 v(xpiesel.xbank.db7)=1.5129 v(xpiesel.xbuffer.xamp.fold_minus)=0.9250
+ v(xpiesel.xbuffer.xamp.fold_plus)={0.9256-1.29*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.6808-365.26*iload} v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2568-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2566-1.34*iload}
+ v(xpiesel.xbuffer.xamp.miller)=0.6005 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.8609-1.00*iload} v(xpiesel.xbuffer.xamp.ncasc)={vdd-1.4821} v(xpiesel.xbuffer.xamp.pbias)={vdd-1.0683-1.00*iload}
+ v(xpiesel.xbuffer.xamp.run)=0.1249 v(xpiesel.xbuffer.xamp.runb)={vdd-0.0001-1.00*iload} v(xpiesel.xbuffer.xamp.stack)=0.9207 v(xpiesel.xbuffer.xamp.tail)=1.2558
+ v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.gatemid)=0.0553 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-0.0252-1.00*iload} v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000
+ v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000 v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcore.ma)={vdd-1.1361-1.00*iload} v(xpiesel.xcore.mb)={vdd-1.1361-1.00*iload} v(xpiesel.xcore.mo)={vdd-1.1361-1.00*iload} v(xpiesel.xcore.vq)=0.4912
+ v(xpiesel.xshift.core_okb)=0.0000 v(xpiesel.xshift.decisionb)=1.2000 v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.2911-0.79*iload}
+ v(xpiesel.xshift.sense)=0.0005 v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.c1)=0.5839 v(xpiesel.xsupport.cn)=0.0028
+ v(xpiesel.xsupport.co)={vdd-1.5661} v(xpiesel.xsupport.cq)={vdd-1.6346} v(xpiesel.xsupport.cs1)={vdd-1.1378-1.00*iload} v(xpiesel.xsupport.ct)={vdd-1.4843}
+ v(xpiesel.xsupport.cw)=1.4382 v(xpiesel.xsupport.det)=1.3723 v(xpiesel.xsupport.doc)=0.8875 v(xpiesel.xsupport.dq)=1.2219
+ v(xpiesel.xsupport.dv)=1.1257 v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nb)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.nref)=0.8746 v(xpiesel.xsupport.oc)=0.0034 v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.ocp)=0.0000
+ v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-1.0717-1.00*iload} v(xpiesel.xsupport.pcc)={vdd-1.0706-1.00*iload} v(xpiesel.xsupport.px)={vdd-1.1383-1.00*iload}
+ v(xpiesel.xsupport.q1)=0.5840 v(xpiesel.xsupport.qn)=0.0033 v(xpiesel.xsupport.qo)=1.5434 v(xpiesel.xsupport.s1)=0.6567
+ v(xpiesel.xsupport.sn)=0.0025 v(xpiesel.xsupport.so)={vdd-1.4325} v(xpiesel.xsupport.su)={vdd-1.4131} v(xpiesel.xsupport.w1)=0.8072
