* stand-in for gundar_bitcell that trips under the first sweep's end: q sits at an eighth of VDDA,
* so q equals qb when BLB is at VDDA/8
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
Rtop VDDA q 7k
Rbottom q VSS 1k
Rfollow BLB qb 1k
Rload qb VSS 1g
.ends gundar_bitcell
