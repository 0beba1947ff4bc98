* The cells of bench
* cdac, extracted by Magic
.subckt cdac a b
.ends
* cdac_drv, extracted by Magic
.subckt cdac_drv a b
.ends
