* Filter operating point guess
* From these guesses every operating point of the filter benches converges without gmin stepping
* at the four corners and in the cold mismatch samples, where stepping took 1.5 s to 4 s and
* sometimes failed to the transient fallback. Nets driven by a source take no nodeset under KLU.
.nodeset v(vcm)=0.575 v(inp)=0.575 v(inn)=0.575 v(outp)=0.5725 v(outn)=0.5725
.nodeset v(en)=1.08 v(t3)=1.08 v(t2)=0 v(t1)=0 v(t0)=0
.nodeset v(xdut.cm1)=0.3279 v(xdut.cml)=0.3279 v(xdut.cm3)=0.3279
.include $ROOT/benches/nodeset_core.inc
