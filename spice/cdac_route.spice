* C-DAC top-plate wiring

* Estimated until the level above is drawn: 40 um of met4 from each top plate to the
* sampler and preamp at 0.06 fF/um (sizing/size_cdac.py). The array's own wiring and
* the bottom plates' wiring to their drivers, which abut the array, come from the two
* extractions.
.subckt cdac_route top_p top_n avss
cwtop_p top_p avss 2.4f
cwtop_n top_n avss 2.4f
.ends cdac_route
