* wiring allowance of the firing comparator's schematic: a capacitor from each inner node of
* the signal chain to ground. every one is 0 unless a run sets cwire (all seven nodes) or one
* group alone, as in
*   signoff sim signoff/firing_comparator.toml delay --schematic --at cwire=2f
*   signoff sim signoff/firing_comparator.toml delay --schematic --at cwirexy=2f
* the instance must be named xdut
.param cwire=0
.param cwirep={cwire} cwirexy={cwire} cwirem={cwire} cwirez={cwire}
cwire_p1 xdut.p1 0 {cwirep}
cwire_p2 xdut.p2 0 {cwirep}
cwire_x xdut.x 0 {cwirexy}
cwire_y xdut.y 0 {cwirexy}
cwire_m xdut.m 0 {cwirem}
cwire_z xdut.z 0 {cwirez}
cwire_zb xdut.zb 0 {cwirez}
