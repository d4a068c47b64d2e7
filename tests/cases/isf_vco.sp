* vco stand-in with the inner nodes that the ISF decks bring out
.subckt vco vtune b0 b1 b2 b3 pre outp outn ib vdd vss
rtail tail vss 100
rvgb ib vgb 1k
rgbp vgb gbp 5k
rgbn vgb gbn 5k
cp outp gbp 5p
cn outn gbn 5p
.ends vco
