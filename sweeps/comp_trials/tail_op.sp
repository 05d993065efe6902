ladse_comp stage 1 at the start of evaluation: the tail's drain against its saturation voltage
* run: ngspice -b with a corner header (the kit's model sections, .temp, vdd, vref) included first
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VCM inp 0 0.48
VCN inn 0 0.48
VD dp 0 {vdd}
VE dn 0 {vdd}
X1 inp inn vdd vdd dp dn vref 0 vdd 0 ladse_comp_s1
.control
set num_threads=1
op
let ipair = -i(vd) - i(ve)
let vn = v(x1.n)
let vs = v(x1.s)
let vdsat = @n.x1.xml.nsg13_lv_nmos[vdss]
let il = @n.x1.xml.nsg13_lv_nmos[ids]
let ipair_ua = ipair*1e6
let vb = v(x1.vb)
echo "pair_current_ua = $&ipair_ua"
echo "tail_node_s = $&vs"
echo "limiter_drain_n = $&vn"
echo "limiter_vdsat = $&vdsat"
echo "vb = $&vb"
.endc
.end
