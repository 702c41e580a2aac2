* TX clock spine to seventeen lanes

* 800 um of 2 um wide upper metal in four sections. The slice's data lane and clock lane sit at the far end, and the other fifteen
* data lanes' clock inputs hang along the spine, each with lane_pins of clock pins and lane_route of local route on CK and on CKB.
* lane_pins: 3.9 fF on CK for one data lane at tt (benches/lane/clock_load.spice without the clock lane).
.subckt tx_clock_spine ck ckb lane_ck lane_ckb vss lane_pins=3.9f lane_route=7f
Rck1 ck ck1 {10*res_scale}
Cck1 ck1 vss {50f*wire_scale}
Rck2 ck1 ck2 {10*res_scale}
Cck2 ck2 vss {50f*wire_scale}
Rck3 ck2 ck3 {10*res_scale}
Cck3 ck3 vss {50f*wire_scale}
Rck4 ck3 lane_ck {10*res_scale}
Cck4 lane_ck vss {50f*wire_scale}
Rckb1 ckb ckb1 {10*res_scale}
Cckb1 ckb1 vss {50f*wire_scale}
Rckb2 ckb1 ckb2 {10*res_scale}
Cckb2 ckb2 vss {50f*wire_scale}
Rckb3 ckb2 ckb3 {10*res_scale}
Cckb3 ckb3 vss {50f*wire_scale}
Rckb4 ckb3 lane_ckb {10*res_scale}
Cckb4 lane_ckb vss {50f*wire_scale}

* the other fifteen data lanes
Cothers1 ck1 vss {4*(lane_pins + lane_route*wire_scale)}
Cothers2 ck2 vss {4*(lane_pins + lane_route*wire_scale)}
Cothers3 ck3 vss {4*(lane_pins + lane_route*wire_scale)}
Cothers4 lane_ck vss {3*(lane_pins + lane_route*wire_scale)}
Cothersb1 ckb1 vss {4*(lane_pins + lane_route*wire_scale)}
Cothersb2 ckb2 vss {4*(lane_pins + lane_route*wire_scale)}
Cothersb3 ckb3 vss {4*(lane_pins + lane_route*wire_scale)}
Cothersb4 lane_ckb vss {3*(lane_pins + lane_route*wire_scale)}
.ends tx_clock_spine
