* The cells of bench
* preamp
.subckt preamp a b
.ends
