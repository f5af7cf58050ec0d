* Off-macro coil: 2.0 nH differential, Q = 10 at 4 GHz, 20 fF at each end
.subckt coil tankp tankn vss
* series R for Q = 10 at 4 GHz: 2 pi 4G 2n / 10
Lcoil tankp mid 2n
Rcoil mid tankn 5.03
Cendp tankp vss 20f
Cendn tankn vss 20f
.ends coil
