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
+ v(eaout)={vdd-1.1915-1.00*iload} v(fold_a)=0.3920 v(fold_b)=0.3919 v(ib_buf)=0.9766
+ v(ib_cmp)=0.9841 v(ib_ea)={vdd-1.2716-1.00*iload} v(in_a)=0.6646 v(in_b)=0.6646
+ v(tail)={vdd-1.2606} v(va)=0.6646 v(vb)=0.6646 v(vbg)=0.6017
+ v(vcas)={0.5747-0.99*iload} v(vg)={vdd-1.1915-1.00*iload} v(vmid)={vdd-1.2193-1.00*iload} v(vref)=0.6017
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.4323-1.00*iload} v(xamp.lb)={vdd-0.4323-1.00*iload} v(xamp.nr)=0.9863
+ v(xamp.pl)={vdd-1.1798-1.00*iload} v(xamp.pq)={vdd-1.2551-1.00*iload} v(xamp.ra)={vdd-0.1514-1.00*iload} v(xamp.rb)={vdd-0.1514-1.00*iload}
+ v(xamp.rc)=0.1324 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.1712 v(xamp.rv)=0.1713
+ v(xamp.sa)=0.1712 v(xamp.sb)=0.1712 v(xamp.vcn)=1.1899 v(xbank.da0)=0.3946
+ v(xbank.da1)={vdd-1.2606} v(xbank.da2)={vdd-1.2606} v(xbank.da3)={vdd-1.2606} v(xbank.da4)={vdd-1.2606}
+ v(xbank.da5)={vdd-1.2606} v(xbank.da6)={vdd-1.2606} v(xbank.da7)={vdd-1.2606} v(xbank.db0)=0.3945
+ v(xbank.db1)={vdd-1.2606} v(xbank.db2)={vdd-1.2606} v(xbank.db3)={vdd-1.2606} v(xbank.db4)={vdd-1.2606}
+ v(xbank.db5)={vdd-1.2606} v(xbank.db6)={vdd-1.2606} v(xbank.db7)={vdd-1.2606} v(xbuffer.xamp.fold_minus)=0.9824
+ v(xbuffer.xamp.fold_plus)={0.9830-2.06*iload} v(xbuffer.xamp.gate)={vdd-0.7991-342.54*iload} v(xbuffer.xamp.load_minus)={vdd-0.2156-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2155-1.26*iload}
+ v(xbuffer.xamp.miller)=0.6017 v(xbuffer.xamp.mirror)={vdd-0.9520-1.00*iload} v(xbuffer.xamp.ncasc)={vdd-0.7228} v(xbuffer.xamp.pbias)={vdd-1.1233-1.00*iload}
+ v(xbuffer.xamp.stack)=0.9817 v(xbuffer.xamp.tail)={vdd-1.3174} v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xcomparator.gatemid)=1.3054 v(xcomparator.lm)={vdd-0.0001-1.00*iload} v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload} v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload} v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-1.3427-0.50*iload}
+ v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000 v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000
+ v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload} v(xcore.ma)={vdd-1.1872-0.99*iload} v(xcore.mb)={vdd-1.1872-0.99*iload}
+ v(xcore.mo)={vdd-1.1873-0.99*iload} v(xcore.vq)=0.6223 v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.0800
+ v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.1698-0.80*iload} v(xshift.sense)=0.0003 v(xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xsupport.c1)=0.7353 v(xsupport.cn)=0.0013 v(xsupport.co)={vdd-0.8167} v(xsupport.cq)={vdd-1.2287}
+ v(xsupport.cs1)={vdd-1.1905-1.00*iload} v(xsupport.ct)={vdd-0.8040} v(xsupport.cw)={vdd-1.2587} v(xsupport.det)=1.0412
+ v(xsupport.df)=0.6219 v(xsupport.dh)=0.5206 v(xsupport.dk)=0.6862 v(xsupport.dv)=0.6232
+ v(xsupport.na)={vdd-0.0001-1.00*iload} v(xsupport.nor)={vdd-0.0001-1.00*iload} v(xsupport.nref)=0.9470 v(xsupport.oc)=0.0037
+ v(xsupport.ocn)={vdd-0.0001-1.00*iload} v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-1.1314-0.99*iload} v(xsupport.pcc)={vdd-1.1314-0.99*iload}
+ v(xsupport.px)={vdd-1.1896-0.99*iload} v(xsupport.py)={vdd-1.1899-0.99*iload} v(xsupport.q1)=0.7548 v(xsupport.qn)=0.0020
+ v(xsupport.qo)={vdd-1.2570} v(xsupport.s1)=0.7507 v(xsupport.sn)=0.0020 v(xsupport.so)={vdd-1.2643}
+ v(xsupport.su)={vdd-1.2052} v(xsupport.w1)=0.7954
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
+ v(eaout)={vdd-1.0758-1.00*iload} v(fold_a)=0.4482 v(fold_b)=0.4484 v(ib_buf)=0.8375
+ v(ib_cmp)=0.8545 v(ib_ea)={vdd-1.1844-1.00*iload} v(in_a)=0.4041 v(in_b)=0.4041
+ v(tail)=0.8971 v(va)=0.4041 v(vb)=0.4041 v(vbg)=0.5973
+ v(vcas)={1.7950-1.00*iload} v(vg)={vdd-1.0758-1.00*iload} v(vmid)={vdd-1.1063-1.00*iload} v(vref)=0.5973
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.4585-1.00*iload} v(xamp.lb)={vdd-0.4584-1.00*iload} v(xamp.nr)=0.7763
+ v(xamp.pl)={vdd-0.9458-1.00*iload} v(xamp.pq)={vdd-1.0151-1.00*iload} v(xamp.ra)={vdd-0.1394-1.00*iload} v(xamp.rb)={vdd-0.1394-1.00*iload}
+ v(xamp.rc)=0.1243 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.1651 v(xamp.rv)=0.1654
+ v(xamp.sa)=0.1654 v(xamp.sb)=0.1654 v(xamp.vcn)=1.0392 v(xbank.da0)=0.4519
+ v(xbank.da1)=0.8971 v(xbank.da2)=0.8971 v(xbank.da3)=0.8971 v(xbank.da4)=0.8971
+ v(xbank.da5)=0.8971 v(xbank.da6)=0.8971 v(xbank.da7)=0.8971 v(xbank.db0)=0.4521
+ v(xbank.db1)=0.8971 v(xbank.db2)=0.8971 v(xbank.db3)=0.8971 v(xbank.db4)=0.8971
+ v(xbank.db5)=0.8971 v(xbank.db6)=0.8971 v(xbank.db7)=0.8971 v(xbuffer.xamp.fold_minus)=0.8489
+ v(xbuffer.xamp.fold_plus)={0.8495-1.21*iload} v(xbuffer.xamp.gate)={vdd-0.5349-400.35*iload} v(xbuffer.xamp.load_minus)={vdd-0.2979-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2974-1.57*iload}
+ v(xbuffer.xamp.miller)=0.5973 v(xbuffer.xamp.mirror)={vdd-0.7423-0.99*iload} v(xbuffer.xamp.ncasc)=1.6170 v(xbuffer.xamp.pbias)={vdd-0.9873-1.00*iload}
+ v(xbuffer.xamp.stack)=0.8424 v(xbuffer.xamp.tail)=1.0963 v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xcomparator.gatemid)=0.0558 v(xcomparator.lm)={vdd-0.0001-1.00*iload} v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload} v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload} v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-0.0292-1.00*iload}
+ v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000 v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000
+ v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload} v(xcore.ma)={vdd-1.0777-1.00*iload} v(xcore.mb)={vdd-1.0777-1.00*iload}
+ v(xcore.mo)={vdd-1.0776-1.00*iload} v(xcore.vq)=0.3336 v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.3200
+ v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.3564-0.79*iload} v(xshift.sense)=0.0006 v(xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xsupport.c1)=0.5262 v(xsupport.cn)=0.0077 v(xsupport.co)=1.0780 v(xsupport.cq)=0.9182
+ v(xsupport.cs1)={vdd-1.0782-1.00*iload} v(xsupport.ct)=1.1363 v(xsupport.cw)=0.9502 v(xsupport.det)=0.5281
+ v(xsupport.df)=0.3525 v(xsupport.dh)=0.2640 v(xsupport.dk)=0.4161 v(xsupport.dv)=0.8309
+ v(xsupport.na)={vdd-0.0001-1.00*iload} v(xsupport.nor)={vdd-0.0001-1.00*iload} v(xsupport.nref)=0.7971 v(xsupport.oc)=0.0120
+ v(xsupport.ocn)={vdd-0.0001-1.00*iload} v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-0.9994-1.00*iload} v(xsupport.pcc)={vdd-0.9994-1.00*iload}
+ v(xsupport.px)={vdd-1.0802-1.00*iload} v(xsupport.py)={vdd-1.0803-1.00*iload} v(xsupport.q1)=0.5484 v(xsupport.qn)=0.0131
+ v(xsupport.qo)=0.8502 v(xsupport.s1)=0.5454 v(xsupport.sn)=0.0047 v(xsupport.so)=1.4350
+ v(xsupport.su)=1.4615 v(xsupport.w1)=0.5923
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
+ v(eaout)={vdd-1.1371-1.00*iload} v(fold_a)=0.4135 v(fold_b)=0.4135 v(ib_buf)=0.9087
+ v(ib_cmp)=0.9208 v(ib_ea)={vdd-1.2301-1.00*iload} v(in_a)=0.5465 v(in_b)=0.5465
+ v(tail)=1.1937 v(va)=0.5465 v(vb)=0.5465 v(vbg)=0.5997
+ v(vcas)={1.3216-1.00*iload} v(vg)={vdd-1.1371-1.00*iload} v(vmid)={vdd-1.1665-1.00*iload} v(vref)=0.5997
+ v(xamp.cn)={vdd-0.0001-1.00*iload} v(xamp.la)={vdd-0.4417-1.00*iload} v(xamp.lb)={vdd-0.4417-1.00*iload} v(xamp.nr)=0.8898
+ v(xamp.pl)={vdd-1.0716-1.00*iload} v(xamp.pq)={vdd-1.1439-1.00*iload} v(xamp.ra)={vdd-0.1452-1.00*iload} v(xamp.rb)={vdd-0.1452-1.00*iload}
+ v(xamp.rc)=0.1283 v(xamp.rn)={vdd-0.0001-1.00*iload} v(xamp.rr)=0.1683 v(xamp.rv)=0.1685
+ v(xamp.sa)=0.1684 v(xamp.sb)=0.1684 v(xamp.vcn)=1.1157 v(xbank.da0)=0.4165
+ v(xbank.da1)=1.1937 v(xbank.da2)=1.1937 v(xbank.da3)=1.1937 v(xbank.da4)=1.1937
+ v(xbank.da5)=1.1937 v(xbank.da6)=1.1937 v(xbank.da7)=1.1937 v(xbank.db0)=0.4165
+ v(xbank.db1)=1.1937 v(xbank.db2)=1.1937 v(xbank.db3)=1.1937 v(xbank.db4)=1.1937
+ v(xbank.db5)=1.1937 v(xbank.db6)=1.1937 v(xbank.db7)=1.1937 v(xbuffer.xamp.fold_minus)=0.9182
+ v(xbuffer.xamp.fold_plus)={0.9188-1.28*iload} v(xbuffer.xamp.gate)={vdd-0.6779-366.55*iload} v(xbuffer.xamp.load_minus)={vdd-0.2528-1.00*iload} v(xbuffer.xamp.load_plus)={vdd-0.2526-1.33*iload}
+ v(xbuffer.xamp.miller)=0.5997 v(xbuffer.xamp.mirror)={vdd-0.8561-1.00*iload} v(xbuffer.xamp.ncasc)={vdd-1.4930} v(xbuffer.xamp.pbias)={vdd-1.0600-1.00*iload}
+ v(xbuffer.xamp.stack)=0.9138 v(xbuffer.xamp.tail)=1.2529 v(xcomparator.clk)=0.0000 v(xcomparator.common)={vdd-0.0001-1.00*iload}
+ v(xcomparator.gatemid)=0.0553 v(xcomparator.lm)={vdd-0.0001-1.00*iload} v(xcomparator.lp)={vdd-0.0001-1.00*iload} v(xcomparator.off)={vdd-0.0001-1.00*iload}
+ v(xcomparator.outm)={vdd-0.0001-1.00*iload} v(xcomparator.outp)={vdd-0.0001-1.00*iload} v(xcomparator.prem)={vdd-0.0001-1.00*iload} v(xcomparator.prep)={vdd-0.0001-1.00*iload}
+ v(xcomparator.q)=0.0000 v(xcomparator.qa)={vdd-0.0001-1.00*iload} v(xcomparator.qb)={vdd-0.0001-1.00*iload} v(xcomparator.qc)={vdd-0.0252-1.00*iload}
+ v(xcomparator.qd)={vdd-0.0001-1.00*iload} v(xcomparator.setm)=0.0000 v(xcomparator.setp)=0.0000 v(xcomparator.strobeb)={vdd-0.0001-1.00*iload}
+ v(xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xcomparator.tail2)={vdd-0.0001-1.00*iload} v(xcomparator.tailcopy1)=0.0000 v(xcomparator.tailcopy2)=0.0000
+ v(xcomparator.xm)={vdd-0.0001-1.00*iload} v(xcomparator.xp)={vdd-0.0001-1.00*iload} v(xcore.ma)={vdd-1.1367-1.00*iload} v(xcore.mb)={vdd-1.1367-1.00*iload}
+ v(xcore.mo)={vdd-1.1367-1.00*iload} v(xcore.vq)=0.4914 v(xshift.core_okb)=0.0000 v(xshift.decisionb)=1.2000
+ v(xshift.lvoff)=0.0000 v(xshift.pullup)={vdd-0.2911-0.79*iload} v(xshift.sense)=0.0005 v(xshift.senseb)={vdd-0.0001-1.00*iload}
+ v(xsupport.c1)=0.6405 v(xsupport.cn)=0.0034 v(xsupport.co)=1.4932 v(xsupport.cq)=1.2216
+ v(xsupport.cs1)={vdd-1.1384-1.00*iload} v(xsupport.ct)=1.5191 v(xsupport.cw)=1.2061 v(xsupport.det)=0.7763
+ v(xsupport.df)=0.5006 v(xsupport.dh)=0.3881 v(xsupport.dk)=0.5646 v(xsupport.dv)=0.7617
+ v(xsupport.na)={vdd-0.0001-1.00*iload} v(xsupport.nor)={vdd-0.0001-1.00*iload} v(xsupport.nref)=0.8750 v(xsupport.oc)=0.0054
+ v(xsupport.ocn)={vdd-0.0001-1.00*iload} v(xsupport.okn)=0.0000 v(xsupport.pbb)={vdd-1.0711-1.00*iload} v(xsupport.pcc)={vdd-1.0711-1.00*iload}
+ v(xsupport.px)={vdd-1.1393-1.00*iload} v(xsupport.py)={vdd-1.1394-1.00*iload} v(xsupport.q1)=0.6605 v(xsupport.qn)=0.0053
+ v(xsupport.qo)=1.1793 v(xsupport.s1)=0.6573 v(xsupport.sn)=0.0034 v(xsupport.so)=1.4978
+ v(xsupport.su)=1.5236 v(xsupport.w1)=0.7057
.endif
