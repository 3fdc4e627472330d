* OTA block bench operating point guess
* Each named net at its value in the run at ss_1v08_m40C (extracted OTA, revision 7f202eb),
* written by benches/nodeset.tcl. Every stepping method fails there and the operating point comes
* from the transient fallback, about 30 s for each analysis. From this guess it converges at once.
.nodeset v(cii)=0.3279
.nodeset v(cio)=0.3279
.nodeset v(cm2)=0.3294
.nodeset v(cm4)=0.3294
.nodeset v(cmc)=0.3279
.nodeset v(cmg)=0.332
.nodeset v(cmq)=0.3279
.nodeset v(cmy)=0.332
.nodeset v(cnode)=0.3279
.nodeset v(cvi)=0.3279
.nodeset v(cvo)=0.3279
.nodeset v(en)=1.08
.nodeset v(gn)=0.575
.nodeset v(gn1)=0.575
.nodeset v(gon)=0.575
.nodeset v(gop)=0.575
.nodeset v(gp)=0.575
.nodeset v(gp1)=0.575
.nodeset v(i2n)=0.575
.nodeset v(i2p)=0.575
.nodeset v(i4n)=0.575
.nodeset v(i4p)=0.575
.nodeset v(ib1)=0.3111
.nodeset v(ib2)=0.3111
.nodeset v(ib3)=0.3111
.nodeset v(ib4)=0.3111
.nodeset v(ib5)=0.3111
.nodeset v(ib6)=0.3111
.nodeset v(ib7)=0.3111
.nodeset v(ib8)=0.3111
.nodeset v(ibg)=0.3111
.nodeset v(icn)=0.575
.nodeset v(icp)=0.575
.nodeset v(ion)=0.5725
.nodeset v(iop)=0.5725
.nodeset v(l2n)=0.575
.nodeset v(l2p)=0.575
.nodeset v(l4n)=0.575
.nodeset v(l4p)=0.575
.nodeset v(no1)=0
.nodeset v(no2)=0
.nodeset v(o2n)=0.5734
.nodeset v(o2p)=0.5734
.nodeset v(o4n)=0.5734
.nodeset v(o4p)=0.5734
.nodeset v(ocn)=0.5725
.nodeset v(ocp)=0.5725
.nodeset v(oqn)=0.5725
.nodeset v(oqp)=0.5725
.nodeset v(s2n)=0.575
.nodeset v(s2p)=0.575
.nodeset v(s4n)=0.575
.nodeset v(s4p)=0.575
.nodeset v(scm)=0.575
.nodeset v(sgn)=0.575
.nodeset v(sgp)=0.575
.nodeset v(tk)=-40
.nodeset v(vcm)=0.575
.nodeset v(vcmo)=0.575
.nodeset v(von)=0.5725
.nodeset v(vop)=0.5725
.nodeset v(yon)=0.575
.nodeset v(yop)=0.575
.nodeset v(x2.bsrc)=0.0025
.nodeset v(x2.bsrc0)=0.0026
.nodeset v(x2.cd)=0.612
.nodeset v(x2.cmx)=0.3294
.nodeset v(x2.cmy)=0.3294
.nodeset v(x2.cx)=0.6007
.nodeset v(x2.dn)=0.3364
.nodeset v(x2.dp)=0.3364
.nodeset v(x2.ea)=0.5651
.nodeset v(x2.eb)=0.5573
.nodeset v(x2.enb)=0
.nodeset v(x2.et)=0.1476
.nodeset v(x2.fn)=0.9571
.nodeset v(x2.fp)=0.9571
.nodeset v(x2.ga)=0.5573
.nodeset v(x2.gb)=0.5651
.nodeset v(x2.gn)=0.7417
.nodeset v(x2.gp)=0.7417
.nodeset v(x2.ksrc)=0.0024
.nodeset v(x2.nk)=0.3245
.nodeset v(x2.nkc)=0.9569
.nodeset v(x2.pb)=0.597
.nodeset v(x2.pbc)=0.2163
.nodeset v(x2.rn)=0.5734
.nodeset v(x2.rp)=0.5734
.nodeset v(x2.sa)=0.1556
.nodeset v(x2.sb)=0.1556
.nodeset v(x2.sc)=0.1547
.nodeset v(x2.sd)=0.1547
.nodeset v(x2.se)=0.1544
.nodeset v(x2.sense)=0.5734
.nodeset v(x2.sf)=0.1544
.nodeset v(x2.sn)=0.1482
.nodeset v(x2.sp)=0.1482
.nodeset v(x2.vbpc)=0.4656
.nodeset v(x2.vr)=0.9604
.nodeset v(x2.xn)=0.5718
.nodeset v(x2.xp)=0.5718
.nodeset v(x4.bsrc)=0.0025
.nodeset v(x4.bsrc0)=0.0026
.nodeset v(x4.cd)=0.612
.nodeset v(x4.cmx)=0.3294
.nodeset v(x4.cmy)=0.3294
.nodeset v(x4.cx)=0.6007
.nodeset v(x4.dn)=0.3364
.nodeset v(x4.dp)=0.3364
.nodeset v(x4.ea)=0.5651
.nodeset v(x4.eb)=0.5573
.nodeset v(x4.enb)=0
.nodeset v(x4.et)=0.1476
.nodeset v(x4.fn)=0.9571
.nodeset v(x4.fp)=0.9571
.nodeset v(x4.ga)=0.5573
.nodeset v(x4.gb)=0.5651
.nodeset v(x4.gn)=0.7417
.nodeset v(x4.gp)=0.7417
.nodeset v(x4.ksrc)=0.0024
.nodeset v(x4.nk)=0.3245
.nodeset v(x4.nkc)=0.9569
.nodeset v(x4.pb)=0.597
.nodeset v(x4.pbc)=0.2163
.nodeset v(x4.rn)=0.5734
.nodeset v(x4.rp)=0.5734
.nodeset v(x4.sa)=0.1556
.nodeset v(x4.sb)=0.1556
.nodeset v(x4.sc)=0.1547
.nodeset v(x4.sd)=0.1547
.nodeset v(x4.se)=0.1544
.nodeset v(x4.sense)=0.5734
.nodeset v(x4.sf)=0.1544
.nodeset v(x4.sn)=0.1482
.nodeset v(x4.sp)=0.1482
.nodeset v(x4.vbpc)=0.4656
.nodeset v(x4.vr)=0.9604
.nodeset v(x4.xn)=0.5718
.nodeset v(x4.xp)=0.5718
.nodeset v(xbias.d2)=0.4295
.nodeset v(xbias.ena)=1.08
.nodeset v(xbias.enb)=0
.nodeset v(xbias.nb)=0.4415
.nodeset v(xbias.nc)=0.8412
.nodeset v(xbias.ns)=0.0658
.nodeset v(xbias.pb)=0.5512
.nodeset v(xbias.ra)=0.1644
.nodeset v(xbias.rd)=0.1654
.nodeset v(xbias.rq)=0.097
.nodeset v(xbias.rs)=0.159
.nodeset v(xbias.sp)=1.08
.nodeset v(xbias.sq)=1.054
.nodeset v(xbias.su)=0.0001
.nodeset v(xc.bsrc)=0.0025
.nodeset v(xc.bsrc0)=0.0026
.nodeset v(xc.cd)=0.612
.nodeset v(xc.cmx)=0.3279
.nodeset v(xc.cmy)=0.3279
.nodeset v(xc.cx)=0.6007
.nodeset v(xc.dn)=0.3364
.nodeset v(xc.dp)=0.3364
.nodeset v(xc.ea)=0.5675
.nodeset v(xc.eb)=0.5551
.nodeset v(xc.enb)=0
.nodeset v(xc.et)=0.1473
.nodeset v(xc.fn)=0.9571
.nodeset v(xc.fp)=0.9571
.nodeset v(xc.ga)=0.5551
.nodeset v(xc.gb)=0.5675
.nodeset v(xc.gn)=0.7414
.nodeset v(xc.gp)=0.7414
.nodeset v(xc.ksrc)=0.0023
.nodeset v(xc.nk)=0.3245
.nodeset v(xc.nkc)=0.9569
.nodeset v(xc.pb)=0.597
.nodeset v(xc.pbc)=0.2163
.nodeset v(xc.rn)=0.5725
.nodeset v(xc.rp)=0.5725
.nodeset v(xc.sa)=0.1556
.nodeset v(xc.sb)=0.1556
.nodeset v(xc.sc)=0.1547
.nodeset v(xc.sd)=0.1547
.nodeset v(xc.se)=0.1544
.nodeset v(xc.sense)=0.5725
.nodeset v(xc.sf)=0.1544
.nodeset v(xc.sn)=0.1482
.nodeset v(xc.sp)=0.1482
.nodeset v(xc.vbpc)=0.4656
.nodeset v(xc.vr)=0.9604
.nodeset v(xc.xn)=0.5718
.nodeset v(xc.xp)=0.5718
.nodeset v(xg.bsrc)=0.0025
.nodeset v(xg.bsrc0)=0.0026
.nodeset v(xg.cd)=0.612
.nodeset v(xg.cmx)=0.332
.nodeset v(xg.cmy)=0.332
.nodeset v(xg.cx)=0.6007
.nodeset v(xg.dn)=0.3364
.nodeset v(xg.dp)=0.3364
.nodeset v(xg.ea)=0.5611
.nodeset v(xg.eb)=0.5611
.nodeset v(xg.enb)=0
.nodeset v(xg.et)=0.1483
.nodeset v(xg.fn)=0.9571
.nodeset v(xg.fp)=0.9571
.nodeset v(xg.ga)=0.5611
.nodeset v(xg.gb)=0.5611
.nodeset v(xg.gn)=0.7423
.nodeset v(xg.gp)=0.7423
.nodeset v(xg.ksrc)=0.0024
.nodeset v(xg.nk)=0.3246
.nodeset v(xg.nkc)=0.9569
.nodeset v(xg.pb)=0.597
.nodeset v(xg.pbc)=0.2163
.nodeset v(xg.rn)=0.575
.nodeset v(xg.rp)=0.575
.nodeset v(xg.sa)=0.1556
.nodeset v(xg.sb)=0.1556
.nodeset v(xg.sc)=0.1547
.nodeset v(xg.sd)=0.1547
.nodeset v(xg.se)=0.1544
.nodeset v(xg.sense)=0.575
.nodeset v(xg.sf)=0.1544
.nodeset v(xg.sn)=0.1482
.nodeset v(xg.sp)=0.1482
.nodeset v(xg.vbpc)=0.4656
.nodeset v(xg.vr)=0.9604
.nodeset v(xg.xn)=0.5718
.nodeset v(xg.xp)=0.5718
.nodeset v(xi.bsrc)=0.0025
.nodeset v(xi.bsrc0)=0.0026
.nodeset v(xi.cd)=0.612
.nodeset v(xi.cmx)=0.3279
.nodeset v(xi.cmy)=0.3279
.nodeset v(xi.cx)=0.6007
.nodeset v(xi.dn)=0.3364
.nodeset v(xi.dp)=0.3364
.nodeset v(xi.ea)=0.5675
.nodeset v(xi.eb)=0.5551
.nodeset v(xi.enb)=0
.nodeset v(xi.et)=0.1473
.nodeset v(xi.fn)=0.9571
.nodeset v(xi.fp)=0.9571
.nodeset v(xi.ga)=0.5551
.nodeset v(xi.gb)=0.5675
.nodeset v(xi.gn)=0.7414
.nodeset v(xi.gp)=0.7414
.nodeset v(xi.ksrc)=0.0023
.nodeset v(xi.nk)=0.3245
.nodeset v(xi.nkc)=0.9569
.nodeset v(xi.pb)=0.597
.nodeset v(xi.pbc)=0.2163
.nodeset v(xi.rn)=0.5725
.nodeset v(xi.rp)=0.5725
.nodeset v(xi.sa)=0.1556
.nodeset v(xi.sb)=0.1556
.nodeset v(xi.sc)=0.1547
.nodeset v(xi.sd)=0.1547
.nodeset v(xi.se)=0.1544
.nodeset v(xi.sense)=0.5725
.nodeset v(xi.sf)=0.1544
.nodeset v(xi.sn)=0.1482
.nodeset v(xi.sp)=0.1482
.nodeset v(xi.vbpc)=0.4656
.nodeset v(xi.vr)=0.9604
.nodeset v(xi.xn)=0.5718
.nodeset v(xi.xp)=0.5718
.nodeset v(xq.bsrc)=0.0025
.nodeset v(xq.bsrc0)=0.0026
.nodeset v(xq.cd)=0.612
.nodeset v(xq.cmx)=0.3279
.nodeset v(xq.cmy)=0.3279
.nodeset v(xq.cx)=0.6007
.nodeset v(xq.dn)=0.3364
.nodeset v(xq.dp)=0.3364
.nodeset v(xq.ea)=0.5675
.nodeset v(xq.eb)=0.5551
.nodeset v(xq.enb)=0
.nodeset v(xq.et)=0.1473
.nodeset v(xq.fn)=0.9571
.nodeset v(xq.fp)=0.9571
.nodeset v(xq.ga)=0.5551
.nodeset v(xq.gb)=0.5675
.nodeset v(xq.gn)=0.7414
.nodeset v(xq.gp)=0.7414
.nodeset v(xq.ksrc)=0.0023
.nodeset v(xq.nk)=0.3245
.nodeset v(xq.nkc)=0.9569
.nodeset v(xq.pb)=0.597
.nodeset v(xq.pbc)=0.2163
.nodeset v(xq.rn)=0.5725
.nodeset v(xq.rp)=0.5725
.nodeset v(xq.sa)=0.1556
.nodeset v(xq.sb)=0.1556
.nodeset v(xq.sc)=0.1547
.nodeset v(xq.sd)=0.1547
.nodeset v(xq.se)=0.1544
.nodeset v(xq.sense)=0.5725
.nodeset v(xq.sf)=0.1544
.nodeset v(xq.sn)=0.1482
.nodeset v(xq.sp)=0.1482
.nodeset v(xq.vbpc)=0.4656
.nodeset v(xq.vr)=0.9604
.nodeset v(xq.xn)=0.5718
.nodeset v(xq.xp)=0.5718
.nodeset v(xv.bsrc)=0.0025
.nodeset v(xv.bsrc0)=0.0026
.nodeset v(xv.cd)=0.612
.nodeset v(xv.cmx)=0.3279
.nodeset v(xv.cmy)=0.3279
.nodeset v(xv.cx)=0.6007
.nodeset v(xv.dn)=0.3364
.nodeset v(xv.dp)=0.3364
.nodeset v(xv.ea)=0.5675
.nodeset v(xv.eb)=0.5551
.nodeset v(xv.enb)=0
.nodeset v(xv.et)=0.1473
.nodeset v(xv.fn)=0.9571
.nodeset v(xv.fp)=0.9571
.nodeset v(xv.ga)=0.5551
.nodeset v(xv.gb)=0.5675
.nodeset v(xv.gn)=0.7414
.nodeset v(xv.gp)=0.7414
.nodeset v(xv.ksrc)=0.0023
.nodeset v(xv.nk)=0.3245
.nodeset v(xv.nkc)=0.9569
.nodeset v(xv.pb)=0.597
.nodeset v(xv.pbc)=0.2163
.nodeset v(xv.rn)=0.5725
.nodeset v(xv.rp)=0.5725
.nodeset v(xv.sa)=0.1556
.nodeset v(xv.sb)=0.1556
.nodeset v(xv.sc)=0.1547
.nodeset v(xv.sd)=0.1547
.nodeset v(xv.se)=0.1544
.nodeset v(xv.sense)=0.5725
.nodeset v(xv.sf)=0.1544
.nodeset v(xv.sn)=0.1482
.nodeset v(xv.sp)=0.1482
.nodeset v(xv.vbpc)=0.4656
.nodeset v(xv.vr)=0.9604
.nodeset v(xv.xn)=0.5718
.nodeset v(xv.xp)=0.5718
.nodeset v(xy.bsrc)=0.0025
.nodeset v(xy.bsrc0)=0.0026
.nodeset v(xy.cd)=0.612
.nodeset v(xy.cmx)=0.332
.nodeset v(xy.cmy)=0.332
.nodeset v(xy.cx)=0.6007
.nodeset v(xy.dn)=0.3364
.nodeset v(xy.dp)=0.3364
.nodeset v(xy.ea)=0.5611
.nodeset v(xy.eb)=0.5611
.nodeset v(xy.enb)=0
.nodeset v(xy.et)=0.1483
.nodeset v(xy.fn)=0.9571
.nodeset v(xy.fp)=0.9571
.nodeset v(xy.ga)=0.5611
.nodeset v(xy.gb)=0.5611
.nodeset v(xy.gn)=0.7423
.nodeset v(xy.gp)=0.7423
.nodeset v(xy.ksrc)=0.0024
.nodeset v(xy.nk)=0.3246
.nodeset v(xy.nkc)=0.9569
.nodeset v(xy.pb)=0.597
.nodeset v(xy.pbc)=0.2163
.nodeset v(xy.rn)=0.575
.nodeset v(xy.rp)=0.575
.nodeset v(xy.sa)=0.1556
.nodeset v(xy.sb)=0.1556
.nodeset v(xy.sc)=0.1547
.nodeset v(xy.sd)=0.1547
.nodeset v(xy.se)=0.1544
.nodeset v(xy.sense)=0.575
.nodeset v(xy.sf)=0.1544
.nodeset v(xy.sn)=0.1482
.nodeset v(xy.sp)=0.1482
.nodeset v(xy.vbpc)=0.4656
.nodeset v(xy.vr)=0.9604
.nodeset v(xy.xn)=0.5718
.nodeset v(xy.xp)=0.5718
