Ladse offset: input-referred offset of the front end (sampling switches, comparator, latch), bisection
* The front end as in the macro: four bootstrapped switches, the comparator with its SR latch of kit
* NOR2 cells and the kit buffers, the arrays lumped as two cap_cmim halves a side (26.9 um square,
* 1.09 pF each, about 512 units) with their wire loads and two MSB-size drivers a side, so the
* comparator's inputs see the arrays' capacitance and the switches' charge injection as in a
* conversion. Each trial starts tracking a DC differential input VD from the operating point (so
* the arrays already hold it), samples it (TRK_TOP falls at 30 ns, TRK_IN at 50 ns), drives the
* MSB test code (P: half A at VREF, half B at VSS; N the complement, so the test threshold is 0 V)
* at 70 ns, and lets the comparator decide once (CLK low 100 to 178 ns); CMP is read at 220 ns.
* Bisection on VD over +-50 mV, 10 steps (98 uV, 2 % of the 5 mV row); offset_mv is the threshold
* (+-20 mV left one of 30 samples at tt on its edge).
* One run is one mismatch sample: signoff runs 30 fixed-seed samples and takes the sigma.
.param vd = 0
VDDS vdd 0 {vdd}
VREFS vrefs 0 {vref}
RREF vrefs vref 50
VCMS vcms 0 {vref/2}
RCM vcms vcm 1k
VSRCP srcp 0 {vref/2 + vd/2}
VSRCN srcn 0 {vref/2 - vd/2}
RINP srcp vinp 1k
RINN srcn vinn 1k
* control lines at logic level with 1 ns edges, through kit buffers as in the macro
VTT tt 0 PWL(0 {vdd} 30n {vdd} 31n 0)
VTI ti 0 PWL(0 {vdd} 50n {vdd} 51n 0)
VEN en 0 PWL(0 0 70n 0 71n {vdd})
VCE cen 0 PWL(0 {vdd} 70n {vdd} 71n 0)
VCK clks 0 PWL(0 {vdd} 100n {vdd} 101n 0 178n 0 179n {vdd})
RCK clks clk 50
XBTT trkt tt vdd 0 sg13g2_buf_2
XBTI trki ti vdd 0 sg13g2_buf_2
XBENP enp en vdd 0 sg13g2_buf_4
XBENN enn en vdd 0 sg13g2_buf_4
XBCK clkb clk vdd 0 sg13g2_buf_1
XBCE cenb cen vdd 0 sg13g2_buf_1
XNCK cclk clkb cenb vdd 0 sg13g2_nor2_1
XTHP dpa vdd 0 sg13g2_tiehi
XTLP dpb vdd 0 sg13g2_tielo
XTLN dna vdd 0 sg13g2_tielo
XTHN dnb vdd 0 sg13g2_tiehi
* switches
XSWP vinp sinp vgp trki vdd 0 ladse_bootsw
XSWN vinn sinn vgn trki vdd 0 ladse_bootsw
XSTP vcm topp vgtp trkt vdd 0 ladse_bootsw
XSTN vcm topn vgtn trkt vdd 0 ladse_bootsw
* lumped arrays: two halves a side, each 1.09 pF with the array's wire loads (0.65 fF a unit of
* bottom plate, 6 fF route; 50 fF of top-plate wire a side, as in circuits/ladse_cdac.sp)
XCPA topp bpa cap_cmim w=26.9u l=26.9u
XCPB topp bpb cap_cmim w=26.9u l=26.9u
XCNA topn bna cap_cmim w=26.9u l=26.9u
XCNB topn bnb cap_cmim w=26.9u l=26.9u
XWPA bpa 0 cparasitic c=339f
XWPB bpb 0 cparasitic c=339f
XWNA bna 0 cparasitic c=339f
XWNB bnb 0 cparasitic c=339f
XWTP topp 0 cparasitic c=50f
XWTN topn 0 cparasitic c=50f
* drivers (MSB size) with the sampling legs
XDPA bpa sinp vgp dpa enp vref vdd 0 ladse_drv wp=2u wn=1u ws=4u ls=0.13u
XDPB bpb sinp vgp dpb enp vref vdd 0 ladse_drv wp=2u wn=1u ws=4u ls=0.13u
XDNA bna sinn vgn dna enn vref vdd 0 ladse_drv wp=2u wn=1u ws=4u ls=0.13u
XDNB bnb sinn vgn dnb enn vref vdd 0 ladse_drv wp=2u wn=1u ws=4u ls=0.13u
* comparator (top N on +), SR latch, buffer to CMP
XCMP topn topp cclk outp outn vdd 0 ladse_comp
XLS q outn qb vdd 0 sg13g2_nor2_1
XLR qb outp q vdd 0 sg13g2_nor2_1
XBCM cmp q vdd 0 sg13g2_buf_1

* rshunt: the floating top and bottom plates (only capacitors and OSDI transistor gates and
* junctions, which carry no gmin) leave the operating point singular; 1 TOhm from each node to
* ground gives them a DC level (0.5 pA at 0.5 V: well under 1 uV over a trial)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save cmp vdd
let lo = -0.05
let hi = 0.05
let step = 0
while step < 10
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 1n 230n
  let dcmp = -1
  meas tran dcmp find v(cmp) at=220n
  if dcmp < 0
    echo "offset: the decision could not be read"
    quit 1
  end
  set dec = 0
  if dcmp > v(vdd)[0] / 2
    set dec = 1
  end
  * back to the constants plot, where lo, hi, mid and step live
  destroy all
  if $dec = 1
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let off = (lo + hi) / 2 * 1000
echo "offset_mv = $&off"
.endc
.end
