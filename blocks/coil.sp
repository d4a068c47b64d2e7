* coil, pi model of the 2 nH differential tank inductor
.subckt coil outp outn vss
l1 outp mid 2n
r1 mid outn 3.9
cox1 outp sub1 25f
rsub1 sub1 vss 300
cox2 outn sub2 25f
rsub2 sub2 vss 300
.ends coil
