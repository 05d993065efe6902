ladse_comp input-referred noise, referred to the converter input (ESTIMATE from .noise)
.param ts = 100n
.param a0 = 0.5m
.param dbot = 0
.param iinj = 0
VDD vdd 0 {vdd}
VDDC vddc 0 {vdd}
* reference and temperature as nodes, for the control section
VREFX vrefx 0 {vref}
BTK tk 0 V=temper
VCK ck 0 PWL(0 {vdd} 2n {vdd} 3n 0)
VEN en 0 0
XCK clk ck en vdd 0 sg13g2_nor2_1
* hold the top plates: top switches off, VCM through 1 kOhm
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
VTRK trk 0 0
XSTP vcm inp vgtp trk vdd 0 ladse_bootsw
XSTN vcm inn vgtn trk vdd 0 ladse_bootsw
* arrays lumped: two 1.09 pF halves a side (ladse_cdac's 2.18 pF to 0.2 %), its wire estimates
XCPA inp bp cap_cmim w=26.9u l=26.9u
XCPB inp bp cap_cmim w=26.9u l=26.9u
XCNA inn bn cap_cmim w=26.9u l=26.9u
XCNB inn bn cap_cmim w=26.9u l=26.9u
XWTP inp 0 cparasitic c=50f
XWTN inn 0 cparasitic c=50f
XWBP bp 0 cparasitic c=730f
XWBN bn 0 cparasitic c=730f
* drive the bottom plates: DBOT is the attenuation run's step, 0 otherwise
VBP bps 0 PWL(0 {vref/2} {ts} {vref/2} {ts+20p} {vref/2 - dbot/2})
VBN bns 0 PWL(0 {vref/2} {ts} {vref/2} {ts+20p} {vref/2 + dbot/2})
RBP bps bp 10
RBN bns bn 10
* inject the late step as a current at DP/DN, against +A0's decision (a gate step would move D at
* once through the pair's transcapacitance)
IIDN 0 x1.dn PWL(0 0 {ts} 0 {ts+20p} {iinj})
IIDP x1.dp 0 PWL(0 0 {ts} 0 {ts+20p} {iinj})
.ic v(inp)={vref/2 + a0/2} v(inn)={vref/2 - a0/2}
X1 inp inn clk outp outn vddc 0 ladse_comp
* halt on the decision: |OUTP - OUTN| / VDD, no load
BDEC bdec 0 V = abs(v(outp) - v(outn)) / v(vdd)
XL1 cmp outn cmpb vdd 0 sg13g2_nor2_1
XL2 cmpb outp cmp vdd 0 sg13g2_nor2_1
* the replicas' stages come from the schematic; signoff supplies X1's ladse_comp (extracted where
* drawn), so the drawing's wiring enters through the transient runs only
.include ../circuits/ladse_comp.sp
* stage-1 replica for .noise, biased at mid-window
VNP np 0 DC 0.5 AC 1
VNN nn 0 DC 0.5
VNC nc 0 {vdd}
VNS vns 0 {vdd}
XN1 np nn nc nc ndp ndn vns 0 ladse_comp_s1
VDP ndp 0 0.6
VDN ndn 0 0.6
HP hp 0 VDP 1e5
HN hn 0 VDN 1e5
* stage-2 replica for .noise, biased at the trigger
VSD2P sdp 0 DC 0.6
VSD2N sdn 0 DC 0.6 AC 1
VSCB scb 0 0
VSVD svd 0 {vdd}
XN2 sdp sdn scb sxp sxn svd 0 ladse_comp_s2
VXP sxp 0 0.1
VXN sxn 0 0.1
HXP hxp 0 VXP 1e5
HXN hxn 0 VXN 1e5
* rshunt: without it the floating top plates fail the operating point at ff and at tt, -40 C;
* it moves sigma by 1e-4 of itself
.options method=gear reltol=1e-4 chgtol=1e-16 rshunt=1e12
.control
set num_threads=1
* run with no step: the window's ends
alterparam ts = 100n
reset
stop when v(bdec) gt 0.75
save v(vdd) v(vrefx) v(tk) v(clk) v(x1.xp) v(x1.xn) v(x1.dp) v(x1.dn) v(inp) v(inn) v(outp) v(outn) v(bdec)
tran 5p 30n 0 20p
delete all
let vv = v(vdd)[0]
let vh = 0.5*vv
let vrf = v(vrefx)[0]
let tkel = v(tk)[0] + 273.15
meas tran tclk when v(clk)=$&vh rise=1
meas tran txp when v(x1.xp)=$&vh rise=1
let dec0 = v(outp)[length(time) - 1]
if dec0 < vh
  echo "comp_noise: the run with no step did not decide OUTP"
  quit 1
end
let dcm = 0.5*(v(x1.dp) + v(x1.dn))
meas tran dpk max dcm from=$&tclk to=$&txp
let da = dpk - 0.1
let db = dpk - 0.3
meas tran tpk max_at dcm from=$&tclk to=$&txp
meas tran tda when dcm=$&da fall=1 from=$&tpk
meas tran tdb when dcm=$&db fall=1 from=$&tpk
let tst = tda - 0.1*(tdb - tda)/0.2
* a start at or before the clock edge is outside the extrapolation's assumptions: fail
if tst le tclk
  let tbad = (tst - tclk)*1e9
  echo "comp_noise: the integration would start $&tbad ns from the clock edge, not after it"
  quit 1
end
let xcm = 0.5*(v(x1.xp) + v(x1.xn))
let x2 = 0.02*vv
meas tran tx2 when xcm=$&x2 rise=1
let tm0 = (tst + tx2)/2
meas tran dm0 find dcm at=$&tm0
let icm = 0.5*(v(inp) + v(inn))
meas tran im0 find icm at=$&tm0
set s_vh = "$&vh"
set s_vv = "$&vv"
set s_vrf = "$&vrf"
set s_tk = "$&tkel"
set s_tref = "$&tclk"
set s_t0 = "$&tst"
set s_t1 = "$&txp"
set s_dm0 = "$&dm0"
set s_im0 = "$&im0"
destroy all
* size the step's current: gm x 10 mV, gm from the replica's AC run
alter vnp dc = $s_im0
alter vnn dc = $s_im0
alter vdp dc = $s_dm0
alter vdn dc = $s_dm0
save all
ac dec 10 1e3 1e10
let hd = (v(hp) - v(hn))/1e5
let gm1 = abs(real(hd[30]))
let ct1 = abs(imag(hd[30]))/(2*pi*real(frequency[30]))
let iinj = gm1*10e-3/2
set s_gm1 = "$&gm1"
set s_ct1 = "$&ct1"
set s_iinj = "$&iinj"
destroy all
alterparam iinj = $s_iinj
let vh = $s_vh
let t0 = $s_t0
let t1 = $s_t1
let tlo = t0
let thi = t1
* check the ends: a step at t0 flips the decision, at t1 it does not
alterparam ts = $&t0
reset
stop when v(bdec) gt 0.75
save v(outp) v(outn) v(bdec)
tran 5p 30n 0 20p
delete all
let dlo = v(outp)[length(time) - 1]
let olo = v(outn)[length(time) - 1]
if dlo > vh
  echo "comp_noise: a step at the start of integration did not flip the decision"
  quit 1
end
if olo < vh
  echo "comp_noise: no decision after the early step"
  quit 1
end
destroy all
alterparam ts = $&t1
reset
stop when v(bdec) gt 0.75
save v(outp) v(outn) v(bdec)
tran 5p 30n 0 20p
delete all
let dhi = v(outp)[length(time) - 1]
if dhi < vh
  echo "comp_noise: a step at XP crossing VDD/2 still flipped the decision"
  quit 1
end
destroy all
* bisect for the latest step that still flips: t_trig
let k = 0
while k < 12
  let tm = (tlo + thi)/2
  alterparam ts = $&tm
  reset
  stop when v(bdec) gt 0.75
  save v(outp) v(outn) v(bdec)
  tran 5p 30n 0 20p
  delete all
  let dm = v(outp)[length(time) - 1]
  let om = v(outn)[length(time) - 1]
  if om < -0.1
    echo "comp_noise: OUTN below VSS: decision not read"
    quit 1
  end
  if dm > vh
    if om > vh
      echo "comp_noise: both outputs high"
      quit 1
    end
  end
  if dm < vh
    if om < vh
      echo "comp_noise: no decision in 27 ns"
      quit 1
    end
  end
  set flip = 0
  if om > vh
    set flip = 1
  end
  destroy all
  if $flip = 1
    let tlo = tm
  else
    let thi = tm
  end
  let k = k + 1
end
let ttrig = (tlo + thi)/2
let tint = ttrig - t0
let tmid = t0 + tint/2
set s_ttrig = "$&ttrig"
set s_tint = "$&tint"
set s_tmid = "$&tmid"
* run with no step again: biases, DN's slope, gain and stage-2 bias at the trigger
alterparam iinj = 0
alterparam ts = 100n
reset
stop when v(bdec) gt 0.75
save v(vdd) v(x1.xp) v(x1.xn) v(x1.dp) v(x1.dn) v(inp) v(inn) v(bdec)
tran 5p 30n 0 20p
delete all
meas tran vdpm find v(x1.dp) at=$s_tmid
meas tran vdnm find v(x1.dn) at=$s_tmid
meas tran vipm find v(inp) at=$s_tmid
meas tran vinm find v(inn) at=$s_tmid
let tma = $s_tmid - 50p
let tmb = $s_tmid + 50p
meas tran vdna find v(x1.dn) at=$&tma
meas tran vdnb find v(x1.dn) at=$&tmb
let sdn = (vdnb - vdna)/100p
meas tran vdpt find v(x1.dp) at=$s_ttrig
meas tran vdnt find v(x1.dn) at=$s_ttrig
meas tran vipt find v(inp) at=$s_ttrig
meas tran vint find v(inn) at=$s_ttrig
meas tran vxpt find v(x1.xp) at=$s_ttrig
meas tran vxnt find v(x1.xn) at=$s_ttrig
let xcm = 0.5*(v(x1.xp) + v(x1.xn))
let x2 = 0.02*$s_vv
let x25 = 0.25*$s_vv
meas tran tx2 when xcm=$&x2 rise=1
meas tran tx25 when xcm=$&x25 rise=1
let vdmid = (vdpm + vdnm)/2
let vcmid = (vipm + vinm)/2
let dd_pos = vdpt - vdnt
let di_pos = vipt - vint
set s_dd_pos = "$&dd_pos"
set s_di_pos = "$&di_pos"
let vdtrig = (vdpt + vdnt)/2
let vxtrig = (vxpt + vxnt)/2
let t2 = tx25 - tx2
set s_vdmid = "$&vdmid"
set s_vcmid = "$&vcmid"
set s_sdn = "$&sdn"
set s_vdtrig = "$&vdtrig"
set s_vxtrig = "$&vxtrig"
set s_t2 = "$&t2"
set s_tx2 = "$&tx2"
destroy all
* run at -A0: A1 from the difference, so the drawn cell's own offset drops out
alterparam a0 = -0.5m
reset
stop when v(bdec) gt 0.75
save v(x1.dp) v(x1.dn) v(inp) v(inn) v(bdec)
tran 5p 30n 0 20p
delete all
meas tran vdpt2 find v(x1.dp) at=$s_ttrig
meas tran vdnt2 find v(x1.dn) at=$s_ttrig
meas tran vipt2 find v(inp) at=$s_ttrig
meas tran vint2 find v(inn) at=$s_ttrig
let a1 = ($s_dd_pos - (vdpt2 - vdnt2))/($s_di_pos - (vipt2 - vint2))
let dd0_mv = ($s_dd_pos + (vdpt2 - vdnt2))/2*1e3
set s_a1 = "$&a1"
set s_dd0_mv = "$&dd0_mv"
destroy all
alterparam a0 = 0.5m
* measure the attenuation: a 1 mV bottom-plate step of A0's sign at mid-window
alterparam dbot = -1.0m
alterparam ts = $s_tmid
reset
stop when v(bdec) gt 0.75
save v(inp) v(inn) v(bp) v(bn) v(bdec)
tran 5p 30n 0 20p
delete all
let tb = $s_tmid - 10p
let ta = $s_tmid + 320p
let vdi = v(inp)-v(inn)
let bdi = v(bp)-v(bn)
meas tran vdb find vdi at=$&tb
meas tran vda find vdi at=$&ta
meas tran bdb find bdi at=$&tb
meas tran bda find bdi at=$&ta
let att = (vda - vdb)/(bda - bdb)
set s_att = "$&att"
destroy all
* bias the replicas: stage 1 at mid-window, stage 2 at the trigger
alter vnp dc = $s_vcmid
alter vnn dc = $s_vcmid
alter vdp dc = $s_vdmid
alter vdn dc = $s_vdmid
alter vsd2p dc = $s_vdtrig
alter vsd2n dc = $s_vdtrig
alter vxp dc = $s_vxtrig
alter vxn dc = $s_vxtrig
save all @n.xn1.xm1.nsg13_lv_nmos[ids]
op
let ir1 = @n.xn1.xm1.nsg13_lv_nmos[ids]
set s_ir1 = "$&ir1"
* C_D = replica's pair current / DN's slope (a drawn cell's devices are renumbered: not probed)
let cd = ir1/(-$s_sdn)
set s_cd = "$&cd"
* outside 1.5 to 12 fF the slope was taken outside the integration: fail
if cd lt 1.5e-15
  echo "comp_noise: C_D out of its plausible band: $&cd F"
  quit 1
end
if cd gt 12e-15
  echo "comp_noise: C_D out of its plausible band: $&cd F"
  quit 1
end
destroy all
save all
ac dec 10 1e3 1e10
let hd = (v(hp) - v(hn))/1e5
let gm1 = abs(real(hd[30]))
set s_gm1 = "$&gm1"
destroy all
* stage 1 .noise: output current over gm, box filter over Tint
noise v(hp,hn) vnp dec 10 1e3 1e10
setplot noise1
let f = frequency
let so = onoise_spectrum^2
let s = so/($s_gm1*1e5)^2
let s1 = s[50]
let f100 = f[50]
let x = pi*f*$s_tint
let wsinc = (sin(x)/x)^2
let sfull = integ(s*wsinc)
let sfl = sfull[length(sfull)-1]
* from 1 MHz (f[30]) up: slower noise is an offset common to the 15 repeats
let s1w = sfl - sfull[30]
set s_s1 = "$&s1"
set s_s1w = "$&s1w"
set s_sfl = "$&sfl"
set s_f100 = "$&f100"
destroy all
* stage 2 .noise, referred to the D difference
noise v(hxp,hxn) vsd2n dec 10 1e3 1e10
setplot noise1
let s2 = inoise_spectrum[50]^2
set s_s2 = "$&s2"
destroy all
* add in power, refer to the converter input
let kb = 1.380649e-23
let tint = $s_tint
let a1 = $s_a1
let sig1sq = $s_s1w
let sigrsq = 2*kb*$s_tk/($s_cd*a1^2)
let sig2sq = $s_s2/(2*$s_t2)/a1^2
let sigsq = sig1sq + sigrsq + sig2sq
let lsb_mv = $s_vrf/512*1e3
let att = $s_att
let sigma_mv = sqrt(sigsq)*1e3
let sigma_lsb = sigma_mv/(att*lsb_mv)
let sig_s1_mv = sqrt(sig1sq)*1e3
let sig_reset_mv = sqrt(sigrsq)*1e3
let sig_s2_mv = sqrt(sig2sq)*1e3
let sig_s1_white_mv = sqrt($s_s1/(2*tint))*1e3
let sigma_fl_mv = sqrt($s_sfl)*1e3
let tstart_ns = ($s_t0 - $s_tref)*1e9
let ttrig_ns = ($s_ttrig - $s_tref)*1e9
let tx2_ns = ($s_tx2 - $s_tref)*1e9
let tint_ns = tint*1e9
let t2_ns = $s_t2*1e9
let cd_ff = $s_cd*1e15
let ir1_ua = $s_ir1*1e6
let gm1_us = $s_gm1*1e6
let ct1_ff = $s_ct1*1e15
let en1_nv = sqrt($s_s1)*1e9
let en2_nv = sqrt($s_s2)*1e9
let vdmid = $s_vdmid
let vdtrig = $s_vdtrig
let vxtrig = $s_vxtrig
let f100 = $s_f100
echo "check_f100 = $&f100"
echo "tstart_ns = $&tstart_ns"
echo "ttrig_ns = $&ttrig_ns"
echo "tx2_ns = $&tx2_ns"
echo "tint_ns = $&tint_ns"
echo "t2_ns = $&t2_ns"
echo "a1 = $&a1"
let dd0 = $s_dd0_mv
echo "stage1_offset_mv = $&dd0"
echo "cd_ff = $&cd_ff"
echo "gm1_us = $&gm1_us"
echo "ct1_ff = $&ct1_ff"
echo "vd_mid = $&vdmid"
echo "vd_trig = $&vdtrig"
echo "vx_trig = $&vxtrig"
echo "id_op_ua = $&ir1_ua"
echo "en1_nv_rthz = $&en1_nv"
echo "en2_nv_rthz = $&en2_nv"
echo "atten = $&att"
echo "sig_s1_mv = $&sig_s1_mv"
echo "sig_reset_mv = $&sig_reset_mv"
echo "sig_s2_mv = $&sig_s2_mv"
echo "sig_s1_white_mv = $&sig_s1_white_mv"
echo "sigma_fl_mv = $&sigma_fl_mv"
echo "sigma_mv = $&sigma_mv"
echo "sigma_lsb = $&sigma_lsb"
.endc
.end
