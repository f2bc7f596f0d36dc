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
+ v(xpiesel.eaout)={vdd-1.1915-1.00*iload} v(xpiesel.fold_a)=0.3920 v(xpiesel.fold_b)=0.3919 v(xpiesel.ib_buf)=0.9766
+ v(xpiesel.ib_cmp)=0.9841 v(xpiesel.ib_ea)={vdd-1.2716-1.00*iload} v(xpiesel.in_a)=0.6646 v(xpiesel.in_b)=0.6646
+ v(xpiesel.tail)={vdd-1.2606} v(xpiesel.vbg)=0.6017 v(xpiesel.vcas)={0.5747-0.99*iload} v(xpiesel.vg)={vdd-1.1915-1.00*iload}
+ v(xpiesel.vmid)={vdd-1.2193-1.00*iload} v(vref)=0.6017 v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.4323-1.00*iload}
+ v(xpiesel.xamp.lb)={vdd-0.4323-1.00*iload} v(xpiesel.xamp.nr)=0.9863 v(xpiesel.xamp.pl)={vdd-1.1798-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.2551-1.00*iload}
+ v(xpiesel.xamp.ra)={vdd-0.1514-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1514-1.00*iload} v(xpiesel.xamp.rc)=0.1324 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xamp.rr)=0.1712 v(xpiesel.xamp.rv)=0.1713 v(xpiesel.xamp.sa)=0.1712 v(xpiesel.xamp.sb)=0.1712
+ v(xpiesel.xamp.vcn)=1.1899 v(xpiesel.xbank.da0)=0.3946 v(xpiesel.xbank.da1)={vdd-1.2606} v(xpiesel.xbank.da2)={vdd-1.2606}
+ v(xpiesel.xbank.da3)={vdd-1.2606} v(xpiesel.xbank.da4)={vdd-1.2606} v(xpiesel.xbank.da5)={vdd-1.2606} v(xpiesel.xbank.da6)={vdd-1.2606}
+ v(xpiesel.xbank.da7)={vdd-1.2606} v(xpiesel.xbank.db0)=0.3945 v(xpiesel.xbank.db1)={vdd-1.2606} v(xpiesel.xbank.db2)={vdd-1.2606}
+ v(xpiesel.xbank.db3)={vdd-1.2606} v(xpiesel.xbank.db4)={vdd-1.2606} v(xpiesel.xbank.db5)={vdd-1.2606} v(xpiesel.xbank.db6)={vdd-1.2606}
+ v(xpiesel.xbank.db7)={vdd-1.2606} v(xpiesel.xbuffer.xamp.fold_minus)=0.9824 v(xpiesel.xbuffer.xamp.fold_plus)={0.9830-2.06*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.7991-342.54*iload}
+ v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2156-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2155-1.26*iload} v(xpiesel.xbuffer.xamp.miller)=0.6017 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.9520-1.00*iload}
+ v(xpiesel.xbuffer.xamp.ncasc)={vdd-0.7228} v(xpiesel.xbuffer.xamp.pbias)={vdd-1.1233-1.00*iload} v(xpiesel.xbuffer.xamp.stack)=0.9817 v(xpiesel.xbuffer.xamp.tail)={vdd-1.3174}
+ v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.gatemid)=1.3054 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-1.3427-0.50*iload} v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000
+ v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000 v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcore.ma)={vdd-1.1872-0.99*iload} v(xpiesel.xcore.mb)={vdd-1.1872-0.99*iload} v(xpiesel.xcore.mo)={vdd-1.1873-0.99*iload} v(xpiesel.xshift.core_okb)=0.0000
+ v(xpiesel.xshift.decisionb)=1.0800 v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.1698-0.80*iload} v(xpiesel.xshift.sense)=0.0003
+ v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.c1)=0.7353 v(xpiesel.xsupport.cn)=0.0013 v(xpiesel.xsupport.co)={vdd-0.8167}
+ v(xpiesel.xsupport.cq)={vdd-1.2287} v(xpiesel.xsupport.cs1)={vdd-1.1905-1.00*iload} v(xpiesel.xsupport.ct)={vdd-0.8040} v(xpiesel.xsupport.cw)={vdd-1.2587}
+ v(xpiesel.xsupport.det)=1.0412 v(xpiesel.xsupport.dh)=0.5206 v(xpiesel.xsupport.dk)=0.6862 v(xpiesel.xsupport.dv)=0.6232
+ v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nref)=0.9470 v(xpiesel.xsupport.oc)=0.0037
+ v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-1.1314-0.99*iload} v(xpiesel.xsupport.pcc)={vdd-1.1314-0.99*iload}
+ v(xpiesel.xsupport.px)={vdd-1.1896-0.99*iload} v(xpiesel.xsupport.py)={vdd-1.1899-0.99*iload} v(xpiesel.xsupport.q1)=0.7548 v(xpiesel.xsupport.qn)=0.0020
+ v(xpiesel.xsupport.qo)={vdd-1.2570} v(xpiesel.xsupport.s1)=0.7507 v(xpiesel.xsupport.sn)=0.0020 v(xpiesel.xsupport.so)={vdd-1.2643}
+ v(xpiesel.xsupport.su)={vdd-1.2052} v(xpiesel.xsupport.w1)=0.7954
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
+ v(xpiesel.eaout)={vdd-1.0758-1.00*iload} v(xpiesel.fold_a)=0.4482 v(xpiesel.fold_b)=0.4484 v(xpiesel.ib_buf)=0.8375
+ v(xpiesel.ib_cmp)=0.8545 v(xpiesel.ib_ea)={vdd-1.1844-1.00*iload} v(xpiesel.in_a)=0.4041 v(xpiesel.in_b)=0.4041
+ v(xpiesel.tail)=0.8971 v(xpiesel.vbg)=0.5973 v(xpiesel.vcas)={1.7950-1.00*iload} v(xpiesel.vg)={vdd-1.0758-1.00*iload}
+ v(xpiesel.vmid)={vdd-1.1063-1.00*iload} v(vref)=0.5973 v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.4585-1.00*iload}
+ v(xpiesel.xamp.lb)={vdd-0.4584-1.00*iload} v(xpiesel.xamp.nr)=0.7763 v(xpiesel.xamp.pl)={vdd-0.9458-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.0151-1.00*iload}
+ v(xpiesel.xamp.ra)={vdd-0.1394-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1394-1.00*iload} v(xpiesel.xamp.rc)=0.1243 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xamp.rr)=0.1651 v(xpiesel.xamp.rv)=0.1654 v(xpiesel.xamp.sa)=0.1654 v(xpiesel.xamp.sb)=0.1654
+ v(xpiesel.xamp.vcn)=1.0392 v(xpiesel.xbank.da0)=0.4519 v(xpiesel.xbank.da1)=0.8971 v(xpiesel.xbank.da2)=0.8971
+ v(xpiesel.xbank.da3)=0.8971 v(xpiesel.xbank.da4)=0.8971 v(xpiesel.xbank.da5)=0.8971 v(xpiesel.xbank.da6)=0.8971
+ v(xpiesel.xbank.da7)=0.8971 v(xpiesel.xbank.db0)=0.4521 v(xpiesel.xbank.db1)=0.8971 v(xpiesel.xbank.db2)=0.8971
+ v(xpiesel.xbank.db3)=0.8971 v(xpiesel.xbank.db4)=0.8971 v(xpiesel.xbank.db5)=0.8971 v(xpiesel.xbank.db6)=0.8971
+ v(xpiesel.xbank.db7)=0.8971 v(xpiesel.xbuffer.xamp.fold_minus)=0.8489 v(xpiesel.xbuffer.xamp.fold_plus)={0.8495-1.21*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.5349-400.35*iload}
+ v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2979-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2974-1.57*iload} v(xpiesel.xbuffer.xamp.miller)=0.5973 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.7423-0.99*iload}
+ v(xpiesel.xbuffer.xamp.ncasc)=1.6170 v(xpiesel.xbuffer.xamp.pbias)={vdd-0.9873-1.00*iload} v(xpiesel.xbuffer.xamp.stack)=0.8424 v(xpiesel.xbuffer.xamp.tail)=1.0963
+ v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.gatemid)=0.0558 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-0.0292-1.00*iload} v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000
+ v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000 v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcore.ma)={vdd-1.0777-1.00*iload} v(xpiesel.xcore.mb)={vdd-1.0777-1.00*iload} v(xpiesel.xcore.mo)={vdd-1.0776-1.00*iload} v(xpiesel.xshift.core_okb)=0.0000
+ v(xpiesel.xshift.decisionb)=1.3200 v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.3564-0.79*iload} v(xpiesel.xshift.sense)=0.0006
+ v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.c1)=0.5262 v(xpiesel.xsupport.cn)=0.0077 v(xpiesel.xsupport.co)=1.0780
+ v(xpiesel.xsupport.cq)=0.9182 v(xpiesel.xsupport.cs1)={vdd-1.0782-1.00*iload} v(xpiesel.xsupport.ct)=1.1363 v(xpiesel.xsupport.cw)=0.9502
+ v(xpiesel.xsupport.det)=0.5281 v(xpiesel.xsupport.dh)=0.2640 v(xpiesel.xsupport.dk)=0.4161 v(xpiesel.xsupport.dv)=0.8309
+ v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nref)=0.7971 v(xpiesel.xsupport.oc)=0.0120
+ v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-0.9994-1.00*iload} v(xpiesel.xsupport.pcc)={vdd-0.9994-1.00*iload}
+ v(xpiesel.xsupport.px)={vdd-1.0802-1.00*iload} v(xpiesel.xsupport.py)={vdd-1.0803-1.00*iload} v(xpiesel.xsupport.q1)=0.5484 v(xpiesel.xsupport.qn)=0.0131
+ v(xpiesel.xsupport.qo)=0.8502 v(xpiesel.xsupport.s1)=0.5454 v(xpiesel.xsupport.sn)=0.0047 v(xpiesel.xsupport.so)=1.4350
+ v(xpiesel.xsupport.su)=1.4615 v(xpiesel.xsupport.w1)=0.5923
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
+ v(xpiesel.eaout)={vdd-1.1371-1.00*iload} v(xpiesel.fold_a)=0.4135 v(xpiesel.fold_b)=0.4135 v(xpiesel.ib_buf)=0.9087
+ v(xpiesel.ib_cmp)=0.9208 v(xpiesel.ib_ea)={vdd-1.2301-1.00*iload} v(xpiesel.in_a)=0.5465 v(xpiesel.in_b)=0.5465
+ v(xpiesel.tail)=1.1937 v(xpiesel.vbg)=0.5997 v(xpiesel.vcas)={1.3216-1.00*iload} v(xpiesel.vg)={vdd-1.1371-1.00*iload}
+ v(xpiesel.vmid)={vdd-1.1665-1.00*iload} v(vref)=0.5997 v(xpiesel.xamp.cn)={vdd-0.0001-1.00*iload} v(xpiesel.xamp.la)={vdd-0.4417-1.00*iload}
+ v(xpiesel.xamp.lb)={vdd-0.4417-1.00*iload} v(xpiesel.xamp.nr)=0.8898 v(xpiesel.xamp.pl)={vdd-1.0716-1.00*iload} v(xpiesel.xamp.pq)={vdd-1.1439-1.00*iload}
+ v(xpiesel.xamp.ra)={vdd-0.1452-1.00*iload} v(xpiesel.xamp.rb)={vdd-0.1452-1.00*iload} v(xpiesel.xamp.rc)=0.1283 v(xpiesel.xamp.rn)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xamp.rr)=0.1683 v(xpiesel.xamp.rv)=0.1685 v(xpiesel.xamp.sa)=0.1684 v(xpiesel.xamp.sb)=0.1684
+ v(xpiesel.xamp.vcn)=1.1157 v(xpiesel.xbank.da0)=0.4165 v(xpiesel.xbank.da1)=1.1937 v(xpiesel.xbank.da2)=1.1937
+ v(xpiesel.xbank.da3)=1.1937 v(xpiesel.xbank.da4)=1.1937 v(xpiesel.xbank.da5)=1.1937 v(xpiesel.xbank.da6)=1.1937
+ v(xpiesel.xbank.da7)=1.1937 v(xpiesel.xbank.db0)=0.4165 v(xpiesel.xbank.db1)=1.1937 v(xpiesel.xbank.db2)=1.1937
+ v(xpiesel.xbank.db3)=1.1937 v(xpiesel.xbank.db4)=1.1937 v(xpiesel.xbank.db5)=1.1937 v(xpiesel.xbank.db6)=1.1937
+ v(xpiesel.xbank.db7)=1.1937 v(xpiesel.xbuffer.xamp.fold_minus)=0.9182 v(xpiesel.xbuffer.xamp.fold_plus)={0.9188-1.28*iload} v(xpiesel.xbuffer.xamp.gate)={vdd-0.6779-366.55*iload}
+ v(xpiesel.xbuffer.xamp.load_minus)={vdd-0.2528-1.00*iload} v(xpiesel.xbuffer.xamp.load_plus)={vdd-0.2526-1.33*iload} v(xpiesel.xbuffer.xamp.miller)=0.5997 v(xpiesel.xbuffer.xamp.mirror)={vdd-0.8561-1.00*iload}
+ v(xpiesel.xbuffer.xamp.ncasc)={vdd-1.4930} v(xpiesel.xbuffer.xamp.pbias)={vdd-1.0600-1.00*iload} v(xpiesel.xbuffer.xamp.stack)=0.9138 v(xpiesel.xbuffer.xamp.tail)=1.2529
+ v(xpiesel.xcomparator.clk)=0.0000 v(xpiesel.xcomparator.common)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.gatemid)=0.0553 v(xpiesel.xcomparator.lm)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.lp)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.off)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.outp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.prem)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.prep)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.q)=0.0000 v(xpiesel.xcomparator.qa)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.qb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.qc)={vdd-0.0252-1.00*iload} v(xpiesel.xcomparator.qd)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.setm)=0.0000
+ v(xpiesel.xcomparator.setp)=0.0000 v(xpiesel.xcomparator.strobeb)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail1)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.tail2)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcomparator.tailcopy1)=0.0000 v(xpiesel.xcomparator.tailcopy2)=0.0000 v(xpiesel.xcomparator.xm)={vdd-0.0001-1.00*iload} v(xpiesel.xcomparator.xp)={vdd-0.0001-1.00*iload}
+ v(xpiesel.xcore.ma)={vdd-1.1367-1.00*iload} v(xpiesel.xcore.mb)={vdd-1.1367-1.00*iload} v(xpiesel.xcore.mo)={vdd-1.1367-1.00*iload} v(xpiesel.xshift.core_okb)=0.0000
+ v(xpiesel.xshift.decisionb)=1.2000 v(xpiesel.xshift.lvoff)=0.0000 v(xpiesel.xshift.pullup)={vdd-0.2911-0.79*iload} v(xpiesel.xshift.sense)=0.0005
+ v(xpiesel.xshift.senseb)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.c1)=0.6405 v(xpiesel.xsupport.cn)=0.0034 v(xpiesel.xsupport.co)=1.4932
+ v(xpiesel.xsupport.cq)=1.2216 v(xpiesel.xsupport.cs1)={vdd-1.1384-1.00*iload} v(xpiesel.xsupport.ct)=1.5191 v(xpiesel.xsupport.cw)=1.2061
+ v(xpiesel.xsupport.det)=0.7763 v(xpiesel.xsupport.dh)=0.3881 v(xpiesel.xsupport.dk)=0.5646 v(xpiesel.xsupport.dv)=0.7617
+ v(xpiesel.xsupport.na)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nor)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.nref)=0.8750 v(xpiesel.xsupport.oc)=0.0054
+ v(xpiesel.xsupport.ocn)={vdd-0.0001-1.00*iload} v(xpiesel.xsupport.okn)=0.0000 v(xpiesel.xsupport.pbb)={vdd-1.0711-1.00*iload} v(xpiesel.xsupport.pcc)={vdd-1.0711-1.00*iload}
+ v(xpiesel.xsupport.px)={vdd-1.1393-1.00*iload} v(xpiesel.xsupport.py)={vdd-1.1394-1.00*iload} v(xpiesel.xsupport.q1)=0.6605 v(xpiesel.xsupport.qn)=0.0053
+ v(xpiesel.xsupport.qo)=1.1793 v(xpiesel.xsupport.s1)=0.6573 v(xpiesel.xsupport.sn)=0.0034 v(xpiesel.xsupport.so)=1.4978
+ v(xpiesel.xsupport.su)=1.5236 v(xpiesel.xsupport.w1)=0.7057
.endif
