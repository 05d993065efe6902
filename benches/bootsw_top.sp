* bootsw_top: ladse_bootsw as a top-plate switch
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 200n 1n 1n 624n 5025n)
XBUF trk ck vddl 0 sg13g2_buf_1
VCM src 0 DC 0.5
RS src vin 1k
X1 vin vout vg trk vddb 0 ladse_bootsw
XCO vout 0 cap_cmim w=38.3u l=38.3u
.ic v(vout)=0.45
.options method=gear reltol=1e-4
.control
set num_threads=1
save vin vout vg src trk vddb x1.trkd
tran 0.2n 5.2u
meas tran e1 find v(vout) at=825n
meas tran h1 find v(vout) at=925n
meas tran h2 find v(vout) at=5190n
let err = (e1 - 0.5)*1e3
let ped = (h1 - e1)*1e3
let droop = (h2 - h1)*1e3
echo "top_settle_err_mv = $&err"
echo "top_pedestal_mv = $&ped"
echo "top_droop_hold_mv = $&droop"
let dvin = abs(v(src) - v(vin))
meas tran kh max dvin from=820n to=900n
let khm = kh*1e3
echo "top_vcm_kick_hold_mv = $&khm"
let vgsv = v(vg) - v(vin)
meas tran g1 find vgsv at=815n
echo "top_vgs_track_v = $&g1"
* TRKD's fall after TRK's rise, at VDD/2: CB's hold while VG charges, ~0.5 ns meant
let vh = v(vddb)[0]/2
meas tran tkd trig v(trk) val=$&vh rise=1 targ v(x1.trkd) val=$&vh fall=1
let tkdn = tkd*1e9
echo "top_trkd_delay_ns = $&tkdn"
.endc
.end
