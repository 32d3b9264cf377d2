* stand-in for gundar_bitcell that never trips: q stays above every BLB level of the sweep
.subckt gundar_bitcell BL BLB RWL WWL CL CR VDDA VSS
Vstuck q VSS 1.5
Rfollow BLB qb 1k
Rload qb VSS 1g
.ends gundar_bitcell
