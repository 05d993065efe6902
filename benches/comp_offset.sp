ladse_comp input offset by bisection (run with --samples 30 for the mismatch spread)
.param vd=0
VDD vdd 0 {vdd}
VCK ck 0 PULSE({vdd} 0 10n 1n 1n 77.125n 156.25n)
VEN en 0 0
XCK clk ck en vdd 0 sg13g2_nor2_1
VIP ip 0 0.5
VIN in 0 0.5
RIP ip inp 100k
RIN in inn 100k
CIP inp 0 2.2p
CIN inn 0 2.2p
X1 inp inn clk outp outn vdd 0 ladse_comp
* load: SR latch of two kit NOR2
XL1 cmp outn cmpb vdd 0 sg13g2_nor2_1
XL2 cmpb outp cmp vdd 0 sg13g2_nor2_1
.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(cmp) v(vdd)
let lo = -50e-3
let hi = 50.01e-3
let k = 0
while k < 11
  let mid = (lo + hi)/2
  let vp = 0.5 + mid/2
  let vn = 0.5 - mid/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 0.2n 250n
  meas tran q find v(cmp) at=240n
  let half = v(vdd)[0]/2
  if q > half
    let hi = mid
  else
    let lo = mid
  end
  destroy all
  let k = k + 1
end
let offset_mv = (lo + hi)/2*1e3
echo "offset_mv = $&offset_mv"
.endc
.end
