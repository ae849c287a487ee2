* estimated bottom-plate and wire loads of the loop filter, which the kit's MIM model
* (area capacitance alone) and the schematics leave out; a bench ties the ports to the
* loop filter's own nodes by their hierarchical names

.subckt loop_filter_loads s1p s1n t1p t1n i1p i1n vg1p vg1n s2p s2n i2p i2n vg2p vg2n
+ sbp sbn sump sumn vcmi vss
* integrator 1
cbp_s1p s1p vss 10f
cbp_s1n s1n vss 10f
cbp_i1p i1p vss 22f
cbp_i1n i1n vss 22f
cw_vg1p vg1p vss 5f
cw_vg1n vg1n vss 5f
cw_t1p t1p vss 2f
cw_t1n t1n vss 2f

* integrator 2
cbp_s2p s2p vss 2f
cbp_s2n s2n vss 2f
cbp_i2p i2p vss 22f
cbp_i2n i2n vss 22f
cw_vg2p vg2p vss 3f
cw_vg2n vg2n vss 3f

* summer
cbp_sbp sbp vss 4f
cbp_sbn sbn vss 4f
cw_sump sump vss 3f
cw_sumn sumn vss 3f

* common-mode line of the first integrator's switches
cw_vcmi vcmi vss 20f
.ends
