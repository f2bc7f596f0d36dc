* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit.
.if (vdd_logic < 1.14)
.nodeset v(cmp)=0.0000 v(xpiesel.core_ok)={vdd-0.0001-1.00*iload} v(core_ok_lv)=1.0800 v(xpiesel.ctl_hv0)=0.0000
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
+ v(xpiesel.eaout)={vdd-1.1913-1.00*iload} v(xpiesel.fold_a)=0.3917 v(xpiesel.fold_b)=0.3916 v(xpiesel.ib_buf)=0.9764
+ v(xpiesel.ib_cmp)=0.9839 v(xpiesel.ib_ea)={vdd-1.2713-1.00*iload} v(xpiesel.in_a)=0.6645 v(xpiesel.in_b)=0.6645
+ v(xpiesel.tail)={vdd-1.2608} v(xpiesel.va)=0.6645 v(xpiesel.vb)=0.6645 v(xpiesel.vbg)=0.6032
+ v(xpiesel.vcas)={0.5751-0.99*iload} v(xpiesel.vg)={vdd-1.1913-1.00*iload} v(xpiesel.vmid)={vdd-1.2190-1.00*iload} v(vref)=0.6032
+ v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.4319-1.00*iload} v(xpiesel.xamp.lb)={vdd-0.4319-1.00*iload} v(xpiesel.xamp.nr)=0.9859
+ v(xpiesel.xamp.pl)={vdd-1.1794-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.2546-1.00*iload} v(xpiesel.xamp.ra)={vdd-0.1513-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1513-1.00*iload}
+ v(xpiesel.xamp.rc)=0.1322 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.rr)=0.1710 v(xpiesel.xamp.rv)=0.1711
+ v(xpiesel.xamp.sa)=0.1710 v(xpiesel.xamp.sb)=0.1710 v(xpiesel.xamp.vcn)=1.1894 v(xpiesel.xbank.da0)=0.3943
+ v(xpiesel.xbank.da1)={vdd-1.2608} v(xpiesel.xbank.da2)={vdd-1.2608} v(xpiesel.xbank.da3)={vdd-1.2608} v(xpiesel.xbank.da4)={vdd-1.2608}
+ v(xpiesel.xbank.da5)={vdd-1.2608} v(xpiesel.xbank.da6)={vdd-1.2608} v(xpiesel.xbank.da7)={vdd-1.2608} v(xpiesel.xbank.db0)=0.3942
+ v(xpiesel.xbank.db1)={vdd-1.2608} v(xpiesel.xbank.db2)={vdd-1.2608} v(xpiesel.xbank.db3)={vdd-1.2608} v(xpiesel.xbank.db4)={vdd-1.2608}
+ v(xpiesel.xbank.db5)={vdd-1.2608} v(xpiesel.xbank.db6)={vdd-1.2608} v(xpiesel.xbank.db7)={vdd-1.2608} v(xpiesel.xbuffer.xamp.fold_minus)=0.9822
+ v(xpiesel.xbuffer.xamp.fold_plus)={0.9829-2.06*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.7991-342.58*iload} v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2155-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2154-1.26*iload}
+ v(xpiesel.xbuffer.xamp.miller)=0.6032 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.9518-1.00*iload} v(xpiesel.xbuffer.xamp.ncasc)={vdd-0.7231} v(xpiesel.xbuffer.xamp.pbias)={vdd-1.1231-1.00*iload}
+ v(xpiesel.xbuffer.xamp.stack)=0.9815 v(xpiesel.xbuffer.xamp.tail)={vdd-1.3159} v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.gatemid)=1.3054 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-1.3427-0.50*iload}
+ v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000 v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000
+ v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload} v(xpiesel.xcore.ma)={vdd-1.1870-0.99*iload} v(xpiesel.xcore.mb)={vdd-1.1870-0.99*iload}
+ v(xpiesel.xcore.mo)={vdd-1.1870-0.99*iload} v(xpiesel.xcore.vq)=0.6222 v(xpiesel.xshift.core_okb)=0.0000 v(xpiesel.xshift.decisionb)=1.0800
+ v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.1698-0.80*iload} v(xpiesel.xshift.sense)=0.0003 v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.c1)=0.7352 v(xpiesel.xsupport.cn)=0.0013 v(xpiesel.xsupport.co)={vdd-0.8180} v(xpiesel.xsupport.cq)={vdd-0.9483}
+ v(xpiesel.xsupport.cs1)={vdd-1.1902-1.00*iload} v(xpiesel.xsupport.ct)={vdd-0.8053} v(xpiesel.xsupport.cw)={vdd-1.2594} v(xpiesel.xsupport.det)=1.0400
+ v(xpiesel.xsupport.dh)=0.5199 v(xpiesel.xsupport.dq)=0.8967 v(xpiesel.xsupport.dv)=0.6748 v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nref)=0.9469 v(xpiesel.xsupport.oc)=0.0037 v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-1.1311-0.99*iload} v(xpiesel.xsupport.pcc)={vdd-1.1311-0.99*iload} v(xpiesel.xsupport.px)={vdd-1.1894-0.99*iload}
+ v(xpiesel.xsupport.q1)=0.7354 v(xpiesel.xsupport.qn)=0.0015 v(xpiesel.xsupport.qo)={vdd-0.9675} v(xpiesel.xsupport.s1)=0.7505
+ v(xpiesel.xsupport.sn)=0.0018 v(xpiesel.xsupport.so)={vdd-1.1871} v(xpiesel.xsupport.su)={vdd-1.1538} v(xpiesel.xsupport.w1)=0.7954
.elseif (vdd_logic > 1.26)
.nodeset v(cmp)=0.0000 v(xpiesel.core_ok)={vdd-0.0001-1.00*iload} v(core_ok_lv)=1.3200 v(xpiesel.ctl_hv0)=0.0000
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
+ v(xpiesel.eaout)={vdd-1.0746-1.00*iload} v(xpiesel.fold_a)=0.4472 v(xpiesel.fold_b)=0.4474 v(xpiesel.ib_buf)=0.8367
+ v(xpiesel.ib_cmp)=0.8537 v(xpiesel.ib_ea)={vdd-1.1830-1.00*iload} v(xpiesel.in_a)=0.4038 v(xpiesel.in_b)=0.4038
+ v(xpiesel.tail)=0.8966 v(xpiesel.va)=0.4038 v(xpiesel.vb)=0.4038 v(xpiesel.vbg)=0.5972
+ v(xpiesel.vcas)={1.7967-1.00*iload} v(xpiesel.vg)={vdd-1.0746-1.00*iload} v(xpiesel.vmid)={vdd-1.1051-1.00*iload} v(vref)=0.5972
+ v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.4572-1.00*iload} v(xpiesel.xamp.lb)={vdd-0.4571-1.00*iload} v(xpiesel.xamp.nr)=0.7751
+ v(xpiesel.xamp.pl)={vdd-0.9444-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.0135-1.00*iload} v(xpiesel.xamp.ra)={vdd-0.1389-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1389-1.00*iload}
+ v(xpiesel.xamp.rc)=0.1238 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.rr)=0.1645 v(xpiesel.xamp.rv)=0.1648
+ v(xpiesel.xamp.sa)=0.1647 v(xpiesel.xamp.sb)=0.1647 v(xpiesel.xamp.vcn)=1.0377 v(xpiesel.xbank.da0)=0.4509
+ v(xpiesel.xbank.da1)=0.8966 v(xpiesel.xbank.da2)=0.8966 v(xpiesel.xbank.da3)=0.8966 v(xpiesel.xbank.da4)=0.8966
+ v(xpiesel.xbank.da5)=0.8966 v(xpiesel.xbank.da6)=0.8966 v(xpiesel.xbank.da7)=0.8966 v(xpiesel.xbank.db0)=0.4511
+ v(xpiesel.xbank.db1)=0.8966 v(xpiesel.xbank.db2)=0.8966 v(xpiesel.xbank.db3)=0.8966 v(xpiesel.xbank.db4)=0.8966
+ v(xpiesel.xbank.db5)=0.8966 v(xpiesel.xbank.db6)=0.8966 v(xpiesel.xbank.db7)=0.8966 v(xpiesel.xbuffer.xamp.fold_minus)=0.8481
+ v(xpiesel.xbuffer.xamp.fold_plus)={0.8487-1.20*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.5346-400.50*iload} v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2975-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2969-1.57*iload}
+ v(xpiesel.xbuffer.xamp.miller)=0.5972 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.7417-0.99*iload} v(xpiesel.xbuffer.xamp.ncasc)=1.6157 v(xpiesel.xbuffer.xamp.pbias)={vdd-0.9864-1.00*iload}
+ v(xpiesel.xbuffer.xamp.stack)=0.8416 v(xpiesel.xbuffer.xamp.tail)=1.0959 v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.gatemid)=0.0558 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-0.0292-1.00*iload}
+ v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000 v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000
+ v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload} v(xpiesel.xcore.ma)={vdd-1.0766-1.00*iload} v(xpiesel.xcore.mb)={vdd-1.0766-1.00*iload}
+ v(xpiesel.xcore.mo)={vdd-1.0765-1.00*iload} v(xpiesel.xcore.vq)=0.3333 v(xpiesel.xshift.core_okb)=0.0000 v(xpiesel.xshift.decisionb)=1.3200
+ v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.3564-0.79*iload} v(xpiesel.xshift.sense)=0.0006 v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.c1)=0.5259 v(xpiesel.xsupport.cn)=0.0077 v(xpiesel.xsupport.co)=1.0752 v(xpiesel.xsupport.cq)=1.0618
+ v(xpiesel.xsupport.cs1)={vdd-1.0771-1.00*iload} v(xpiesel.xsupport.ct)=1.1340 v(xpiesel.xsupport.cw)=0.9489 v(xpiesel.xsupport.det)=0.5261
+ v(xpiesel.xsupport.dh)=0.2630 v(xpiesel.xsupport.dq)=0.4536 v(xpiesel.xsupport.dv)=0.8998 v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nref)=0.7964 v(xpiesel.xsupport.oc)=0.0119 v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-0.9984-1.00*iload} v(xpiesel.xsupport.pcc)={vdd-0.9984-1.00*iload} v(xpiesel.xsupport.px)={vdd-1.0791-1.00*iload}
+ v(xpiesel.xsupport.q1)=0.5261 v(xpiesel.xsupport.qn)=0.0107 v(xpiesel.xsupport.qo)=0.9231 v(xpiesel.xsupport.s1)=0.5450
+ v(xpiesel.xsupport.sn)=0.0044 v(xpiesel.xsupport.so)=1.5082 v(xpiesel.xsupport.su)=1.5298 v(xpiesel.xsupport.w1)=0.5921
.else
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
+ v(xpiesel.eaout)={vdd-1.1365-1.00*iload} v(xpiesel.fold_a)=0.4129 v(xpiesel.fold_b)=0.4129 v(xpiesel.ib_buf)=0.9083
+ v(xpiesel.ib_cmp)=0.9204 v(xpiesel.ib_ea)={vdd-1.2294-1.00*iload} v(xpiesel.in_a)=0.5463 v(xpiesel.in_b)=0.5463
+ v(xpiesel.tail)=1.1934 v(xpiesel.va)=0.5463 v(xpiesel.vb)=0.5463 v(xpiesel.vbg)=0.6004
+ v(xpiesel.vcas)={1.3225-1.00*iload} v(xpiesel.vg)={vdd-1.1365-1.00*iload} v(xpiesel.vmid)={vdd-1.1658-1.00*iload} v(vref)=0.6005
+ v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.4409-1.00*iload} v(xpiesel.xamp.lb)={vdd-0.4408-1.00*iload} v(xpiesel.xamp.nr)=0.8890
+ v(xpiesel.xamp.pl)={vdd-1.0708-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.1429-1.00*iload} v(xpiesel.xamp.ra)={vdd-0.1449-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1449-1.00*iload}
+ v(xpiesel.xamp.rc)=0.1280 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.rr)=0.1679 v(xpiesel.xamp.rv)=0.1681
+ v(xpiesel.xamp.sa)=0.1680 v(xpiesel.xamp.sb)=0.1680 v(xpiesel.xamp.vcn)=1.1148 v(xpiesel.xbank.da0)=0.4159
+ v(xpiesel.xbank.da1)=1.1934 v(xpiesel.xbank.da2)=1.1934 v(xpiesel.xbank.da3)=1.1934 v(xpiesel.xbank.da4)=1.1934
+ v(xpiesel.xbank.da5)=1.1934 v(xpiesel.xbank.da6)=1.1934 v(xpiesel.xbank.da7)=1.1934 v(xpiesel.xbank.db0)=0.4159
+ v(xpiesel.xbank.db1)=1.1934 v(xpiesel.xbank.db2)=1.1934 v(xpiesel.xbank.db3)=1.1934 v(xpiesel.xbank.db4)=1.1934
+ v(xpiesel.xbank.db5)=1.1934 v(xpiesel.xbank.db6)=1.1934 v(xpiesel.xbank.db7)=1.1934 v(xpiesel.xbuffer.xamp.fold_minus)=0.9178
+ v(xpiesel.xbuffer.xamp.fold_plus)={0.9183-1.28*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.6777-366.63*iload} v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2525-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2523-1.33*iload}
+ v(xpiesel.xbuffer.xamp.miller)=0.6005 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.8558-1.00*iload} v(xpiesel.xbuffer.xamp.ncasc)={vdd-1.4937} v(xpiesel.xbuffer.xamp.pbias)={vdd-1.0595-1.00*iload}
+ v(xpiesel.xbuffer.xamp.stack)=0.9134 v(xpiesel.xbuffer.xamp.tail)=1.2536 v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.gatemid)=0.0553 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-0.0252-1.00*iload}
+ v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000 v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000
+ v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload} v(xpiesel.xcore.ma)={vdd-1.1361-1.00*iload} v(xpiesel.xcore.mb)={vdd-1.1361-1.00*iload}
+ v(xpiesel.xcore.mo)={vdd-1.1361-1.00*iload} v(xpiesel.xcore.vq)=0.4912 v(xpiesel.xshift.core_okb)=0.0000 v(xpiesel.xshift.decisionb)=1.2000
+ v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.2911-0.79*iload} v(xpiesel.xshift.sense)=0.0005 v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.c1)=0.6403 v(xpiesel.xsupport.cn)=0.0034 v(xpiesel.xsupport.co)=1.4911 v(xpiesel.xsupport.cq)=1.4106
+ v(xpiesel.xsupport.cs1)={vdd-1.1378-1.00*iload} v(xpiesel.xsupport.ct)=1.5171 v(xpiesel.xsupport.cw)=1.2050 v(xpiesel.xsupport.det)=0.7745
+ v(xpiesel.xsupport.dh)=0.3872 v(xpiesel.xsupport.dq)=0.6678 v(xpiesel.xsupport.dv)=0.8248 v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nref)=0.8746 v(xpiesel.xsupport.oc)=0.0053 v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-1.0706-1.00*iload} v(xpiesel.xsupport.pcc)={vdd-1.0705-1.00*iload} v(xpiesel.xsupport.px)={vdd-1.1387-1.00*iload}
+ v(xpiesel.xsupport.q1)=0.6405 v(xpiesel.xsupport.qn)=0.0040 v(xpiesel.xsupport.qo)=1.3670 v(xpiesel.xsupport.s1)=0.6570
+ v(xpiesel.xsupport.sn)=0.0032 v(xpiesel.xsupport.so)=1.5662 v(xpiesel.xsupport.su)=1.5864 v(xpiesel.xsupport.w1)=0.7056
.endif
