* ----------------------------------------------------------------------------
* aaf_nodeset.spice     Operating-point nodesets of the filter benches
* ----------------------------------------------------------------------------

* An operating point can settle with every output at vss, so each state
* starts from vcm. A transient with uic takes these as initial conditions,
* so the start-up bench never includes this file.
.nodeset v(xdut.y1p)={vcm_level} v(xdut.y1n)={vcm_level} v(xdut.y2p)={vcm_level} v(xdut.y2n)={vcm_level}
.nodeset v(outp)={vcm_level} v(outn)={vcm_level}
.nodeset v(xdut.vg1p)={vcm_level} v(xdut.vg1m)={vcm_level} v(xdut.vg2p)={vcm_level} v(xdut.vg2m)={vcm_level}
.nodeset v(xdut.vg3p)={vcm_level} v(xdut.vg3m)={vcm_level}
