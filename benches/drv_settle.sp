* drv_settle: ladse_drv settling on ladse_cdac, one conversion's steps
.param tc=156.25n t0=200n ts={t0+tc} toff={ts+11*tc} tend={toff+2*tc}

VDD vdd 0 {vdd}
* VREF through 50 Ohm, as the macro's benches drive it
VREFS vrs 0 {vref}
RREF vrs vref 50
* SIN through 1 kOhm from 0.5 V: the source and main switch
VIN vins 0 0.5
RIN vins sin 1k
* hold the top plate: VCM through an NMOS that opens a cycle before VG falls; comparator input and
* top switch as 30 and 10 fF (estimates)
VCM vcms 0 0.5
RCM vcms vcm 1k
XMTOP top vgt vcm 0 sg13_lv_nmos w=2u l=0.13u
VVGT vgt 0 PWL(0 {0.5+vdd} {t0-tc} {0.5+vdd} {t0-tc+1n} 0 {toff+tc} 0 {toff+tc+1n} {0.5+vdd})
CCMP top 0 30f
CSW top 0 10f

* VG: the bootstrap's level at VIN = 0.5 V, low (hold) from t0 to toff+tc
VVG vg 0 PWL(0 {0.5+vdd} {t0} {0.5+vdd} {t0+1n} 0 {toff+tc} 0 {toff+tc+1n} {0.5+vdd})

* EN as in the macro; D from sources with 1 ns edges (slower than the logic's), so break-before-make
* shows for slow edges
VEN ens 0 PWL(0 0 {ts} 0 {ts+1n} {vdd} {toff} {vdd} {toff+1n} 0)
* the code before ts is the last conversion's, 0111111111: B8..B0 fall as EN rises
* MSB: tried at ts, dropped at ts+tc
VD9 d9s 0 PWL(0 0 {ts} 0 {ts+1n} {vdd} {ts+tc} {vdd} {ts+tc+1n} 0)
* B8 .. B0: cleared at ts, tried (and kept) at ts + k tc
VD8 d8s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+1*tc} 0 {ts+1*tc+1n} {vdd})
VD7 d7s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+2*tc} 0 {ts+2*tc+1n} {vdd})
VD6 d6s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+3*tc} 0 {ts+3*tc+1n} {vdd})
VD5 d5s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+4*tc} 0 {ts+4*tc+1n} {vdd})
VD4 d4s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+5*tc} 0 {ts+5*tc+1n} {vdd})
VD3 d3s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+6*tc} 0 {ts+6*tc+1n} {vdd})
VD2 d2s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+7*tc} 0 {ts+7*tc+1n} {vdd})
VD1 d1s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+8*tc} 0 {ts+8*tc+1n} {vdd})
VD0 d0s 0 PWL(0 {vdd} {ts} {vdd} {ts+1n} 0 {ts+9*tc} 0 {ts+9*tc+1n} {vdd})

* the enable pair, the N side's 11 drivers as 20 fF on ENB and 8 fF on EN (estimate)
XIEB enb ens vdd 0 sg13g2_inv_4
XIEN en enb vdd 0 sg13g2_inv_4
CENBX enb 0 20f
CENX en 0 8f

* the array
XCDAC top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd 0 ladse_cdac

* the drivers, sized as in circuits/ladse.sp; the P dummy at VSS
XDRV9 b9 sin vg d9s en enb vref vdd 0 ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XDRV8 b8 sin vg d8s en enb vref vdd 0 ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XDRV7 b7 sin vg d7s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XDRV6 b6 sin vg d6s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XDRV5 b5 sin vg d5s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.3u ls=0.13u
XDRV4 b4 sin vg d4s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.2u
XDRV3 b3 sin vg d3s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.37u
XDRV2 b2 sin vg d2s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.64u
XDRV1 b1 sin vg d1s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.95u
XDRV0 b0 sin vg d0s en enb vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
XDRVD bd sin vg vdd en vref 0 ladse_drv_out wp=0.75u wn=0.15u ws=0.15u ls=1.3u


.options method=gear reltol=1e-4
.control
set num_threads=1
save v(top) v(b9) v(b8) v(b7) v(b6) v(b5) v(b4) v(b3) v(b2) v(b1) v(b0) v(vrs) v(vdd) i(vrefs) i(vdd)
+ @n.xdrv9.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv9.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv8.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv8.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv7.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv7.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv6.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv6.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv5.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv5.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv4.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv4.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv3.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv3.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv2.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv2.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv1.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv1.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrv0.xo.xmp.nsg13_lv_pmos[ids] @n.xdrv0.xo.xmn.nsg13_lv_nmos[ids]
+ @n.xdrvd.xmp.nsg13_lv_pmos[ids] @n.xdrvd.xmn.nsg13_lv_nmos[ids]
tran 0.1n 2387.5n 0 0.2n
if length(time) < 1000
  echo "drv_settle: transient failed"
  quit 1
