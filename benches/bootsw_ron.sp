* bootsw_ron: ladse_bootsw on-resistance against VIN
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VCK ck 0 PULSE(0 {vdd} 100n 1n 1n 2u 4u)
XBUF trk ck vddl 0 sg13g2_buf_1
VIN vin 0 DC 0
VO vout 0 DC 5m
X1 vin vout vg trk vddb 0 ladse_bootsw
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
.options method=gear reltol=1e-4
.control
set num_threads=1
let vins = vector(11)*0.1
let rons = vector(11)
let vgss = vector(11)
let k = 0
while k < 11
  let vv = vins[k]
  let vo = vv + 5m
  alter vin dc = $&vv
  alter vo dc = $&vo
  tran 0.5n 600n
  meas tran ion find i(vo) at=600n
  meas tran vgx find v(vg) at=600n
  let rons[k] = -5m/ion
  let vgss[k] = vgx - vv
  destroy all
  let k = k + 1
end
print vins rons vgss
let rmax = vecmax(rons)
let vgmin = vecmin(vgss)
echo "ron_max_ohm = $&rmax"
let r0 = rons[0]
let r1 = rons[10]
echo "ron_vin0_ohm = $&r0"
echo "ron_vin1_ohm = $&r1"
echo "vgs_min_v = $&vgmin"
.endc
.end
