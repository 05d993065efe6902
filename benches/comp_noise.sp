ladse_comp input-referred noise (estimate from .noise at the integration operating point)
* ngspice has no periodic noise and its devices are silent in transient, so this is an ESTIMATE:
* 1. Transient of the real comparator (CLK from a kit NOR2 of the 6.4 MHz chip clock, inputs through
*    100 kOhm with 2.2 pF, SR latch of kit NOR2 as load), input +0.5 mV. Integration time
*    Tint = start of integration to the second stage switching (latch node XP crossing VDD/2). The
*    integration starts when the precharge opens (internal CLKD at VDD/2, a designed delay after the
*    CLK rise, printed as tpre_delay_ns: until then DP/DN are held at VDD while the tail turns on).
*    At tmid = start + Tint/2 read the stage-1 output common mode Vd = (V(DP)+V(DN))/2 and the
*    tail current.
* 2. .noise on the stage-1 subcircuit ladse_comp_s1 (the very devices of the block) biased there:
*    CLK = CLKD = VDD (tail on, precharge off), INN = 0.5 V, INP = 0.5 V + AC, DP and DN held at Vd by
*    voltage sources whose currents are the outputs (noiseless H sources). The replica's tail current
*    is printed next to the transient's as a check of the bias point.
*    S = input-referred PSD (one-sided, V^2/Hz) at 100 MHz, in the white region.
* 3. White noise integrated over Tint (box filter): sigma^2 = S / (2 Tint).
*    sigma_fl_mv also weights the whole spectrum (flicker included) with sinc^2(pi f Tint).
*    Stage-2 noise, the time variation of gm during integration and the latch are not included.
* sigma_lsb = sigma_mv / (1.953 x 0.9): referred to the converter input (top-plate attenuation 0.9).
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
VCK ck 0 PULSE({vdd} 0 10n 1n 1n 77.125n 156.25n)
VEN en 0 0
XCK clk ck en vdd 0 sg13g2_nor2_1
VIP ip 0 0.50025
VIN in 0 0.49975
RIP ip inp 100k
RIN in inn 100k
CIP inp 0 2.2p
CIN inn 0 2.2p
X1 inp inn clk outp outn vddc 0 ladse_comp
XL1 cmp outn cmpb vdd 0 sg13g2_nor2_1
XL2 cmpb outp cmp vdd 0 sg13g2_nor2_1
* ---- stage-1 replica for .noise (static bias point of the integration)
VNP np 0 DC 0.5 AC 1
VNN nn 0 DC 0.5
VNC nc 0 {vdd}
VNS vns 0 {vdd}
XN1 np nn nc nc ndp ndn vns 0 ladse_comp_s1
VDP ndp 0 0.6
VDN ndn 0 0.6
HP hp 0 VDP 1e5
HN hn 0 VDN 1e5
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(vdd) v(clk) v(x1.clkd) v(x1.xp) v(x1.xn) v(x1.dp) v(x1.dn) @n.x1.xs1.xmt.nsg13_lv_nmos[ids]
tran 10p 330n
let vh = 0.5*v(vdd)[0]
meas tran tclk when v(clk)=$&vh rise=2
meas tran tpre when v(x1.clkd)=$&vh rise=2
meas tran txp when v(x1.xp)=$&vh rise=2
* +0.5 mV: XP is the side that rises
let tint = txp - tpre
let tmid = tpre + tint/2
let tdead = tpre - tclk
meas tran vdpm find v(x1.dp) at=$&tmid
meas tran vdnm find v(x1.dn) at=$&tmid
meas tran itail find @n.x1.xs1.xmt.nsg13_lv_nmos[ids] at=$&tmid
let vd = (vdpm + vdnm)/2
alter vdp dc = $&vd
alter vdn dc = $&vd
delete all
op
let itail_rep = @n.xn1.xmt.nsg13_lv_nmos[ids]
noise v(hp,hn) vnp dec 10 1e3 1e10
setplot
setplot noise1

let f = frequency
let s = inoise_spectrum^2
let s100 = s[50]
let x = pi*f*tran1.tint
let wsinc = (sin(x)/x)^2
let sfull = integ(s*wsinc)
let sig = sqrt(s100/(2*tran1.tint))
let sigfl = sqrt(sfull[length(sfull)-1])
let sigma_mv = sig*1e3
let sigma_lsb = sigma_mv/(1.953*0.9)
let sigma_fl_mv = sigfl*1e3
let tint_ns = tran1.tint*1e9
let vd_mid = tran1.vd
let itail_tran_ua = tran1.itail*1e6
let itail_op_ua = op1.itail_rep*1e6
let en_nv = sqrt(s100)*1e9
let f100 = f[50]
echo "check_f100 = $&f100"
echo "tint_ns = $&tint_ns"
let tdead_ns = tran1.tdead*1e9
echo "tpre_delay_ns = $&tdead_ns"
echo "vd_mid = $&vd_mid"
echo "itail_tran_ua = $&itail_tran_ua"
echo "itail_op_ua = $&itail_op_ua"
echo "en_nv_rthz = $&en_nv"
echo "sigma_mv = $&sigma_mv"
echo "sigma_lsb = $&sigma_lsb"
echo "sigma_fl_mv = $&sigma_fl_mv"
.endc
.end
