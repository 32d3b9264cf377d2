* stand-in for gundar_bitcell with a known write trip: q sits at a quarter of VDDA and qb follows
* BLB, so q equals qb when BLB is at VDDA/4
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
Rtop VDDA q 3k
Rbottom q VSS 1k
Rfollow BLB qb 1k
Rload qb VSS 1g
.ends gundar_bitcell
