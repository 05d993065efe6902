Ladse offset: input-referred offset of the front end (sampling switches, comparator), bisection, as in a conversion
* The front end of benches/frontend.inc (ladse_fe2: the four bootstrapped switches, the comparator
* with its SR latch and kit cells, the arrays as two groups a side of equal cap_cmim tiles with real
* drivers), its pins driven as the logic drives them in a conversion (Ladse architecture, section 4).
* Each trial is one conversion's front part from a hold: the run starts at the hold's operating
* point (boot capacitors charged by their static path, comparator in reset), tracks a DC
* differential input vd for the whole 625 ns (rising edges 0 to 4), samples it (TRK_TOP falls at
* rising 4, TRK_IN at rising 5), turns the drivers on at the MSB test code at rising 6 (P: G9 at
* VREF, GR at VSS; N the complement: threshold 0 V) and decides once at falling edge 6.
* The decision is read from the comparator's own outputs where the run halts on it (about 4 ns after
* falling edge 6): OUTP high with OUTN low is a one, the reverse a zero; anything else (no decision,
* or both) stops the run with an error, so a missing decision never counts as a one.
* Step control: gear, reltol 1e-4 as the other decks, nothing loosened. A latch's regeneration is a
* growing mode that gear steps longer than a few of its time constants (0.2-0.3 ns) damp: with the
* 1 ns maximum step of the first cut's deck the latch here settled at XP = XN (no decision) with
* 1 mV on its inputs, and the first cut's deck read such missing decisions as ones from the SR
* latch's operating-point preset (review R-3: its negative mean). A source with no load (VBRK)
* puts a breakpoint every 0.2 ns over the 16 ns after falling edge 6, so the latch regenerates as
* it does in silicon; decisions at 0.05, 0.1 and 0.2 ns agreed (1 mV, +-20 uV, tt).
* Bisection on vd over +-16 mV (3.5 sigma of the 4.5 mV found at tt), 4 steps: 2 mV final interval,
* offset_mv its middle. The quantisation adds (2 mV)^2 / 12, 0.58 mV rms, in power to the sigma that
* signoff takes over the samples: 4.5 mV reads as 4.54, 3 mV as 3.06 (the row is judged a little
* pessimistically). A threshold outside the range takes a second search of 4 steps over the next
* 32 mV on that side (-46 to -14 or 14 to 46 mV, the same 2 mV final interval): the third cut of the
* comparator's drawing gave one sample of 30 at -16.5 mV at tt (precharge, pair and stage 2 all
* drawn the same way), past the first range; only such samples pay the four extra trials. A
* threshold outside +-46 mV stops the run with an error.
* Cost, three things (measured on one sample at tt, 2026-12-23, ngspice's rusage and time -f %U):
* - the clock starts at rising 6 (tclk0, the first edge that the comparator sees: before it
*   CMP_EN_N holds the comparator's clock, the NOR's output, low). The twelve earlier edges only
*   switch the clock buffer and the NOR's input; they moved the held top-plate differential at
*   950 ns by 4 to 6 uV (two mismatch samples, tt), against a 2 mV resolution, and took 37 % of
*   the time points before the decision;
* - a trial stops at its decision: the run halts once |OUTP - OUTN| exceeds 3/4 of VDD (BDEC), and
*   the decision is read there (a halt before falling edge 6 or no halt by 1060 ns stops the run
*   with an error);
* - vd is set with alter on the two input sources, so a trial does not parse the deck again (the
*   mismatch draw is fixed for the run either way: a re-parse draws it again from the same seed).
* One trial about 600 time points (was 1170), one sample of five trials 11.1 s user against 21 s
* before; four trials, about 9 s.
* One run is one mismatch sample: signoff runs 30 fixed-seed samples and takes the sigma (row
* offset).
.param tclk0 = 957.5n
.include frontend.inc
VD9 dg9 0 {vdd}
VDR dgr 0 0
XFE vinp vinn vcm vref clk tt ti en cen dg9 dgr cmp vdd 0 ladse_fe2
* time points every 0.2 ns from falling edge 6 (1036 ns) for 16 ns: 20 pulses of 0.8 ns
VBRK brk 0 PULSE(0 1 1036n 0.2n 0.2n 0.2n 0.8n 20)
RBRK brk 0 1meg
* the halt: |OUTP - OUTN| as a fraction of VDD (a controlled source with no load)
BDEC bdec 0 V = abs(v(xfe.outp) - v(xfe.outn)) / v(vdd)

* rshunt: the floating top and bottom plates (only capacitors and OSDI transistor gates and
* junctions, which carry no gmin) leave the operating point singular, so every node gets 1 TOhm to
* ground, each cap_cmim tile's inner node too (16 a top plate here: about 60 GOhm, 8 pA at 0.5 V,
* under 5 uV of common mode on 2.2 pF over a trial; see benches/ladse_tb.inc)
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save xfe.outp xfe.outn vdd bdec
* the input sources' common mode (VREF/2 from the corner's vref)
let vcm_in = @vsrcp[dc]
let lo = -0.016
let hi = 0.016
let moved_lo = 0
let moved_hi = 0
let step = 0
let nsteps = 4
stop when v(bdec) gt 0.75
while step < nsteps
  let mid = (lo + hi) / 2
  let vp = vcm_in + mid / 2
  let vn = vcm_in - mid / 2
  alter vsrcp dc = $&vp
  alter vsrcn dc = $&vn
  tran 5n 1060n
  let last = length(time) - 1
  let tdec = time[last]
  let op = v(xfe.outp)[last]
  let on = v(xfe.outn)[last]
  let half = v(vdd)[0] / 2
  set dec = -1
  if tdec gt 1036n
    if op gt half
      if on lt half
        if on gt -0.5
          set dec = 1
        end
      end
    end
    if op lt half
      if op gt -0.5
        if on gt half
          set dec = 0
        end
      end
    end
  end
  let tdec_ns = tdec * 1e9
  set tdns = "$&tdec_ns"
  * back to the constants plot, where lo, hi, mid and step live (the vectors above go with it)
  destroy all
  if $dec lt 0
    echo "offset: no valid decision at vd $&mid V (halt at $tdns ns; OUTP, OUTN not one high and one low after falling edge 6)"
    quit 1
  end
  echo "trial $&step: vd $&mid V, decision $dec at $tdns ns"
  if $dec = 1
    let hi = mid
    let moved_hi = 1
  else
    let lo = mid
    let moved_lo = 1
  end
  let step = step + 1
  * the first search ended on one side: search the next 32 mV beyond it
  if step = 4
    if moved_lo = 0
      let hi = lo + 0.002
      let lo = hi - 0.032
      let nsteps = 8
    end
    if moved_hi = 0
      let lo = hi - 0.002
      let hi = lo + 0.032
      let nsteps = 8
    end
  end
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
