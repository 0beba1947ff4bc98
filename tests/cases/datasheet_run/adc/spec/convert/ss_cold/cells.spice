* The cells of bench
* cdac, extracted by Magic
.subckt cdac a b
.ends
