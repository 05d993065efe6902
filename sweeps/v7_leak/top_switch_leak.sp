* top_switch_leak: top-plate switch candidates, off beside a low plate and on
VCM vcm 0 0.5
VG g 0 0
VT1 t1 0 0.025
X1 vcm g t1 0 sg13_lv_nmos w=2u l=0.13u ng=1
X1b vcm g t1 0 sg13_lv_nmos w=2u l=0.13u ng=1
VT2 t2 0 0.025
X2 vcm g t2 0 sg13_lv_nmos w=4u l=0.26u ng=1
VT3 t3 0 0.025
X3 vcm g t3 0 sg13_lv_nmos w=4u l=0.5u ng=1
VT4 t4 0 0.025
X4a vcm g m4 0 sg13_lv_nmos w=4u l=0.13u ng=1
X4b m4 g t4 0 sg13_lv_nmos w=4u l=0.13u ng=1
VT5 t5 0 0.025
X5 vcm g t5 0 sg13_hv_nmos w=4u l=0.45u ng=1
* on: gate at VCM + VDD as the bootstrap gives, both sides at VCM, 1 mV across
VGO go 0 {0.5+vdd}
VO1 o1 0 0.501
XY1 vcm go o1 0 sg13_lv_nmos w=4u l=0.13u ng=1
VO2 o2 0 0.501
XY2 vcm go o2 0 sg13_lv_nmos w=4u l=0.26u ng=1
VO3 o3 0 0.501
XY3 vcm go o3 0 sg13_lv_nmos w=4u l=0.5u ng=1
VO4 o4 0 0.501
XY4a vcm go n4 0 sg13_lv_nmos w=4u l=0.13u ng=1
XY4b n4 go o4 0 sg13_lv_nmos w=4u l=0.13u ng=1
VO5 o5 0 0.501
XY5 vcm go o5 0 sg13_hv_nmos w=4u l=0.45u ng=1
.control
set num_threads=1
op
echo "leak nA (into the plate): 4u/0.13u $&i(vt1) 4u/0.26u $&i(vt2) 4u/0.5u $&i(vt3) stack 2x4u/0.13u $&i(vt4) hv 4u/0.45u $&i(vt5)"
echo "Ron Ohm: 1m / $&i(vo1) $&i(vo2) $&i(vo3) $&i(vo4) $&i(vo5)"
.endc
.end
