* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit.
.nodeset v(cmp)=0.0000 v(core_ok)={vdd-0.0001-1.00*iload} v(core_ok_lv)=1.2000 v(ctl_hv0)=0.0000
+ v(ctl_hv1)=0.0000 v(ctl_hv10)=0.0000 v(ctl_hv11)=0.0000 v(ctl_hv12)=0.0000
+ v(ctl_hv13)=0.0000 v(ctl_hv14)=0.0000 v(ctl_hv15)=0.0000 v(ctl_hv16)=0.0000
+ v(ctl_hv17)=0.0000 v(ctl_hv18)=0.0000 v(ctl_hv19)=0.0000 v(ctl_hv2)=0.0000
+ v(ctl_hv3)=0.0000 v(ctl_hv4)=0.0000 v(ctl_hv5)=0.0000 v(ctl_hv6)=0.0000
+ v(ctl_hv7)=0.0000 v(ctl_hv8)=0.0000 v(ctl_hv9)=0.0000 v(ctl_hvb0)={vdd-0.0001-1.00*iload}
+ v(ctl_hvb1)={vdd-0.0001-1.00*iload} v(ctl_hvb10)={vdd-0.0001-1.00*iload} v(ctl_hvb11)={vdd-0.0001-1.00*iload} v(ctl_hvb12)={vdd-0.0001-1.00*iload}
+ v(ctl_hvb13)={vdd-0.0001-1.00*iload} v(ctl_hvb14)={vdd-0.0001-1.00*iload} v(ctl_hvb15)={vdd-0.0001-1.00*iload} v(ctl_hvb16)={vdd-0.0001-1.00*iload}
+ v(ctl_hvb17)={vdd-0.0001-1.00*iload} v(ctl_hvb18)={vdd-0.0001-1.00*iload} v(ctl_hvb19)={vdd-0.0001-1.00*iload} v(ctl_hvb2)={vdd-0.0001-1.00*iload}
+ v(ctl_hvb3)={vdd-0.0001-1.00*iload} v(ctl_hvb4)={vdd-0.0001-1.00*iload} v(ctl_hvb5)={vdd-0.0001-1.00*iload} v(ctl_hvb6)={vdd-0.0001-1.00*iload}
+ v(ctl_hvb7)={vdd-0.0001-1.00*iload} v(ctl_hvb8)={vdd-0.0001-1.00*iload} v(ctl_hvb9)={vdd-0.0001-1.00*iload} v(decision)=0.0000
+ v(eaout)={vdd-1.1365-1.00*iload} v(fold_a)=0.9473 v(fold_b)=0.9455 v(ib_buf)=0.9155
+ v(ib_cmp)=0.9204 v(ib_ea)={vdd-1.3575-1.00*iload} v(in_a)=0.5463 v(in_b)=0.5463
+ v(tail)=1.5129 v(va)=0.5463 v(vb)=0.5463 v(vbg)=0.6005
+ v(vcas)={1.3225-1.00*iload} v(vg)={vdd-1.1365-1.00*iload} v(vmid)={vdd-1.1628-1.00*iload} v(vref)=0.6005
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.6867-1.00*iload} v(xamp.lb)={vdd-0.6872-1.00*iload} v(xamp.nr)=1.5070
+ v(xamp.pl)={vdd-1.3842-1.00*iload} v(xamp.pq)={vdd-1.6174-0.99*iload} v(xamp.ra)={vdd-0.1753-1.00*iload} v(xamp.rb)={vdd-0.1753-1.00*iload}
+ v(xamp.rc)=0.9479 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.4475 v(xamp.rv)=0.4453
+ v(xamp.sa)=0.4491 v(xamp.sb)=0.4491 v(xamp.vcn)={vdd-1.4741} v(xbank.da0)=0.9533
+ v(xbank.da1)=1.5129 v(xbank.da2)=1.5129 v(xbank.da3)=1.5129 v(xbank.da4)=1.5129
+ v(xbank.da5)=1.5129 v(xbank.da6)=1.5129 v(xbank.da7)=1.5129 v(xbank.db0)=0.9515
+ v(xbank.db1)=1.5129 v(xbank.db2)=1.5129 v(xbank.db3)=1.5129 v(xbank.db4)=1.5129
+ v(xbank.db5)=1.5129 v(xbank.db6)=1.5129 v(xbank.db7)=1.5129 v(xbuffer.xamp.fold_minus)=0.9250
+ v(xbuffer.xamp.fold_plus)={0.9256-1.29*iload} v(xbuffer.xamp.gate)={vdd-0.6808-365.26*iload} v(xbuffer.xamp.load_minus)={vdd-0.2568-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2566-1.34*iload}
+ v(xbuffer.xamp.miller)=0.6005 v(xbuffer.xamp.mirror)={vdd-0.8609-1.00*iload} v(xbuffer.xamp.ncasc)={vdd-1.4821} v(xbuffer.xamp.pbias)={vdd-1.0683-1.00*iload}
+ v(xbuffer.xamp.run)=0.1249 v(xbuffer.xamp.runb)={vdd-0.0001-1.00*iload} v(xbuffer.xamp.stack)=0.9207 v(xbuffer.xamp.tail)=1.2558
+ v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload} v(xcomparator.gatemid)=0.0553 v(xcomparator.lm)={vdd-0.0001-1.00*iload}
+ v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload} v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload}
+ v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload} v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload}
+ v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-0.0252-1.00*iload} v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000
+ v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload} v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000 v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload}
+ v(xcore.ma)={vdd-1.1361-1.00*iload} v(xcore.mb)={vdd-1.1361-1.00*iload} v(xcore.mo)={vdd-1.1361-1.00*iload} v(xcore.vq)=0.4912
+ v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.2000 v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.2911-0.79*iload}
+ v(xshift.sense)=0.0005 v(xshift.senseb)={vdd-0.0001-1.00*iload} v(xsupport.c1)=0.5839 v(xsupport.cn)=0.0028
+ v(xsupport.co)={vdd-1.5661} v(xsupport.cq)={vdd-1.6346} v(xsupport.cs1)={vdd-1.1378-1.00*iload} v(xsupport.ct)={vdd-1.4843}
+ v(xsupport.cw)=1.4382 v(xsupport.det)=1.3723 v(xsupport.doc)=0.8875 v(xsupport.dq)=1.2219
+ v(xsupport.dv)=1.1257 v(xsupport.na)={vdd-0.0001-1.00*iload} v(xsupport.nb)={vdd-0.0001-1.00*iload} v(xsupport.nor)={vdd-0.0001-1.00*iload}
+ v(xsupport.nref)=0.8746 v(xsupport.oc)=0.0034 v(xsupport.ocn)={vdd-0.0001-1.00*iload} v(xsupport.ocp)=0.0000
+ v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-1.0717-1.00*iload} v(xsupport.pcc)={vdd-1.0706-1.00*iload} v(xsupport.px)={vdd-1.1383-1.00*iload}
+ v(xsupport.q1)=0.5840 v(xsupport.qn)=0.0033 v(xsupport.qo)=1.5434 v(xsupport.s1)=0.6567
+ v(xsupport.sn)=0.0025 v(xsupport.so)={vdd-1.4325} v(xsupport.su)={vdd-1.4131} v(xsupport.w1)=0.8072
