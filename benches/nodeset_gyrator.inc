* Gyrator operating point guess
* Each named net at its value in the run at ss_1v08_m40C (extracted OTA, revision 7f202eb),
* written by benches/nodeset.tcl. Every stepping method failed there and the operating point came
* from the transient fallback. From this guess it converges at once at the four corners.
.nodeset v(an)=0.5725
.nodeset v(ap)=0.5725
.nodeset v(bn)=0.5725
.nodeset v(bp)=0.5725
.nodeset v(cma)=0.3279
.nodeset v(cmb)=0.3279
.nodeset v(en)=1.08
.nodeset v(ib1)=0.3111
.nodeset v(ib2)=0.3111
.nodeset v(vcm)=0.575
.nodeset v(x1.bsrc)=0.0025
.nodeset v(x1.bsrc0)=0.0026
.nodeset v(x1.cd)=0.612
.nodeset v(x1.cmx)=0.3279
.nodeset v(x1.cmy)=0.3279
.nodeset v(x1.cx)=0.6007
.nodeset v(x1.dn)=0.3364
.nodeset v(x1.dp)=0.3364
.nodeset v(x1.ea)=0.5675
.nodeset v(x1.eb)=0.5552
.nodeset v(x1.enb)=0
.nodeset v(x1.et)=0.1473
.nodeset v(x1.fn)=0.9571
.nodeset v(x1.fp)=0.9571
.nodeset v(x1.ga)=0.5552
.nodeset v(x1.gb)=0.5675
.nodeset v(x1.gn)=0.7414
.nodeset v(x1.gp)=0.7414
.nodeset v(x1.ksrc)=0.0023
.nodeset v(x1.nk)=0.3245
.nodeset v(x1.nkc)=0.9569
.nodeset v(x1.pb)=0.597
.nodeset v(x1.pbc)=0.2163
.nodeset v(x1.rn)=0.5725
.nodeset v(x1.rp)=0.5725
.nodeset v(x1.sa)=0.1534
.nodeset v(x1.sb)=0.1534
.nodeset v(x1.sc)=0.1526
.nodeset v(x1.sd)=0.1526
.nodeset v(x1.se)=0.1522
.nodeset v(x1.sense)=0.5725
.nodeset v(x1.sf)=0.1522
.nodeset v(x1.sn)=0.146
.nodeset v(x1.sp)=0.146
.nodeset v(x1.vbpc)=0.4656
.nodeset v(x1.vr)=0.9604
.nodeset v(x1.xn)=0.5719
.nodeset v(x1.xp)=0.5719
.nodeset v(x2.bsrc)=0.0025
.nodeset v(x2.bsrc0)=0.0026
.nodeset v(x2.cd)=0.612
.nodeset v(x2.cmx)=0.3279
.nodeset v(x2.cmy)=0.3279
.nodeset v(x2.cx)=0.6007
.nodeset v(x2.dn)=0.3364
.nodeset v(x2.dp)=0.3364
.nodeset v(x2.ea)=0.5675
.nodeset v(x2.eb)=0.5552
.nodeset v(x2.enb)=0
.nodeset v(x2.et)=0.1473
.nodeset v(x2.fn)=0.9571
.nodeset v(x2.fp)=0.9571
.nodeset v(x2.ga)=0.5552
.nodeset v(x2.gb)=0.5675
.nodeset v(x2.gn)=0.7414
.nodeset v(x2.gp)=0.7414
.nodeset v(x2.ksrc)=0.0023
.nodeset v(x2.nk)=0.3245
.nodeset v(x2.nkc)=0.9569
.nodeset v(x2.pb)=0.597
.nodeset v(x2.pbc)=0.2163
.nodeset v(x2.rn)=0.5725
.nodeset v(x2.rp)=0.5725
.nodeset v(x2.sa)=0.1534
.nodeset v(x2.sb)=0.1534
.nodeset v(x2.sc)=0.1526
.nodeset v(x2.sd)=0.1526
.nodeset v(x2.se)=0.1522
.nodeset v(x2.sense)=0.5725
.nodeset v(x2.sf)=0.1522
.nodeset v(x2.sn)=0.146
.nodeset v(x2.sp)=0.146
.nodeset v(x2.vbpc)=0.4656
.nodeset v(x2.vr)=0.9604
.nodeset v(x2.xn)=0.5719
.nodeset v(x2.xp)=0.5719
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
