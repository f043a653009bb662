.subckt vco a b
.ends
