device_sweep: DC and AC sweeps of one kit device at one corner, for rigyro's tables
* rigyro.tables fills the fields between at-signs; SIGN is -1 for a PMOS, whose gate and drain go below
* its source and bulk
.include "@HEADER@"

* copies driven at the gate for the AC sweep, with series sources that measure each device
Vg g 0 dc 0 ac 1
Vd d 0 dc 0 ac 0
* copies driven at the drain
Vg2 g2 0 dc 0 ac 0
Vd2 d2 0 dc 0 ac 1
@DEVICES@

* passives at the corner's resistor and capacitor models
Vr r 0 dc 0.1 ac 0
Vc c 0 dc 0 ac 1
@PASSIVES@

.control
set wr_singlescale
set wr_vecnames
set appendwrite
let sign = @SIGN@

* sweep the operating point with probes
save @SAVES@
dc Vg @VG_START@ @VG_STOP@ @VG_STEP@ Vd @VD_START@ @VD_STOP@ @VD_STEP@
wrdata @DC_DATA@ @DC_VECTORS@
destroy all

* measure the passives
op
wrdata @R_DATA@ @R_VECTORS@
destroy all
ac lin 1 @F_AC@ @F_AC@
wrdata @C_DATA@ @C_VECTORS@
destroy all

* step the bias grid, one AC point each
let vds = @VD_START@
let vd_end = @VD_STOP@ + 0.5 * @VD_STEP@
let vg_end = @VG_STOP@ + 0.5 * @VG_STEP@
while sign * vds < sign * vd_end
  let vgs = @VG_START@
  while sign * vgs < sign * vg_end
    alter Vg dc = $&vgs
    alter Vg2 dc = $&vgs
    alter Vd dc = $&vds
    alter Vd2 dc = $&vds
    ac lin 1 @F_AC@ @F_AC@
    wrdata @AC_DATA@ @AC_VECTORS@
    destroy all
    let vgs = vgs + @VG_STEP@
  end
  let vds = vds + @VD_STEP@
end
echo "device_sweep_done = 1"
.endc
.end
