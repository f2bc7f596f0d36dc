* Nodesets of the reference, written by python3 -m piesel.nodesets; do not edit.
.if (vdd_logic < 1.14)
.nodeset v(cmp)=0.0000 v(core_ok)={vdd-0.0001-1.00*iload} v(core_ok_lv)=1.0800 v(ctl_hv0)=0.0000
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
+ v(eaout)={vdd-1.1913-1.00*iload} v(fold_a)=0.3917 v(fold_b)=0.3916 v(ib_buf)=0.9764
+ v(ib_cmp)=0.9839 v(ib_ea)={vdd-1.2713-1.00*iload} v(in_a)=0.6645 v(in_b)=0.6645
+ v(tail)={vdd-1.2608} v(va)=0.6645 v(vb)=0.6645 v(vbg)=0.6032
+ v(vcas)={0.5751-0.99*iload} v(vg)={vdd-1.1913-1.00*iload} v(vmid)={vdd-1.2190-1.00*iload} v(vref)=0.6032
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.4319-1.00*iload} v(xamp.lb)={vdd-0.4319-1.00*iload} v(xamp.nr)=0.9859
+ v(xamp.pl)={vdd-1.1794-1.00*iload} v(xamp.pq)={vdd-1.2546-1.00*iload} v(xamp.ra)={vdd-0.1513-1.00*iload} v(xamp.rb)={vdd-0.1513-1.00*iload}
+ v(xamp.rc)=0.1322 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.1710 v(xamp.rv)=0.1711
+ v(xamp.sa)=0.1710 v(xamp.sb)=0.1710 v(xamp.vcn)=1.1894 v(xbank.da0)=0.3943
+ v(xbank.da1)={vdd-1.2608} v(xbank.da2)={vdd-1.2608} v(xbank.da3)={vdd-1.2608} v(xbank.da4)={vdd-1.2608}
+ v(xbank.da5)={vdd-1.2608} v(xbank.da6)={vdd-1.2608} v(xbank.da7)={vdd-1.2608} v(xbank.db0)=0.3942
+ v(xbank.db1)={vdd-1.2608} v(xbank.db2)={vdd-1.2608} v(xbank.db3)={vdd-1.2608} v(xbank.db4)={vdd-1.2608}
+ v(xbank.db5)={vdd-1.2608} v(xbank.db6)={vdd-1.2608} v(xbank.db7)={vdd-1.2608} v(xbuffer.xamp.fold_minus)=0.9822
+ v(xbuffer.xamp.fold_plus)={0.9829-2.06*iload} v(xbuffer.xamp.gate)={vdd-0.7991-342.58*iload} v(xbuffer.xamp.load_minus)={vdd-0.2155-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2154-1.26*iload}
+ v(xbuffer.xamp.miller)=0.6032 v(xbuffer.xamp.mirror)={vdd-0.9518-1.00*iload} v(xbuffer.xamp.ncasc)={vdd-0.7231} v(xbuffer.xamp.pbias)={vdd-1.1231-1.00*iload}
+ v(xbuffer.xamp.stack)=0.9815 v(xbuffer.xamp.tail)={vdd-1.3159} v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xcomparator.gatemid)=1.3054 v(xcomparator.lm)={vdd-0.0001-1.00*iload} v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload} v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload} v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-1.3427-0.50*iload}
+ v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000 v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000
+ v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload} v(xcore.ma)={vdd-1.1870-0.99*iload} v(xcore.mb)={vdd-1.1870-0.99*iload}
+ v(xcore.mo)={vdd-1.1870-0.99*iload} v(xcore.vq)=0.6222 v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.0800
+ v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.1698-0.80*iload} v(xshift.sense)=0.0003 v(xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xsupport.c1)=0.7352 v(xsupport.cn)=0.0013 v(xsupport.co)={vdd-0.8180} v(xsupport.cq)={vdd-0.9483}
+ v(xsupport.cs1)={vdd-1.1902-1.00*iload} v(xsupport.ct)={vdd-0.8053} v(xsupport.cw)={vdd-1.2594} v(xsupport.det)=1.0400
+ v(xsupport.dh)=0.5199 v(xsupport.dq)=0.8967 v(xsupport.dv)=0.6748 v(xsupport.na)={vdd-0.0001-1.00*iload}
+ v(xsupport.nor)={vdd-0.0001-1.00*iload} v(xsupport.nref)=0.9469 v(xsupport.oc)=0.0037 v(xsupport.ocn)={vdd-0.0001-1.00*iload}
+ v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-1.1311-0.99*iload} v(xsupport.pcc)={vdd-1.1311-0.99*iload} v(xsupport.px)={vdd-1.1894-0.99*iload}
+ v(xsupport.q1)=0.7354 v(xsupport.qn)=0.0015 v(xsupport.qo)={vdd-0.9675} v(xsupport.s1)=0.7505
+ v(xsupport.sn)=0.0018 v(xsupport.so)={vdd-1.1871} v(xsupport.su)={vdd-1.1538} v(xsupport.w1)=0.7954
.elseif (vdd_logic > 1.26)
.nodeset v(cmp)=0.0000 v(core_ok)={vdd-0.0001-1.00*iload} v(core_ok_lv)=1.3200 v(ctl_hv0)=0.0000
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
+ v(eaout)={vdd-1.0746-1.00*iload} v(fold_a)=0.4472 v(fold_b)=0.4474 v(ib_buf)=0.8367
+ v(ib_cmp)=0.8537 v(ib_ea)={vdd-1.1830-1.00*iload} v(in_a)=0.4038 v(in_b)=0.4038
+ v(tail)=0.8966 v(va)=0.4038 v(vb)=0.4038 v(vbg)=0.5972
+ v(vcas)={1.7967-1.00*iload} v(vg)={vdd-1.0746-1.00*iload} v(vmid)={vdd-1.1051-1.00*iload} v(vref)=0.5972
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.4572-1.00*iload} v(xamp.lb)={vdd-0.4571-1.00*iload} v(xamp.nr)=0.7751
+ v(xamp.pl)={vdd-0.9444-1.00*iload} v(xamp.pq)={vdd-1.0135-1.00*iload} v(xamp.ra)={vdd-0.1389-1.00*iload} v(xamp.rb)={vdd-0.1389-1.00*iload}
+ v(xamp.rc)=0.1238 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.1645 v(xamp.rv)=0.1648
+ v(xamp.sa)=0.1647 v(xamp.sb)=0.1647 v(xamp.vcn)=1.0377 v(xbank.da0)=0.4509
+ v(xbank.da1)=0.8966 v(xbank.da2)=0.8966 v(xbank.da3)=0.8966 v(xbank.da4)=0.8966
+ v(xbank.da5)=0.8966 v(xbank.da6)=0.8966 v(xbank.da7)=0.8966 v(xbank.db0)=0.4511
+ v(xbank.db1)=0.8966 v(xbank.db2)=0.8966 v(xbank.db3)=0.8966 v(xbank.db4)=0.8966
+ v(xbank.db5)=0.8966 v(xbank.db6)=0.8966 v(xbank.db7)=0.8966 v(xbuffer.xamp.fold_minus)=0.8481
+ v(xbuffer.xamp.fold_plus)={0.8487-1.20*iload} v(xbuffer.xamp.gate)={vdd-0.5346-400.50*iload} v(xbuffer.xamp.load_minus)={vdd-0.2975-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2969-1.57*iload}
+ v(xbuffer.xamp.miller)=0.5972 v(xbuffer.xamp.mirror)={vdd-0.7417-0.99*iload} v(xbuffer.xamp.ncasc)=1.6157 v(xbuffer.xamp.pbias)={vdd-0.9864-1.00*iload}
+ v(xbuffer.xamp.stack)=0.8416 v(xbuffer.xamp.tail)=1.0959 v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xcomparator.gatemid)=0.0558 v(xcomparator.lm)={vdd-0.0001-1.00*iload} v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload} v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload} v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-0.0292-1.00*iload}
+ v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000 v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000
+ v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload} v(xcore.ma)={vdd-1.0766-1.00*iload} v(xcore.mb)={vdd-1.0766-1.00*iload}
+ v(xcore.mo)={vdd-1.0765-1.00*iload} v(xcore.vq)=0.3333 v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.3200
+ v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.3564-0.79*iload} v(xshift.sense)=0.0006 v(xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xsupport.c1)=0.5259 v(xsupport.cn)=0.0077 v(xsupport.co)=1.0752 v(xsupport.cq)=1.0618
+ v(xsupport.cs1)={vdd-1.0771-1.00*iload} v(xsupport.ct)=1.1340 v(xsupport.cw)=0.9489 v(xsupport.det)=0.5261
+ v(xsupport.dh)=0.2630 v(xsupport.dq)=0.4536 v(xsupport.dv)=0.8998 v(xsupport.na)={vdd-0.0001-1.00*iload}
+ v(xsupport.nor)={vdd-0.0001-1.00*iload} v(xsupport.nref)=0.7964 v(xsupport.oc)=0.0119 v(xsupport.ocn)={vdd-0.0001-1.00*iload}
+ v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-0.9984-1.00*iload} v(xsupport.pcc)={vdd-0.9984-1.00*iload} v(xsupport.px)={vdd-1.0791-1.00*iload}
+ v(xsupport.q1)=0.5261 v(xsupport.qn)=0.0107 v(xsupport.qo)=0.9231 v(xsupport.s1)=0.5450
+ v(xsupport.sn)=0.0044 v(xsupport.so)=1.5082 v(xsupport.su)=1.5298 v(xsupport.w1)=0.5921
.else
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
+ v(eaout)={vdd-1.1365-1.00*iload} v(fold_a)=0.4129 v(fold_b)=0.4129 v(ib_buf)=0.9083
+ v(ib_cmp)=0.9204 v(ib_ea)={vdd-1.2294-1.00*iload} v(in_a)=0.5463 v(in_b)=0.5463
+ v(tail)=1.1934 v(va)=0.5463 v(vb)=0.5463 v(vbg)=0.6004
+ v(vcas)={1.3225-1.00*iload} v(vg)={vdd-1.1365-1.00*iload} v(vmid)={vdd-1.1658-1.00*iload} v(vref)=0.6005
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.4409-1.00*iload} v(xamp.lb)={vdd-0.4408-1.00*iload} v(xamp.nr)=0.8890
+ v(xamp.pl)={vdd-1.0708-1.00*iload} v(xamp.pq)={vdd-1.1429-1.00*iload} v(xamp.ra)={vdd-0.1449-1.00*iload} v(xamp.rb)={vdd-0.1449-1.00*iload}
+ v(xamp.rc)=0.1280 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.1679 v(xamp.rv)=0.1681
+ v(xamp.sa)=0.1680 v(xamp.sb)=0.1680 v(xamp.vcn)=1.1148 v(xbank.da0)=0.4159
+ v(xbank.da1)=1.1934 v(xbank.da2)=1.1934 v(xbank.da3)=1.1934 v(xbank.da4)=1.1934
+ v(xbank.da5)=1.1934 v(xbank.da6)=1.1934 v(xbank.da7)=1.1934 v(xbank.db0)=0.4159
+ v(xbank.db1)=1.1934 v(xbank.db2)=1.1934 v(xbank.db3)=1.1934 v(xbank.db4)=1.1934
+ v(xbank.db5)=1.1934 v(xbank.db6)=1.1934 v(xbank.db7)=1.1934 v(xbuffer.xamp.fold_minus)=0.9178
+ v(xbuffer.xamp.fold_plus)={0.9183-1.28*iload} v(xbuffer.xamp.gate)={vdd-0.6777-366.63*iload} v(xbuffer.xamp.load_minus)={vdd-0.2525-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2523-1.33*iload}
+ v(xbuffer.xamp.miller)=0.6005 v(xbuffer.xamp.mirror)={vdd-0.8558-1.00*iload} v(xbuffer.xamp.ncasc)={vdd-1.4937} v(xbuffer.xamp.pbias)={vdd-1.0595-1.00*iload}
+ v(xbuffer.xamp.stack)=0.9134 v(xbuffer.xamp.tail)=1.2536 v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xcomparator.gatemid)=0.0553 v(xcomparator.lm)={vdd-0.0001-1.00*iload} v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload} v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload} v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-0.0252-1.00*iload}
+ v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000 v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000
+ v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload} v(xcore.ma)={vdd-1.1361-1.00*iload} v(xcore.mb)={vdd-1.1361-1.00*iload}
+ v(xcore.mo)={vdd-1.1361-1.00*iload} v(xcore.vq)=0.4912 v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.2000
+ v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.2911-0.79*iload} v(xshift.sense)=0.0005 v(xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xsupport.c1)=0.6403 v(xsupport.cn)=0.0034 v(xsupport.co)=1.4911 v(xsupport.cq)=1.4106
+ v(xsupport.cs1)={vdd-1.1378-1.00*iload} v(xsupport.ct)=1.5171 v(xsupport.cw)=1.2050 v(xsupport.det)=0.7745
+ v(xsupport.dh)=0.3872 v(xsupport.dq)=0.6678 v(xsupport.dv)=0.8248 v(xsupport.na)={vdd-0.0001-1.00*iload}
+ v(xsupport.nor)={vdd-0.0001-1.00*iload} v(xsupport.nref)=0.8746 v(xsupport.oc)=0.0053 v(xsupport.ocn)={vdd-0.0001-1.00*iload}
+ v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-1.0706-1.00*iload} v(xsupport.pcc)={vdd-1.0705-1.00*iload} v(xsupport.px)={vdd-1.1387-1.00*iload}
+ v(xsupport.q1)=0.6405 v(xsupport.qn)=0.0040 v(xsupport.qo)=1.3670 v(xsupport.s1)=0.6570
+ v(xsupport.sn)=0.0032 v(xsupport.so)=1.5662 v(xsupport.su)=1.5864 v(xsupport.w1)=0.7056
.endif
