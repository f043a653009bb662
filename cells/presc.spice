.subckt presc a b
.ends
