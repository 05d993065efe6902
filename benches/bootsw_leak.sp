* bootsw_leak: ladse_bootsw hold leakage
VDDB vddb 0 {vdd}
VDDL vddl 0 {vdd}
VCK ck 0 DC 0
XBUF trk ck vddl 0 sg13g2_buf_1
VIN vin 0 DC 0
VO vout 0 DC 1.0
X1 vin vout vg trk vddb 0 ladse_bootsw
* no legs: VG's load does not matter in DC, and their junctions are not the switch's leakage
.control
set num_threads=1
op
let i01 = -i(vo)*1e12
let id01 = -i(vddb)*1e9
let vg01 = v(vg)
echo "leak_vin0_vout1_pa = $&i01"
echo "hold_supply_na = $&id01"
echo "hold_vg_v = $&vg01"
alter vin dc = 1.0
alter vo dc = 0
op
let i10 = i(vo)*1e12
echo "leak_vin1_vout0_pa = $&i10"
alter vin dc = 0.5
alter vo dc = 0.51
op
let icp = -i(vo)*1e12
echo "leak_top_plus10mv_pa = $&icp"
alter vo dc = 0.49
op
let icm = i(vo)*1e12
echo "leak_top_minus10mv_pa = $&icm"
alter vo dc = 0.75
op
let i25 = -i(vo)*1e12
echo "leak_top_plus250mv_pa = $&i25"
alter vo dc = 0.25
op
let i25m = i(vo)*1e12
echo "leak_top_minus250mv_pa = $&i25m"
* a plate pulled to VSS by a full-scale residue: the real-number model's lk_i0 and lk_v
alter vo dc = 0
op
let it0 = i(vo)*1e12
echo "leak_top_at0_pa = $&it0"
alter vo dc = 0.1
op
let it1 = i(vo)*1e12
echo "leak_top_at100mv_pa = $&it1"
.endc
.end