end
* same times as the .param line (the control language cannot read .param)
let tc = 156.25e-9
let ts = 200e-9 + tc
let toff = ts + 11*tc
let vr = v(vrs)[0]
* MSB settling to 0.2 mV: the EN-on step (k = 0) and the MSB's 1 -> 0 step (k = 1)
let stl = vector(2)
let k = 0
while k < 2
  let tk = ts + k*tc
  let tf = tk + tc - 1e-9
  meas tran vfin find v(b9) at=$&tf
  let out = (time gt tk) and (time lt tf) and (abs(v(b9) - vfin) gt 2e-4)
  let stl[k] = (vecmax(time*out) - tk)*1e9
  let k = k + 1
end
let settle_ns = vecmax(stl)
let settle_en_ns = stl[0]
let settle_msb_ns = stl[1]
echo "settle_ns = $&settle_ns"
echo "settle_en_ns = $&settle_en_ns"
echo "settle_msb_ns = $&settle_msb_ns"
* every other group to 0.2 mV: its fall at EN on and its rise when tried
let sg = vector(9)
let g = 0
while g < 9
  let kk = 0
  while kk < 2
    let tk = ts + kk*(9 - g)*tc
    let tf = tk + tc - 1e-9
    meas tran vfin find v(b$&g) at=$&tf
    let out = (time gt tk) and (time lt tf) and (abs(v(b$&g) - vfin) gt 2e-4)
    let sv = (vecmax(time*out) - tk)*1e9
    let sg[g] = max(sg[g], sv)
    let kk = kk + 1
  end
  let sgv = sg[g]
  echo "settle_ns_b$&g = $&sgv"
  let g = g + 1
end
let settle_groups_ns = vecmax(sg)
echo "settle_groups_ns = $&settle_groups_ns"
* top plate 78 ns after each code step against 1 ns before the next (meas rounds to 0.1 uV)
let fin = vector(10)
let err = vector(10)
let k = 0
while k < 10
  let ta = ts + k*tc + 78e-9
  let tf = ts + (k+1)*tc - 1e-9
  meas tran va find v(top) at=$&ta
  meas tran vb find v(top) at=$&tf
  let fin[k] = vb
  let err[k] = abs(va - vb)
  let k = k + 1
end
* the last step switches B0 (one unit): the top plate's LSB, attenuation included
let lsb_top_uv = abs(fin[9] - fin[8])*1e6
let top_err_uv = vecmax(err)*1e6
let top_err_lsb = top_err_uv/lsb_top_uv
* attenuation a = Cp/(Carr+Cp) from that step; top parasitic in % of the array
let att = 1 - lsb_top_uv*1e-6/(vr/1024)
let top_par_pct = 100*att/(1 - att)
echo "lsb_top_uv = $&lsb_top_uv"
echo "top_err_uv = $&top_err_uv"
echo "top_err_lsb = $&top_err_lsb"
echo "top_par_pct = $&top_par_pct"
* charge and energy from VREF, energy from VDD, EN on to a cycle after EN off
let t1 = ts - 2e-9
let t2 = toff + tc
let iref = -i(vrefs)
let pvdd = -i(vdd)*v(vdd)
meas tran qref integ iref from=$&t1 to=$&t2
meas tran evdd integ pvdd from=$&t1 to=$&t2
let qref_fc = qref*1e15
let eref_fj = qref*vr*1e15
let evdd_fj = evdd*1e15
echo "qref_fc = $&qref_fc"
echo "eref_fj = $&eref_fj"
echo "evdd_fj = $&evdd_fj"
* static VREF current in the quiet LSB-repeat cycle
let t3 = ts + 10*tc + 20e-9
let t4 = ts + 11*tc - 1e-9
meas tran iq avg iref from=$&t3 to=$&t4
let iref_hold_na = iq*1e9
echo "iref_hold_na = $&iref_hold_na"
* crowbar: min(|I_P|, |I_N|) of each driver, peak over the run and the 11 drivers
let cbmax = 0
let a = abs(@n.xdrv9.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv9.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv8.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv8.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv7.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv7.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv6.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv6.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv5.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv5.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv4.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv4.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv3.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv3.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv2.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv2.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv1.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv1.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrv0.xo.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrv0.xo.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let a = abs(@n.xdrvd.xmp.nsg13_lv_pmos[ids])
let b = abs(@n.xdrvd.xmn.nsg13_lv_nmos[ids])
let cbmax = max(cbmax, vecmax((a lt b)*a + (a ge b)*b))
let crowbar_ua = cbmax*1e6
echo "crowbar_ua = $&crowbar_ua"
.endc
.end
