* Floating-node keepers for the small-signal benches (noise, loop)
* A switched-capacitor circuit has no DC value on its boost capacitors and boosted gates, its
* sampled islands or its CMFB node. A transient finds them, and noiseless keepers hold them for the
* small-signal runs: rkeep is 1e15 ohm during the transient and lower after it, island_keep times
* rkeep on the islands and cmc_keep times rkeep on CMC. Each kept node has a sense copy s_NAME, so
* that the control block can read them in a loop.
* Nodes inside the drawn core and flip switches carry the extracted netlist's names (xswp_ct,
* xflp_g); a wrong name would make a new, unconnected node without any error, so the benches check
* that the boosted gates read high.
.param rkeep=1e15 island_keep=1e3 cmc_keep=1 vcsp=0 vcsn=0

* BOOST CAPACITORS AND BOOSTED GATES
rkctp xdut.xopen.xcore.xswp_ct kctp {rkeep} noisy=0
rkctn xdut.xopen.xcore.xswn_ct kctn {rkeep} noisy=0
rkgtp xdut.xopen.xcore.xswp_g kgtp {rkeep} noisy=0
rkgtn xdut.xopen.xcore.xswn_g kgtn {rkeep} noisy=0
rkcfp xdut.xopen.xflip.xflp_ct kcfp {rkeep} noisy=0
rkcfn xdut.xopen.xflip.xfln_ct kcfn {rkeep} noisy=0
rkgfp xdut.xopen.xflip.xflp_g kgfp {rkeep} noisy=0
rkgfn xdut.xopen.xflip.xfln_g kgfn {rkeep} noisy=0
rkcmc xdut.xopen.cmc kcmc {cmc_keep*rkeep} noisy=0
vkctp kctp 0 0
vkctn kctn 0 0
vkgtp kgtp 0 0
vkgtn kgtn 0 0
vkcfp kcfp 0 0
vkcfn kcfn 0 0
vkgfp kgfp 0 0
vkgfn kgfn 0 0
vkcmc kcmc 0 0
es_ctp s_ctp 0 xdut.xopen.xcore.xswp_ct 0 1
es_ctn s_ctn 0 xdut.xopen.xcore.xswn_ct 0 1
es_gtp s_gtp 0 xdut.xopen.xcore.xswp_g 0 1
es_gtn s_gtn 0 xdut.xopen.xcore.xswn_g 0 1
es_cfp s_cfp 0 xdut.xopen.xflip.xflp_ct 0 1
es_cfn s_cfn 0 xdut.xopen.xflip.xfln_ct 0 1
es_gfp s_gfp 0 xdut.xopen.xflip.xflp_g 0 1
es_gfn s_gfn 0 xdut.xopen.xflip.xfln_g 0 1
es_cmc s_cmc 0 xdut.xopen.cmc 0 1

* SAMPLED ISLANDS
* An island's keeper follows its top plate less the sampled voltage (vcsp, vcsn), as the charged
* capacitor does, so that the hold loop stays closed at DC.
rkbp xdut.xopen.botp kbp {island_keep*rkeep} noisy=0
rkbn xdut.xopen.botn kbn {island_keep*rkeep} noisy=0
ekbp kbp 0 vol='v(xdut.xopen.topp)-vcsp'
ekbn kbn 0 vol='v(xdut.xopen.topn)-vcsn'
es_csp s_csp 0 vol='v(xdut.xopen.topp)-v(xdut.xopen.botp)'
es_csn s_csn 0 vol='v(xdut.xopen.topn)-v(xdut.xopen.botn)'

* TRK LATCH
* The TRK latch of the clock generator holds either state at DC. TRK is low throughout, so a
* noiseless 10 kohm holds the latch at zero for every operating point.
rktrk xdut.xopen.xclk.trk_x 0 10k noisy=0
