Ladse offset: input-referred offset of the front end (sampling switches, comparator), bisection, as in a conversion
* The front end of benches/frontend.inc (ladse_fe2: the four bootstrapped switches, the comparator
* with its SR latch and kit cells, the arrays as two groups a side of equal cap_cmim tiles with real
* drivers), its pins driven as the logic drives them in a conversion (Ladse architecture, section 4).
* Each trial is one conversion's front part from a hold: the run starts at the hold's operating
* point (boot capacitors charged by their static path, comparator in reset), tracks a DC
* differential input vd for the whole 625 ns (rising edges 0 to 4), samples it (TRK_TOP falls at
* rising 4, TRK_IN at rising 5), turns the drivers on at the MSB test code at rising 6 (P: G9 at
* VREF, GR at VSS; N the complement: threshold 0 V) and decides once at falling edge 6.
* The decision is read from the comparator's own outputs 22 ns after falling edge 6 (it takes about
* 6 ns): OUTP high with OUTN low is a one, the reverse a zero; anything else (no decision, or both)
* stops the run with an error, so a missing decision never counts as a one.
* Step control: gear, reltol 1e-4 as the other decks, nothing loosened. A latch's regeneration is a
* growing mode that gear steps longer than a few of its time constants (0.2-0.3 ns) damp: with the
* 1 ns maximum step of the first cut's deck the latch here settled at XP = XN (no decision) with
* 1 mV on its inputs, and the first cut's deck read such missing decisions as ones from the SR
* latch's operating-point preset (review R-3: its negative mean). A source with no load (VBRK)
* puts a breakpoint every 0.2 ns over the 16 ns after falling edge 6, so the latch regenerates as
* it does in silicon; decisions at 0.05, 0.1 and 0.2 ns agreed (1 mV, +-20 uV, tt).
* Bisection on vd over +-16 mV (3.5 sigma of the 4.5 mV found at tt), 5 steps: 1 mV final interval,
* offset_mv its middle (quantisation adds 0.29 mV rms, in power: 4.5 mV becomes 4.51 mV). A
* threshold outside the range stops the run with an error.
* One run is one mismatch sample: signoff runs 30 fixed-seed samples and takes the sigma (row
* offset). CPU, measured with time around signoff sim (2026-12-23), with 7 steps over +-20 mV:
* about 4.3 s a trial at tt, 30 s a sample (15 min for 30 samples); with 5 steps about 21 s a
* sample. The 10 s a sample aimed at is not met: a trial is a whole conversion front part (1.06 us,
* about 1200 time points of 200 MOS), nearly all device evaluation.
.include frontend.inc
VD9 dg9 0 {vdd}
VDR dgr 0 0
XFE vinp vinn vcm vref clk tt ti en cen dg9 dgr cmp vdd 0 ladse_fe2
* time points every 0.2 ns from falling edge 6 (1036 ns) for 16 ns: 20 pulses of 0.8 ns
VBRK brk 0 PULSE(0 1 1036n 0.2n 0.2n 0.2n 0.8n 20)
RBRK brk 0 1meg

* rshunt: the floating top and bottom plates (only capacitors and OSDI transistor gates and
* junctions, which carry no gmin) leave the operating point singular, so every node gets 1 TOhm to
* ground, each cap_cmim tile's inner node too (16 a top plate here: about 60 GOhm, 8 pA at 0.5 V,
* under 5 uV of common mode on 2.2 pF over a trial; see benches/ladse_tb.inc)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save xfe.outp xfe.outn vdd
let lo = -0.016
let hi = 0.016
let moved_lo = 0
let moved_hi = 0
let step = 0
while step < 5
  let mid = (lo + hi) / 2
  alterparam vd = $&mid
  reset
  tran 5n 1060n
  let op = -1
  let on = -1
  meas tran op find v(xfe.outp) at=1058n
  meas tran on find v(xfe.outn) at=1058n
  let half = v(vdd)[0] / 2
  set dec = -1
  if op > half
    if on < half
      if on > -0.5
        set dec = 1
      end
    end
  end
  if op < half
    if op > -0.5
      if on > half
        set dec = 0
      end
    end
  end
  * back to the constants plot, where lo, hi, mid and step live
  destroy all
  if $dec < 0
    echo "offset: no valid decision at vd $&mid V (OUTP, OUTN not one high and one low)"
    quit 1
  end
  echo "trial $&step: vd $&mid V, decision $dec"
  if $dec = 1
    let hi = mid
    let moved_hi = 1
  else
    let lo = mid
    let moved_lo = 1
  end
  let step = step + 1
end
if moved_lo = 0
  echo "offset: threshold below the search range"
  quit 1
end
if moved_hi = 0
  echo "offset: threshold above the search range"
  quit 1
end
let off = (lo + hi) / 2 * 1000
echo "offset_mv = $&off"
.endc
.end
