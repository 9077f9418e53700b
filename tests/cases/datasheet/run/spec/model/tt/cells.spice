* ota, extracted by Magic
.subckt ota a b
.ends
