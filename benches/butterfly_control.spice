* READ CONDITION
VSUP VDD 0 {vdd}
VWL WL 0 {vdd}
VBL BL 0 {vdd}
VBLB BLB 0 {vdd}
XCELL BL BLB WL Q QB VDD 0 0 sram_cell

* NODE FORCING
* One cell is swept from each side in turn, so both halves of the butterfly carry the same mismatch and dose draw.
VFQ FQ 0 0
VFQB FQB 0 0
SQ Q FQ CQ 0 force
SQB QB FQB CQB 0 force
VCQ CQ 0 1
VCQB CQB 0 0
.model force sw vt=0.5 vh=0.1 ron=1 roff=1e12
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
dc vfq 0 $&supply 2m
wrdata a.txt v(qb)
alter vcq dc=0
alter vcqb dc=1
dc vfqb 0 $&supply 2m
wrdata b.txt v(q)
.endc
