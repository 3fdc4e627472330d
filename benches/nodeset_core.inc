* Operating point guess inside the filter core
* Each named net of lpf_core at its value in the nominal run at ss_1v08_m40C (extracted OTA,
* revision 7f202eb), written by benches/nodeset.tcl. The bias cell's rq and rs are left out,
* because KLU cannot add the diagonal entry that a nodeset needs there.
.nodeset v(xdut.xcore.ib1)=0.3111
.nodeset v(xdut.xcore.ib2)=0.3111
.nodeset v(xdut.xcore.ib3)=0.3111
.nodeset v(xdut.xcore.ib4)=0.3111
.nodeset v(xdut.xcore.ib5)=0.3111
.nodeset v(xdut.xcore.ib6)=0.3111
.nodeset v(xdut.xcore.ib7)=0.3111
.nodeset v(xdut.xcore.ib8)=0.3111
.nodeset v(xdut.xcore.n1n)=0.5725
.nodeset v(xdut.xcore.n1p)=0.5725
.nodeset v(xdut.xcore.nln)=0.5725
.nodeset v(xdut.xcore.nlp)=0.5725
.nodeset v(xdut.xcore.x1l.bsrc)=0.0025
.nodeset v(xdut.xcore.x1l.bsrc0)=0.0026
.nodeset v(xdut.xcore.x1l.cd)=0.612
.nodeset v(xdut.xcore.x1l.cmx)=0.3279
.nodeset v(xdut.xcore.x1l.cmy)=0.3279
.nodeset v(xdut.xcore.x1l.cx)=0.6007
.nodeset v(xdut.xcore.x1l.dn)=0.3364
.nodeset v(xdut.xcore.x1l.dp)=0.3364
.nodeset v(xdut.xcore.x1l.ea)=0.5675
.nodeset v(xdut.xcore.x1l.eb)=0.5552
.nodeset v(xdut.xcore.x1l.enb)=0
.nodeset v(xdut.xcore.x1l.et)=0.1473
.nodeset v(xdut.xcore.x1l.fn)=0.9571
.nodeset v(xdut.xcore.x1l.fp)=0.9571
.nodeset v(xdut.xcore.x1l.ga)=0.5552
.nodeset v(xdut.xcore.x1l.gb)=0.5675
.nodeset v(xdut.xcore.x1l.gn)=0.7414
.nodeset v(xdut.xcore.x1l.gp)=0.7414
.nodeset v(xdut.xcore.x1l.ksrc)=0.0023
.nodeset v(xdut.xcore.x1l.nk)=0.3245
.nodeset v(xdut.xcore.x1l.nkc)=0.9569
.nodeset v(xdut.xcore.x1l.pb)=0.597
.nodeset v(xdut.xcore.x1l.pbc)=0.2163
.nodeset v(xdut.xcore.x1l.rn)=0.5725
.nodeset v(xdut.xcore.x1l.rp)=0.5725
.nodeset v(xdut.xcore.x1l.sa)=0.1534
.nodeset v(xdut.xcore.x1l.sb)=0.1534
.nodeset v(xdut.xcore.x1l.sc)=0.1526
.nodeset v(xdut.xcore.x1l.sd)=0.1526
.nodeset v(xdut.xcore.x1l.se)=0.1522
.nodeset v(xdut.xcore.x1l.sense)=0.5725
.nodeset v(xdut.xcore.x1l.sf)=0.1522
.nodeset v(xdut.xcore.x1l.sn)=0.146
.nodeset v(xdut.xcore.x1l.sp)=0.146
.nodeset v(xdut.xcore.x1l.vbpc)=0.4656
.nodeset v(xdut.xcore.x1l.vr)=0.9604
.nodeset v(xdut.xcore.x1l.xn)=0.5719
.nodeset v(xdut.xcore.x1l.xp)=0.5719
.nodeset v(xdut.xcore.x3l.bsrc)=0.0025
.nodeset v(xdut.xcore.x3l.bsrc0)=0.0026
.nodeset v(xdut.xcore.x3l.cd)=0.612
.nodeset v(xdut.xcore.x3l.cmx)=0.3279
.nodeset v(xdut.xcore.x3l.cmy)=0.3279
.nodeset v(xdut.xcore.x3l.cx)=0.6007
.nodeset v(xdut.xcore.x3l.dn)=0.3364
.nodeset v(xdut.xcore.x3l.dp)=0.3364
.nodeset v(xdut.xcore.x3l.ea)=0.5675
.nodeset v(xdut.xcore.x3l.eb)=0.5552
.nodeset v(xdut.xcore.x3l.enb)=0
.nodeset v(xdut.xcore.x3l.et)=0.1473
.nodeset v(xdut.xcore.x3l.fn)=0.9571
.nodeset v(xdut.xcore.x3l.fp)=0.9571
.nodeset v(xdut.xcore.x3l.ga)=0.5552
.nodeset v(xdut.xcore.x3l.gb)=0.5675
.nodeset v(xdut.xcore.x3l.gn)=0.7414
.nodeset v(xdut.xcore.x3l.gp)=0.7414
.nodeset v(xdut.xcore.x3l.ksrc)=0.0023
.nodeset v(xdut.xcore.x3l.nk)=0.3245
.nodeset v(xdut.xcore.x3l.nkc)=0.9569
.nodeset v(xdut.xcore.x3l.pb)=0.597
.nodeset v(xdut.xcore.x3l.pbc)=0.2163
.nodeset v(xdut.xcore.x3l.rn)=0.5725
.nodeset v(xdut.xcore.x3l.rp)=0.5725
.nodeset v(xdut.xcore.x3l.sa)=0.1534
.nodeset v(xdut.xcore.x3l.sb)=0.1534
.nodeset v(xdut.xcore.x3l.sc)=0.1526
.nodeset v(xdut.xcore.x3l.sd)=0.1526
.nodeset v(xdut.xcore.x3l.se)=0.1522
.nodeset v(xdut.xcore.x3l.sense)=0.5725
.nodeset v(xdut.xcore.x3l.sf)=0.1522
.nodeset v(xdut.xcore.x3l.sn)=0.146
.nodeset v(xdut.xcore.x3l.sp)=0.146
.nodeset v(xdut.xcore.x3l.vbpc)=0.4656
.nodeset v(xdut.xcore.x3l.vr)=0.9604
.nodeset v(xdut.xcore.x3l.xn)=0.5719
.nodeset v(xdut.xcore.x3l.xp)=0.5719
.nodeset v(xdut.xcore.xbias.d2)=0.4295
.nodeset v(xdut.xcore.xbias.ena)=1.08
.nodeset v(xdut.xcore.xbias.enb)=0
.nodeset v(xdut.xcore.xbias.nb)=0.4415
.nodeset v(xdut.xcore.xbias.nc)=0.8412
.nodeset v(xdut.xcore.xbias.ns)=0.0658
.nodeset v(xdut.xcore.xbias.pb)=0.5512
.nodeset v(xdut.xcore.xbias.ra)=0.1644
.nodeset v(xdut.xcore.xbias.rd)=0.1654
.nodeset v(xdut.xcore.xbias.sp)=1.08
.nodeset v(xdut.xcore.xbias.sq)=1.054
.nodeset v(xdut.xcore.xbias.su)=0.0001
.nodeset v(xdut.xcore.xc1.d0n)=0
.nodeset v(xdut.xcore.xc1.d0p)=0
.nodeset v(xdut.xcore.xc1.d1n)=0
.nodeset v(xdut.xcore.xc1.d1p)=0
.nodeset v(xdut.xcore.xc1.d2n)=0
.nodeset v(xdut.xcore.xc1.d2p)=0
.nodeset v(xdut.xcore.xc1.d3n)=0
.nodeset v(xdut.xcore.xc1.d3p)=0
.nodeset v(xdut.xcore.xc1.g0)=0
.nodeset v(xdut.xcore.xc1.g1)=0
.nodeset v(xdut.xcore.xc1.g2)=0
.nodeset v(xdut.xcore.xc1.g3)=1.08
.nodeset v(xdut.xcore.xc1.t0b)=1.08
.nodeset v(xdut.xcore.xc1.t1b)=1.08
.nodeset v(xdut.xcore.xc1.t2b)=1.08
.nodeset v(xdut.xcore.xc1.t3b)=0
.nodeset v(xdut.xcore.xc2n.g0)=0
.nodeset v(xdut.xcore.xc2n.g1)=0
.nodeset v(xdut.xcore.xc2n.g2)=0
.nodeset v(xdut.xcore.xc2n.g3)=1.08
.nodeset v(xdut.xcore.xc2n.m0n)=0
.nodeset v(xdut.xcore.xc2n.m0p)=0
.nodeset v(xdut.xcore.xc2n.m1n)=0
.nodeset v(xdut.xcore.xc2n.m1p)=0
.nodeset v(xdut.xcore.xc2n.m2n)=0
.nodeset v(xdut.xcore.xc2n.m2p)=0
.nodeset v(xdut.xcore.xc2n.m3n)=0.0602
.nodeset v(xdut.xcore.xc2n.m3p)=0.0602
.nodeset v(xdut.xcore.xc2n.t0b)=1.08
.nodeset v(xdut.xcore.xc2n.t1b)=1.08
.nodeset v(xdut.xcore.xc2n.t2b)=1.08
.nodeset v(xdut.xcore.xc2n.t3b)=0
.nodeset v(xdut.xcore.xc2p.g0)=0
.nodeset v(xdut.xcore.xc2p.g1)=0
.nodeset v(xdut.xcore.xc2p.g2)=0
.nodeset v(xdut.xcore.xc2p.g3)=1.08
.nodeset v(xdut.xcore.xc2p.m0n)=0
.nodeset v(xdut.xcore.xc2p.m0p)=0
.nodeset v(xdut.xcore.xc2p.m1n)=0
.nodeset v(xdut.xcore.xc2p.m1p)=0
.nodeset v(xdut.xcore.xc2p.m2n)=0
.nodeset v(xdut.xcore.xc2p.m2p)=0
.nodeset v(xdut.xcore.xc2p.m3n)=0.0602
.nodeset v(xdut.xcore.xc2p.m3p)=0.0602
.nodeset v(xdut.xcore.xc2p.t0b)=1.08
.nodeset v(xdut.xcore.xc2p.t1b)=1.08
.nodeset v(xdut.xcore.xc2p.t2b)=1.08
.nodeset v(xdut.xcore.xc2p.t3b)=0
.nodeset v(xdut.xcore.xc3.d0n)=0
.nodeset v(xdut.xcore.xc3.d0p)=0
.nodeset v(xdut.xcore.xc3.d1n)=0
.nodeset v(xdut.xcore.xc3.d1p)=0
.nodeset v(xdut.xcore.xc3.d2n)=0
.nodeset v(xdut.xcore.xc3.d2p)=0
.nodeset v(xdut.xcore.xc3.d3n)=0
.nodeset v(xdut.xcore.xc3.d3p)=0
.nodeset v(xdut.xcore.xc3.g0)=0
.nodeset v(xdut.xcore.xc3.g1)=0
.nodeset v(xdut.xcore.xc3.g2)=0
.nodeset v(xdut.xcore.xc3.g3)=1.08
.nodeset v(xdut.xcore.xc3.t0b)=1.08
.nodeset v(xdut.xcore.xc3.t1b)=1.08
.nodeset v(xdut.xcore.xc3.t2b)=1.08
.nodeset v(xdut.xcore.xc3.t3b)=0
.nodeset v(xdut.xcore.xcl.d0n)=0
.nodeset v(xdut.xcore.xcl.d0p)=0
.nodeset v(xdut.xcore.xcl.d1n)=0
.nodeset v(xdut.xcore.xcl.d1p)=0
.nodeset v(xdut.xcore.xcl.d2n)=0
.nodeset v(xdut.xcore.xcl.d2p)=0
.nodeset v(xdut.xcore.xcl.d3n)=0
.nodeset v(xdut.xcore.xcl.d3p)=0
.nodeset v(xdut.xcore.xcl.g0)=0
.nodeset v(xdut.xcore.xcl.g1)=0
.nodeset v(xdut.xcore.xcl.g2)=0
.nodeset v(xdut.xcore.xcl.g3)=1.08
.nodeset v(xdut.xcore.xcl.t0b)=1.08
.nodeset v(xdut.xcore.xcl.t1b)=1.08
.nodeset v(xdut.xcore.xcl.t2b)=1.08
.nodeset v(xdut.xcore.xcl.t3b)=0
.nodeset v(xdut.xcore.xin1.bsrc)=0.0025
.nodeset v(xdut.xcore.xin1.bsrc0)=0.0026
.nodeset v(xdut.xcore.xin1.cd)=0.612
.nodeset v(xdut.xcore.xin1.cmx)=0.3279
.nodeset v(xdut.xcore.xin1.cmy)=0.3279
.nodeset v(xdut.xcore.xin1.cx)=0.6007
.nodeset v(xdut.xcore.xin1.dn)=0.3364
.nodeset v(xdut.xcore.xin1.dp)=0.3364
.nodeset v(xdut.xcore.xin1.ea)=0.5675
.nodeset v(xdut.xcore.xin1.eb)=0.5552
.nodeset v(xdut.xcore.xin1.enb)=0
.nodeset v(xdut.xcore.xin1.et)=0.1473
.nodeset v(xdut.xcore.xin1.fn)=0.9571
.nodeset v(xdut.xcore.xin1.fp)=0.9571
.nodeset v(xdut.xcore.xin1.ga)=0.5552
.nodeset v(xdut.xcore.xin1.gb)=0.5675
.nodeset v(xdut.xcore.xin1.gn)=0.7414
.nodeset v(xdut.xcore.xin1.gp)=0.7414
.nodeset v(xdut.xcore.xin1.ksrc)=0.0023
.nodeset v(xdut.xcore.xin1.nk)=0.3245
.nodeset v(xdut.xcore.xin1.nkc)=0.9569
.nodeset v(xdut.xcore.xin1.pb)=0.597
.nodeset v(xdut.xcore.xin1.pbc)=0.2163
.nodeset v(xdut.xcore.xin1.rn)=0.5725
.nodeset v(xdut.xcore.xin1.rp)=0.5725
.nodeset v(xdut.xcore.xin1.sa)=0.1556
.nodeset v(xdut.xcore.xin1.sb)=0.1556
.nodeset v(xdut.xcore.xin1.sc)=0.1547
.nodeset v(xdut.xcore.xin1.sd)=0.1547
.nodeset v(xdut.xcore.xin1.se)=0.1544
.nodeset v(xdut.xcore.xin1.sense)=0.5725
.nodeset v(xdut.xcore.xin1.sf)=0.1544
.nodeset v(xdut.xcore.xin1.sn)=0.1482
.nodeset v(xdut.xcore.xin1.sp)=0.1482
.nodeset v(xdut.xcore.xin1.vbpc)=0.4656
.nodeset v(xdut.xcore.xin1.vr)=0.9604
.nodeset v(xdut.xcore.xin1.xn)=0.5718
.nodeset v(xdut.xcore.xin1.xp)=0.5718
.nodeset v(xdut.xcore.xin2.bsrc)=0.0025
.nodeset v(xdut.xcore.xin2.bsrc0)=0.0026
.nodeset v(xdut.xcore.xin2.cd)=0.612
.nodeset v(xdut.xcore.xin2.cmx)=0.3279
.nodeset v(xdut.xcore.xin2.cmy)=0.3279
.nodeset v(xdut.xcore.xin2.cx)=0.6007
.nodeset v(xdut.xcore.xin2.dn)=0.3364
.nodeset v(xdut.xcore.xin2.dp)=0.3364
.nodeset v(xdut.xcore.xin2.ea)=0.5675
.nodeset v(xdut.xcore.xin2.eb)=0.5552
.nodeset v(xdut.xcore.xin2.enb)=0
.nodeset v(xdut.xcore.xin2.et)=0.1473
.nodeset v(xdut.xcore.xin2.fn)=0.9571
.nodeset v(xdut.xcore.xin2.fp)=0.9571
.nodeset v(xdut.xcore.xin2.ga)=0.5552
.nodeset v(xdut.xcore.xin2.gb)=0.5675
.nodeset v(xdut.xcore.xin2.gn)=0.7414
.nodeset v(xdut.xcore.xin2.gp)=0.7414
.nodeset v(xdut.xcore.xin2.ksrc)=0.0023
.nodeset v(xdut.xcore.xin2.nk)=0.3245
.nodeset v(xdut.xcore.xin2.nkc)=0.9569
.nodeset v(xdut.xcore.xin2.pb)=0.597
.nodeset v(xdut.xcore.xin2.pbc)=0.2163
.nodeset v(xdut.xcore.xin2.rn)=0.5725
.nodeset v(xdut.xcore.xin2.rp)=0.5725
.nodeset v(xdut.xcore.xin2.sa)=0.1556
.nodeset v(xdut.xcore.xin2.sb)=0.1556
.nodeset v(xdut.xcore.xin2.sc)=0.1547
.nodeset v(xdut.xcore.xin2.sd)=0.1547
.nodeset v(xdut.xcore.xin2.se)=0.1544
.nodeset v(xdut.xcore.xin2.sense)=0.5725
.nodeset v(xdut.xcore.xin2.sf)=0.1544
.nodeset v(xdut.xcore.xin2.sn)=0.1482
.nodeset v(xdut.xcore.xin2.sp)=0.1482
.nodeset v(xdut.xcore.xin2.vbpc)=0.4656
.nodeset v(xdut.xcore.xin2.vr)=0.9604
.nodeset v(xdut.xcore.xin2.xn)=0.5718
.nodeset v(xdut.xcore.xin2.xp)=0.5718
.nodeset v(xdut.xcore.xl1.bsrc)=0.0025
.nodeset v(xdut.xcore.xl1.bsrc0)=0.0026
.nodeset v(xdut.xcore.xl1.cd)=0.612
.nodeset v(xdut.xcore.xl1.cmx)=0.3279
.nodeset v(xdut.xcore.xl1.cmy)=0.3279
.nodeset v(xdut.xcore.xl1.cx)=0.6007
.nodeset v(xdut.xcore.xl1.dn)=0.3364
.nodeset v(xdut.xcore.xl1.dp)=0.3364
.nodeset v(xdut.xcore.xl1.ea)=0.5675
.nodeset v(xdut.xcore.xl1.eb)=0.5552
.nodeset v(xdut.xcore.xl1.enb)=0
.nodeset v(xdut.xcore.xl1.et)=0.1473
.nodeset v(xdut.xcore.xl1.fn)=0.9571
.nodeset v(xdut.xcore.xl1.fp)=0.9571
.nodeset v(xdut.xcore.xl1.ga)=0.5552
.nodeset v(xdut.xcore.xl1.gb)=0.5675
.nodeset v(xdut.xcore.xl1.gn)=0.7414
.nodeset v(xdut.xcore.xl1.gp)=0.7414
.nodeset v(xdut.xcore.xl1.ksrc)=0.0023
.nodeset v(xdut.xcore.xl1.nk)=0.3245
.nodeset v(xdut.xcore.xl1.nkc)=0.9569
.nodeset v(xdut.xcore.xl1.pb)=0.597
.nodeset v(xdut.xcore.xl1.pbc)=0.2163
.nodeset v(xdut.xcore.xl1.rn)=0.5725
.nodeset v(xdut.xcore.xl1.rp)=0.5725
.nodeset v(xdut.xcore.xl1.sa)=0.1534
.nodeset v(xdut.xcore.xl1.sb)=0.1534
.nodeset v(xdut.xcore.xl1.sc)=0.1526
.nodeset v(xdut.xcore.xl1.sd)=0.1526
.nodeset v(xdut.xcore.xl1.se)=0.1522
.nodeset v(xdut.xcore.xl1.sense)=0.5725
.nodeset v(xdut.xcore.xl1.sf)=0.1522
.nodeset v(xdut.xcore.xl1.sn)=0.146
.nodeset v(xdut.xcore.xl1.sp)=0.146
.nodeset v(xdut.xcore.xl1.vbpc)=0.4656
.nodeset v(xdut.xcore.xl1.vr)=0.9604
.nodeset v(xdut.xcore.xl1.xn)=0.5719
.nodeset v(xdut.xcore.xl1.xp)=0.5719
.nodeset v(xdut.xcore.xl3.bsrc)=0.0025
.nodeset v(xdut.xcore.xl3.bsrc0)=0.0026
.nodeset v(xdut.xcore.xl3.cd)=0.612
.nodeset v(xdut.xcore.xl3.cmx)=0.3279
.nodeset v(xdut.xcore.xl3.cmy)=0.3279
.nodeset v(xdut.xcore.xl3.cx)=0.6007
.nodeset v(xdut.xcore.xl3.dn)=0.3364
.nodeset v(xdut.xcore.xl3.dp)=0.3364
.nodeset v(xdut.xcore.xl3.ea)=0.5675
.nodeset v(xdut.xcore.xl3.eb)=0.5552
.nodeset v(xdut.xcore.xl3.enb)=0
.nodeset v(xdut.xcore.xl3.et)=0.1473
.nodeset v(xdut.xcore.xl3.fn)=0.9571
.nodeset v(xdut.xcore.xl3.fp)=0.9571
.nodeset v(xdut.xcore.xl3.ga)=0.5552
.nodeset v(xdut.xcore.xl3.gb)=0.5675
.nodeset v(xdut.xcore.xl3.gn)=0.7414
.nodeset v(xdut.xcore.xl3.gp)=0.7414
.nodeset v(xdut.xcore.xl3.ksrc)=0.0023
.nodeset v(xdut.xcore.xl3.nk)=0.3245
.nodeset v(xdut.xcore.xl3.nkc)=0.9569
.nodeset v(xdut.xcore.xl3.pb)=0.597
.nodeset v(xdut.xcore.xl3.pbc)=0.2163
.nodeset v(xdut.xcore.xl3.rn)=0.5725
.nodeset v(xdut.xcore.xl3.rp)=0.5725
.nodeset v(xdut.xcore.xl3.sa)=0.1534
.nodeset v(xdut.xcore.xl3.sb)=0.1534
.nodeset v(xdut.xcore.xl3.sc)=0.1526
.nodeset v(xdut.xcore.xl3.sd)=0.1526
.nodeset v(xdut.xcore.xl3.se)=0.1522
.nodeset v(xdut.xcore.xl3.sense)=0.5725
.nodeset v(xdut.xcore.xl3.sf)=0.1522
.nodeset v(xdut.xcore.xl3.sn)=0.146
.nodeset v(xdut.xcore.xl3.sp)=0.146
.nodeset v(xdut.xcore.xl3.vbpc)=0.4656
.nodeset v(xdut.xcore.xl3.vr)=0.9604
.nodeset v(xdut.xcore.xl3.xn)=0.5719
.nodeset v(xdut.xcore.xl3.xp)=0.5719
.nodeset v(xdut.xcore.xrl.bsrc)=0.0025
.nodeset v(xdut.xcore.xrl.bsrc0)=0.0026
.nodeset v(xdut.xcore.xrl.cd)=0.612
.nodeset v(xdut.xcore.xrl.cmx)=0.3279
.nodeset v(xdut.xcore.xrl.cmy)=0.3279
.nodeset v(xdut.xcore.xrl.cx)=0.6007
.nodeset v(xdut.xcore.xrl.dn)=0.3364
.nodeset v(xdut.xcore.xrl.dp)=0.3364
.nodeset v(xdut.xcore.xrl.ea)=0.5675
.nodeset v(xdut.xcore.xrl.eb)=0.5552
.nodeset v(xdut.xcore.xrl.enb)=0
.nodeset v(xdut.xcore.xrl.et)=0.1473
.nodeset v(xdut.xcore.xrl.fn)=0.9571
.nodeset v(xdut.xcore.xrl.fp)=0.9571
.nodeset v(xdut.xcore.xrl.ga)=0.5552
.nodeset v(xdut.xcore.xrl.gb)=0.5675
.nodeset v(xdut.xcore.xrl.gn)=0.7414
.nodeset v(xdut.xcore.xrl.gp)=0.7414
.nodeset v(xdut.xcore.xrl.ksrc)=0.0023
.nodeset v(xdut.xcore.xrl.nk)=0.3245
.nodeset v(xdut.xcore.xrl.nkc)=0.9569
.nodeset v(xdut.xcore.xrl.pb)=0.597
.nodeset v(xdut.xcore.xrl.pbc)=0.2163
.nodeset v(xdut.xcore.xrl.rn)=0.5725
.nodeset v(xdut.xcore.xrl.rp)=0.5725
.nodeset v(xdut.xcore.xrl.sa)=0.1534
.nodeset v(xdut.xcore.xrl.sb)=0.1534
.nodeset v(xdut.xcore.xrl.sc)=0.1526
.nodeset v(xdut.xcore.xrl.sd)=0.1526
.nodeset v(xdut.xcore.xrl.se)=0.1522
.nodeset v(xdut.xcore.xrl.sense)=0.5725
.nodeset v(xdut.xcore.xrl.sf)=0.1522
.nodeset v(xdut.xcore.xrl.sn)=0.146
.nodeset v(xdut.xcore.xrl.sp)=0.146
.nodeset v(xdut.xcore.xrl.vbpc)=0.4656
.nodeset v(xdut.xcore.xrl.vr)=0.9604
.nodeset v(xdut.xcore.xrl.xn)=0.5719
.nodeset v(xdut.xcore.xrl.xp)=0.5719
.nodeset v(xdut.xcore.xrs.bsrc)=0.0025
.nodeset v(xdut.xcore.xrs.bsrc0)=0.0026
.nodeset v(xdut.xcore.xrs.cd)=0.612
.nodeset v(xdut.xcore.xrs.cmx)=0.3279
.nodeset v(xdut.xcore.xrs.cmy)=0.3279
.nodeset v(xdut.xcore.xrs.cx)=0.6007
.nodeset v(xdut.xcore.xrs.dn)=0.3364
.nodeset v(xdut.xcore.xrs.dp)=0.3364
.nodeset v(xdut.xcore.xrs.ea)=0.5675
.nodeset v(xdut.xcore.xrs.eb)=0.5552
.nodeset v(xdut.xcore.xrs.enb)=0
.nodeset v(xdut.xcore.xrs.et)=0.1473
.nodeset v(xdut.xcore.xrs.fn)=0.9571
.nodeset v(xdut.xcore.xrs.fp)=0.9571
.nodeset v(xdut.xcore.xrs.ga)=0.5552
.nodeset v(xdut.xcore.xrs.gb)=0.5675
.nodeset v(xdut.xcore.xrs.gn)=0.7414
.nodeset v(xdut.xcore.xrs.gp)=0.7414
.nodeset v(xdut.xcore.xrs.ksrc)=0.0023
.nodeset v(xdut.xcore.xrs.nk)=0.3245
.nodeset v(xdut.xcore.xrs.nkc)=0.9569
.nodeset v(xdut.xcore.xrs.pb)=0.597
.nodeset v(xdut.xcore.xrs.pbc)=0.2163
.nodeset v(xdut.xcore.xrs.rn)=0.5725
.nodeset v(xdut.xcore.xrs.rp)=0.5725
.nodeset v(xdut.xcore.xrs.sa)=0.1534
.nodeset v(xdut.xcore.xrs.sb)=0.1534
.nodeset v(xdut.xcore.xrs.sc)=0.1526
.nodeset v(xdut.xcore.xrs.sd)=0.1526
.nodeset v(xdut.xcore.xrs.se)=0.1522
.nodeset v(xdut.xcore.xrs.sense)=0.5725
.nodeset v(xdut.xcore.xrs.sf)=0.1522
.nodeset v(xdut.xcore.xrs.sn)=0.146
.nodeset v(xdut.xcore.xrs.sp)=0.146
.nodeset v(xdut.xcore.xrs.vbpc)=0.4656
.nodeset v(xdut.xcore.xrs.vr)=0.9604
.nodeset v(xdut.xcore.xrs.xn)=0.5719
.nodeset v(xdut.xcore.xrs.xp)=0.5719
