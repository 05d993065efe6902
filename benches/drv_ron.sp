* drv_ron: ladse_drv on-resistances (DC)
.param vs1=0.5 vs2=1.0
VDD vdd 0 {vdd}
VREF vref 0 {vref}
VEN0 enl 0 0
VEN1 enh 0 {vdd}
VS1 sin1 0 {vs1}
VS2 sin2 0 {vs2}
VG1 vg1 0 {vs1+vdd}
VG2 vg2 0 {vs2+vdd}
VLO lo 0 0
VHI hi 0 {vdd}
* legs at SIN = 0.5 V (a*) and 1.0 V (c*), BOT 10 mV above SIN
XA9 a9 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XA8 a8 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XA7 a7 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XA6 a6 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XA5 a5 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.3u ls=0.13u
XA4 a4 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.2u
XA3 a3 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.37u
XA2 a2 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.64u
XA1 a1 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.95u
XA0 a0 sin1 vg1 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VA9 a9 0 {vs1+0.01}
VA8 a8 0 {vs1+0.01}
VA7 a7 0 {vs1+0.01}
VA6 a6 0 {vs1+0.01}
VA5 a5 0 {vs1+0.01}
VA4 a4 0 {vs1+0.01}
VA3 a3 0 {vs1+0.01}
VA2 a2 0 {vs1+0.01}
VA1 a1 0 {vs1+0.01}
VA0 a0 0 {vs1+0.01}
XC9 c9 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=2u wn=0.65u ws=4u ls=0.13u
XC8 c8 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=1u wn=0.33u ws=2u ls=0.13u
XC7 c7 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=1.1u ls=0.13u
XC6 c6 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.6u ls=0.13u
XC5 c5 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.3u ls=0.13u
XC4 c4 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.2u
XC3 c3 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.37u
XC2 c2 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.64u
XC1 c1 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=0.95u
XC0 c0 sin2 vg2 lo enl hi vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VC9 c9 0 {vs2+0.01}
VC8 c8 0 {vs2+0.01}
VC7 c7 0 {vs2+0.01}
VC6 c6 0 {vs2+0.01}
VC5 c5 0 {vs2+0.01}
VC4 c4 0 {vs2+0.01}
VC3 c3 0 {vs2+0.01}
VC2 c2 0 {vs2+0.01}
VC1 c1 0 {vs2+0.01}
VC0 c0 0 {vs2+0.01}
* reference devices, leg off: D = 1 with BOT 10 mV below VREF (rp), D = 0 with BOT at 10 mV (rn)
XRP9 rp9 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=2u wn=0.65u ws=0.15u ls=1.3u
VRP9 rp9 0 {vref-0.01}
XRN9 rn9 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=2u wn=0.65u ws=0.15u ls=1.3u
VRN9 rn9 0 0.01
XRP8 rp8 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=1u wn=0.33u ws=0.15u ls=1.3u
VRP8 rp8 0 {vref-0.01}
XRN8 rn8 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=1u wn=0.33u ws=0.15u ls=1.3u
VRN8 rn8 0 0.01
XRP7 rp7 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP7 rp7 0 {vref-0.01}
XRN7 rn7 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN7 rn7 0 0.01
XRP6 rp6 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP6 rp6 0 {vref-0.01}
XRN6 rn6 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN6 rn6 0 0.01
XRP5 rp5 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP5 rp5 0 {vref-0.01}
XRN5 rn5 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN5 rn5 0 0.01
XRP4 rp4 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP4 rp4 0 {vref-0.01}
XRN4 rn4 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN4 rn4 0 0.01
XRP3 rp3 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP3 rp3 0 {vref-0.01}
XRN3 rn3 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN3 rn3 0 0.01
XRP2 rp2 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP2 rp2 0 {vref-0.01}
XRN2 rn2 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN2 rn2 0 0.01
XRP1 rp1 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP1 rp1 0 {vref-0.01}
XRN1 rn1 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN1 rn1 0 0.01
XRP0 rp0 sin1 lo hi enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRP0 rp0 0 {vref-0.01}
XRN0 rn0 sin1 lo lo enh lo vref vdd 0 ladse_drv wp=0.75u wn=0.15u ws=0.15u ls=1.3u
VRN0 rn0 0 0.01
.control
set num_threads=1
op
let ron = vector(20)
let tau = vector(20)
let c = vector(10)
let n = 1
let k = 0
while k < 10
  let c[k] = n*2.782e-15 + 6e-15
  let n = n*2
  let k = k + 1
end
let ron[0] = 0.01/abs(i(va0))
let ron[1] = 0.01/abs(i(va1))
let ron[2] = 0.01/abs(i(va2))
let ron[3] = 0.01/abs(i(va3))
let ron[4] = 0.01/abs(i(va4))
let ron[5] = 0.01/abs(i(va5))
let ron[6] = 0.01/abs(i(va6))
let ron[7] = 0.01/abs(i(va7))
let ron[8] = 0.01/abs(i(va8))
let ron[9] = 0.01/abs(i(va9))
let ron[10] = 0.01/abs(i(vc0))
let ron[11] = 0.01/abs(i(vc1))
let ron[12] = 0.01/abs(i(vc2))
let ron[13] = 0.01/abs(i(vc3))
let ron[14] = 0.01/abs(i(vc4))
let ron[15] = 0.01/abs(i(vc5))
let ron[16] = 0.01/abs(i(vc6))
let ron[17] = 0.01/abs(i(vc7))
let ron[18] = 0.01/abs(i(vc8))
let ron[19] = 0.01/abs(i(vc9))
let k = 0
while k < 10
  let tau[k] = ron[k]*c[k]*1e12
  let tau[k+10] = ron[k+10]*c[k]*1e12
  let k = k + 1
end
let k = 0
while k < 10
  let r5 = ron[k]
  let r10 = ron[k+10]
  let t5 = tau[k]
  let t10 = tau[k+10]
  echo "leg_b$&k ron_0v5 = $&r5 ohm, ron_1v0 = $&r10 ohm, tau = $&t5 / $&t10 ps"
  let k = k + 1
end
let r9 = ron[9]
let r9h = ron[19]
echo "ron_leg9_ohm = $&r9"
echo "ron_leg9_1v0_ohm = $&r9h"
let tmax = vecmax(tau)
let tmin = vecmin(tau)
* spread at each input level: the groups track together at one input
let sp5 = vecmax(tau[0,9])/vecmin(tau[0,9])
let sp10 = vecmax(tau[10,19])/vecmin(tau[10,19])
let tau_spread = max(sp5, sp10)
echo "tau_max_ps = $&tmax"
echo "tau_min_ps = $&tmin"
echo "tau_spread = $&tau_spread"
* reference devices: rp_bK, rn_bK (ohm) and their ratio
let rr = vector(10)
let k = 0
while k < 10
  let rpk = 0.01/abs(i(vrp$&k))
  let rnk = 0.01/abs(i(vrn$&k))
  let rr[k] = rpk/rnk
  echo "rp_b$&k = $&rpk"
  echo "rn_b$&k = $&rnk"
  let k = k + 1
end
let rp9 = 0.01/abs(i(vrp9))
let rn9 = 0.01/abs(i(vrn9))
let rpn9 = rr[9]
echo "rp9_ohm = $&rp9"
echo "rn9_ohm = $&rn9"
echo "rp_rn_ratio_b9 = $&rpn9"
let rrmax = vecmax(rr)
let rrmin = vecmin(rr)
echo "rp_rn_ratio_max = $&rrmax"
echo "rp_rn_ratio_min = $&rrmin"
.endc
.end
