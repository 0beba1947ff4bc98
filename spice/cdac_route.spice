* C-DAC wiring outside the array

* Estimated until the level above is drawn: 40 um of met4 from each top plate to the
* sampler and preamp at 0.06 fF/um, and 3 fF from each bottom plate to its driver
* (sizing/size_cdac.py). The array's own wiring comes from its extraction.
.subckt cdac_route top_p top_n bot_p9 bot_p8 bot_p7 bot_p6 bot_p5 bot_p4 bot_p3 bot_p2 bot_p1 bot_p0 bot_n9 bot_n8 bot_n7 bot_n6 bot_n5 bot_n4 bot_n3 bot_n2 bot_n1 bot_n0 avss

* top plates
cwtop_p top_p avss 2.4f
cwtop_n top_n avss 2.4f

* bottom plates
cwbot_p9 bot_p9 avss 3f
cwbot_p8 bot_p8 avss 3f
cwbot_p7 bot_p7 avss 3f
cwbot_p6 bot_p6 avss 3f
cwbot_p5 bot_p5 avss 3f
cwbot_p4 bot_p4 avss 3f
cwbot_p3 bot_p3 avss 3f
cwbot_p2 bot_p2 avss 3f
cwbot_p1 bot_p1 avss 3f
cwbot_p0 bot_p0 avss 3f
cwbot_n9 bot_n9 avss 3f
cwbot_n8 bot_n8 avss 3f
cwbot_n7 bot_n7 avss 3f
cwbot_n6 bot_n6 avss 3f
cwbot_n5 bot_n5 avss 3f
cwbot_n4 bot_n4 avss 3f
cwbot_n3 bot_n3 avss 3f
cwbot_n2 bot_n2 avss 3f
cwbot_n1 bot_n1 avss 3f
cwbot_n0 bot_n0 avss 3f

.ends cdac_route
