.subckt odira_load rf_p rf_n vdd out cdrain=0.5p
* every inductor has q = 10 at 2.44 GHz as a series resistance w0 l / q, and the capacitors are lossless
* w0 = 2 pi 2.44 GHz
.param w0={6.283185307179586*2.44e9} q=10

* chokes, l = 1 / (w0^2 cdrain), shortened to cancel the lossy balun's reactance
.param lchoke={0.887/(w0*w0*cdrain)}
lchoke_p vdd choke_p {lchoke}
rchoke_p choke_p rf_p {w0*lchoke/q}
lchoke_n vdd choke_n {lchoke}
rchoke_n choke_n rf_n {w0*lchoke/q}

* dc blocks
cblock_p rf_p bal_p 100p
cblock_n rf_n bal_n 100p

* lattice balun, l = z0 / w0, c = 1 / (w0 z0)
* z0 is 108 ohm, not sqrt(200 * 50), so that the input with its losses is 200 ohm
.param z0=108 lbalun={z0/w0} cbalun={1/(w0*z0)}
lseries bal_p series_p {lbalun}
rseries series_p out {w0*lbalun/q}
cseries bal_n out {cbalun}
cshunt bal_p 0 {cbalun}
lshunt bal_n shunt_n {lbalun}
rshunt shunt_n 0 {w0*lbalun/q}
.ends odira_load
