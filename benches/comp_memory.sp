ladse_comp memory: threshold after a one vs after a zero, and drift over 15 repeats (floating inputs)
* The comparator inputs are FLOATING top plates, as in the converter: each input has 2.2 pF to its
* own bottom-plate node; a kit NMOS pass device ties both top plates to VCM = 0.5 V and opens at
* 120 ns (gate ramp 1 ns, during a reset phase); then the bottom plates move by +-(input)/2, so the
* comparator sees the input as charge, and any kickback charge left on a top plate stays there.
* CLK from a kit NOR2 of the 6.4 MHz chip clock; SR latch of two kit NOR2 as load (CMP = Q).
* Evaluation k (k = 1, 2, ...) is the chip-clock low phase starting at 10 + (k-1)*156.25 ns.
*  (i)  memory: evaluation 2 decides a +-20 mV input (a one / a zero), the bottom plates step to x
*       at 250 ns (reset phase), evaluation 3 decides x; bisection on x for both cases;
*       mem_shift_mv = threshold after a one - threshold after a zero.
*  (ii) drift: x applied at 130 ns, evaluations 2..16 decide it 15 times with no top-plate reset;
*       bisection on the 1st and on the 15th decision; drift_mv = threshold(15th) - threshold(1st).
* Bisection: 14 steps over -2..+2 mV (0.25 uV). Thresholds are in differential bottom-plate volts,
* which equal the comparator's input to within the top-plate attenuation (2.2 pF over 2.2 pF plus
* the comparator's few fF: > 0.99).
VDD vdd 0 {vdd}
VCK ck 0 PULSE({vdd} 0 10n 1n 1n 77.125n 156.25n)
VEN en 0 0
XCK clk ck en vdd 0 sg13g2_nor2_1
VCM vcm 0 0.5
VTRK trk 0 PWL(0 {vdd} 120n {vdd} 121n 0)
XSP inp trk vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1
XSN inn trk vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1
CTP inp botp 2.2p
CTN inn botn 2.2p
* bottom plates: 0.5 V +- (pre-decision input + x)/2; shapes are unit PWLs, amplitudes DC sources
VPA pamp 0 0
VPS psh 0 PWL(0 0 130n 0 131n 1 250n 1 251n 0)
VX xs 0 0
VG1 g1 0 PWL(0 0 130n 0 131n 1)
VG2 g2 0 PWL(0 0 250n 0 251n 1)
VSEL sel 0 0
BBP botp 0 V = 0.5 + 0.5*(v(pamp)*v(psh) + v(xs)*(v(sel)*v(g1) + (1-v(sel))*v(g2)))
BBN botn 0 V = 0.5 - 0.5*(v(pamp)*v(psh) + v(xs)*(v(sel)*v(g1) + (1-v(sel))*v(g2)))
X1 inp inn clk outp outn vdd 0 ladse_comp
XL1 cmp outn cmpb vdd 0 sg13g2_nor2_1
XL2 cmpb outp cmp vdd 0 sg13g2_nor2_1
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(cmp) v(vdd) v(inp) v(inn)
* ---- (i) after a one (pre +20 mV), decision at evaluation 3
alter vsel dc = 0
alter vpa dc = 20e-3
let lo = -2e-3
let hi = 2.0013e-3
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alter vx dc = $&mid
  tran 0.2n 400n
  meas tran q find v(cmp) at=396n
  if q > v(vdd)[0]/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let thr_one = (lo + hi)/2
* ---- (i) after a zero (pre -20 mV)
alter vpa dc = -20e-3
let lo = -2e-3
let hi = 2.0013e-3
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alter vx dc = $&mid
  tran 0.2n 400n
  meas tran q find v(cmp) at=396n
  if q > v(vdd)[0]/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let thr_zero = (lo + hi)/2
* ---- (ii) repeats: x from 130 ns, 1st decision (evaluation 2)
alter vsel dc = 1
alter vpa dc = 0
let lo = -2e-3
let hi = 2.0013e-3
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alter vx dc = $&mid
  tran 0.2n 245n
  meas tran q find v(cmp) at=241n
  if q > v(vdd)[0]/2
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let thr_r1 = (lo + hi)/2
* ---- (ii) 15th decision (evaluation 16: 2353.75 .. 2431 ns)
let lo = -2e-3
let hi = 2.0013e-3
let k = 0
while k < 14
  let mid = (lo + hi)/2
  alter vx dc = $&mid
  tran 0.2n 2432n
  meas tran q find v(cmp) at=2428n
  if q > v(vdd)[0]/2
    let hi = mid
  else
    let lo = mid
  end
  let k = k + 1
  if k < 14
    destroy all
  end
end
meas tran dinp1 find v(inp) at=160n
meas tran dinn1 find v(inn) at=160n
meas tran dinp15 find v(inp) at=2350n
meas tran dinn15 find v(inn) at=2350n
let thr_r15 = (lo + hi)/2
let thr_one_mv = thr_one*1e3
let thr_zero_mv = thr_zero*1e3
let thr_r1_mv = thr_r1*1e3
let thr_r15_mv = thr_r15*1e3
let mem_shift_mv = (thr_one - thr_zero)*1e3
let drift_mv = (thr_r15 - thr_r1)*1e3
let top_cm_drift_mv = ((dinp15+dinn15)-(dinp1+dinn1))/2*1e3
echo "thr_after_one_mv = $&thr_one_mv"
echo "thr_after_zero_mv = $&thr_zero_mv"
echo "thr_rep1_mv = $&thr_r1_mv"
echo "thr_rep15_mv = $&thr_r15_mv"
echo "top_cm_drift_mv = $&top_cm_drift_mv"
echo "mem_shift_mv = $&mem_shift_mv"
echo "drift_mv = $&drift_mv"
* magnitudes, for the rows (a shift of either sign counts)
let mem_shift_abs_mv = abs(mem_shift_mv)
let drift_abs_mv = abs(drift_mv)
echo "mem_shift_abs_mv = $&mem_shift_abs_mv"
echo "drift_abs_mv = $&drift_abs_mv"
.endc
.end
