* phase-continuous FSK from v(ones), amp peak differential behind 50 ohm and 20 pF a side
.param f1=1.75g
.param f2=2.25g
bsourcep sourcep 0 v={amp/2}*sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones)))
bsourcen sourcen 0 v={-amp/2}*sin(2*3.14159265*({f1}*time+({f2}-{f1})*1e-9*v(ones)))
rsourcep sourcep feedp 50
rsourcen sourcen feedn 50
ccouplep feedp inp 20p
ccouplen feedn inn 20p
