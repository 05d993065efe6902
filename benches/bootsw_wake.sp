* bootsw_wake: ladse_bootsw first track after the longest hold
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VCK ck 0 PWL(0 0 1000n 0 1001n {vdd} 1625n {vdd} 1626n 0 6025n 0 6026n {vdd} 6650n {vdd}
+ 6651n 0 11050n 0 11051n {vdd} 11675n {vdd} 11676n 0 21675n 0 21676n {vdd} 22300n {vdd} 22301n 0)
XBUF trk ck vddl 0 sg13g2_buf_1
VS src 0 DC 1.0
RS src vin 1k
X1 vin vout vg trk vddb 0 ladse_bootsw
XCO vout 0 cap_cmim w=38.3u l=38.3u
* load VG with the macro's 11 legs
XL1  vout vg b1  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL2  vout vg b2  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL3  vout vg b3  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL4  vout vg b4  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL5  vout vg b5  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL6  vout vg b6  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL7  vout vg b7  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL8  vout vg b8  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL9  vout vg b9  0 sg13_lv_nmos w=2u l=0.13u ng=1
XL10 vout vg b10 0 sg13_lv_nmos w=2u l=0.13u ng=1
XL11 vout vg b11 0 sg13_lv_nmos w=2u l=0.13u ng=1
XCL1  b1  0 cparasitic c=200f
XCL2  b2  0 cparasitic c=200f
XCL3  b3  0 cparasitic c=200f
XCL4  b4  0 cparasitic c=200f
XCL5  b5  0 cparasitic c=200f
XCL6  b6  0 cparasitic c=200f
XCL7  b7  0 cparasitic c=200f
XCL8  b8  0 cparasitic c=200f
XCL9  b9  0 cparasitic c=200f
XCL10 b10 0 cparasitic c=200f
XCL11 b11 0 cparasitic c=200f
* start the held plates at VIN, so every track starts alike
.ic v(vout)=1.0 v(b1)=1.0 v(b2)=1.0 v(b3)=1.0 v(b4)=1.0 v(b5)=1.0 v(b6)=1.0 v(b7)=1.0 v(b8)=1.0 v(b9)=1.0 v(b10)=1.0 v(b11)=1.0
.options method=gear reltol=1e-4
.control
set num_threads=1
save vin vout vg trk x1.ct x1.cb vddb#branch
tran 0.5n 22.4u
* check that the operating point charged the boot capacitor to VDD
meas tran ct0 find v(x1.ct) at=0
meas tran cb0 find v(x1.cb) at=0
let cbv = ct0 - cb0
echo "op_boot_cap_v = $&cbv"
* power-down current of one switch, from the transient before the first track
meas tran ipd avg vddb#branch from=200n to=950n
let ipd_na = -ipd*1e9
echo "pd_current_na = $&ipd_na"
let vgsv = v(vg) - v(vin)
meas tran g1 find vgsv at=1600n
meas tran g2 find vgsv at=6625n
meas tran g3 find vgsv at=11650n
meas tran g4 find vgsv at=22275n
meas tran r1 find vgsv at=1100n
meas tran r3 find vgsv at=11150n
echo "vgs_first_v = $&g1"
echo "vgs_steady_v = $&g3"
echo "vgs_after_10us_v = $&g4"
let d1 = (g1 - g3)*1e3
let d4 = (g4 - g3)*1e3
let d1e = (r1 - r3)*1e3
echo "vgs_first_minus_steady_mv = $&d1"
echo "vgs_first_minus_steady_early_mv = $&d1e"
echo "vgs_10us_minus_steady_mv = $&d4"
meas tran o1 find v(vout) at=1620n
meas tran o3 find v(vout) at=11670n
let de = (o1 - o3)*1e3
echo "vout_first_minus_steady_mv = $&de"
.endc
.end
