.subckt comparator a b
.ends
