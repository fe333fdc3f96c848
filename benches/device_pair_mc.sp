device_pair_mc: mismatch samples of many identical device pairs at one size
* rigyro.pelgrom fills the fields between at-signs; SIGN is -1 for a PMOS, whose gate and drain go below
* its source and bulk. The header holds the kit's mismatch sections, so every instance draws its own
* delvto, factuo, w and l.
.include "@HEADER@"

* bias every device alike, so the two halves of a pair differ only by their draws
Vg g 0 dc 0
Vd d 0 dc @VD@
@PAIRS@

.control
set wr_singlescale
set wr_vecnames

* sweep the gate at fixed drain
@SAVES@
dc Vg @VG_START@ @VG_STOP@ @VG_STEP@

* write drain current and gm in blocks
@WRITES@
echo "device_pair_mc_done = 1"
.endc
.end
