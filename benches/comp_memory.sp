Ladse comp_memory: comparator threshold after a SAR-like history, and over the 15 LSB repeats, in the front end
* Ladse review of the first cut, R-7: the memory case in the converter's own front end. The front end
* of benches/frontend.inc (ladse_fe: the four bootstrapped switches, the comparator with its SR latch
* and kit cells, each array as five groups of equal cap_cmim tiles with real drivers), its pins
* driven as the logic drives them in a conversion (Ladse architecture, section 4). Nominal (no
* mismatch); signoff runs it at each corner.
* Each trial is a conversion from a hold: the whole 625 ns track of a DC differential input vd
* (near 0 V), sampling at rising 4 and 5, then a SAR-like sequence, the drivers switching groups at
* each rising edge before the decision at the next falling edge:
*   history "above" (hist = 1): test thresholds -500, -250, -125 mV (codes 256, 384, 448: groups
*     G8; G8+G7; G8+G7+G6 at VREF on P) at falling 6, 7, 8: residues of +125 to +500 mV, all ones
*   history "below" (hist = 0): +500, +250, +125 mV (codes 768, 640, 576: G9+G8; G9+G7; G9+G6):
*     residues of -125 to -500 mV, all zeros
*   then the LSB test at code 512 (G9 on P: threshold 0 V, near the input) from rising 9, decided
*     15 times at falling 9 to 23 with no change of code, as the repeats are (here at cycles 9-23
*     rather than 16-30: the history that matters is the decisions just before).
* Decisions are read from the comparator's outputs 22 ns after each falling edge (OUTP high and OUTN
* low: one; the reverse: zero); anything else stops the run with an error. Time points every 0.2 ns
* over the 12 ns after each falling edge (VBRK6..VBRK23), so that gear does not damp the latch's
* regeneration (see benches/offset.sp).
* Thresholds by bisection on vd:
*   thr1_above: 1st repeat after the "above" history, over +-2 mV, 8 steps (16 uV)
*   thr1_below: 1st repeat after the "below" history, over thr1_above +-0.25 mV, 5 steps (16 uV)
*   thr15_above: 15th repeat after the "above" history, over thr1_above +-0.25 mV, 5 steps (16 uV)
* mem_shift_abs_mv = |thr1_above - thr1_below|, drift_abs_mv = |thr15_above - thr1_above| (rows at
* 0.1 mV: the residue drift budget of 0.05 LSB). A threshold at the edge of its +-0.25 mV window is
* reported as a lower bound (and fails the row). The runs for thr1 stop after the 1st repeat.
* wrong_decisions counts, over every trial, the decisions whose result disagrees with the sign of the
* input against that step's ideal threshold where the two differ by at least 1 LSB (the history's
* three decisions always; a repeat when |vd| >= 1 LSB). It must be 0.
* The lumped arrays' numerical top-plate drift (Ladse design failures, ladse_cdac: stiff 55 mOhm
* branches on a floating node) is much smaller here (32 tiles, not 2048 units).
* CPU (time around signoff sim, 2026-12-23): 4.8 to 5.1 min a corner (8 + 5 short trials of about
* 1.5 us, 5 long ones of 3.7 us; 254 MOS); more than the 2 min aimed at. With the two savings below,
* 5.3 min at tt against 5.9 in a run just before (same figures).
* The clock starts at rising 6, the first edge the comparator sees (before it CMP_EN_N holds the
* comparator's clock low), and vd is set with alter on the input sources (a re-parse only at a change
* of history), as in benches/offset.sp, which says what each saves and what the early edges moved.
.param tclk0 = 957.5n
.include frontend.inc
.param hist = 1
* code bits of the P side, changed 0.2 ns after rising edges 7, 8 and 9 (rising k at tr0 + k tck)
VD9 dg9 0 PWL(0 {vdd*(1-hist)} {tr0+9*tck} {vdd*(1-hist)} {tr0+9*tck+0.2n} {vdd})
VD8 dg8 0 PWL(0 {vdd} {tr0+7*tck} {vdd} {tr0+7*tck+0.2n} {vdd*hist} {tr0+9*tck} {vdd*hist} {tr0+9*tck+0.2n} 0)
VD7 dg7 0 PWL(0 0 {tr0+7*tck} 0 {tr0+7*tck+0.2n} {vdd} {tr0+8*tck} {vdd} {tr0+8*tck+0.2n} {vdd*hist} {tr0+9*tck} {vdd*hist} {tr0+9*tck+0.2n} 0)
VD6 dg6 0 PWL(0 0 {tr0+8*tck} 0 {tr0+8*tck+0.2n} {vdd} {tr0+9*tck} {vdd} {tr0+9*tck+0.2n} 0)
VDL dgl 0 0
XFE vinp vinn vcm vref clk tt ti en cen dg9 dg8 dg7 dg6 dgl cmp vdd 0 ladse_fe
* time points every 0.2 ns over 12 ns from each falling edge k = 6 .. 23 (sources with no load)
VBRK6 brk6 0 PULSE(0 1 {98n+6*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK6 brk6 0 1meg
VBRK7 brk7 0 PULSE(0 1 {98n+7*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK7 brk7 0 1meg
VBRK8 brk8 0 PULSE(0 1 {98n+8*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK8 brk8 0 1meg
VBRK9 brk9 0 PULSE(0 1 {98n+9*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK9 brk9 0 1meg
VBRK10 brk10 0 PULSE(0 1 {98n+10*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK10 brk10 0 1meg
VBRK11 brk11 0 PULSE(0 1 {98n+11*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK11 brk11 0 1meg
VBRK12 brk12 0 PULSE(0 1 {98n+12*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK12 brk12 0 1meg
VBRK13 brk13 0 PULSE(0 1 {98n+13*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK13 brk13 0 1meg
VBRK14 brk14 0 PULSE(0 1 {98n+14*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK14 brk14 0 1meg
VBRK15 brk15 0 PULSE(0 1 {98n+15*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK15 brk15 0 1meg
VBRK16 brk16 0 PULSE(0 1 {98n+16*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK16 brk16 0 1meg
VBRK17 brk17 0 PULSE(0 1 {98n+17*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK17 brk17 0 1meg
VBRK18 brk18 0 PULSE(0 1 {98n+18*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK18 brk18 0 1meg
VBRK19 brk19 0 PULSE(0 1 {98n+19*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK19 brk19 0 1meg
VBRK20 brk20 0 PULSE(0 1 {98n+20*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK20 brk20 0 1meg
VBRK21 brk21 0 PULSE(0 1 {98n+21*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK21 brk21 0 1meg
VBRK22 brk22 0 PULSE(0 1 {98n+22*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK22 brk22 0 1meg
VBRK23 brk23 0 PULSE(0 1 {98n+23*tck} 0.2n 0.2n 0.2n 0.8n 15)
RBRK23 brk23 0 1meg
* rshunt: the floating plates need a DC path at the operating point (see benches/offset.sp); more
* operating-point iterations and source steps: a trial's op failed with the tail at half width
.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 itl6=200
.control
set num_threads=1
save xfe.outp xfe.outn vdd
* the input sources' common mode (VREF/2)
let vcm_in = @vsrcp[dc]
* VREF is 1.0 V at every corner (signoff/ladse.limits.toml)
let lsb = 1.0 / 512
let wrong = 0
let thr1a = 0
let edge_b = 0
let edge_c = 0
let ph = 0
while ph < 3
  if ph = 0
    alterparam hist = 1
    reset
    let lo = -0.002
    let hi = 0.002
    let nstep = 8
    let klast = 9
  end
  if ph = 1
    alterparam hist = 0
    reset
    let lo = thr1a - 0.00025
    let hi = thr1a + 0.00025
    let nstep = 5
    let klast = 9
  end
  if ph = 2
    alterparam hist = 1
    reset
    let lo = thr1a - 0.00025
    let hi = thr1a + 0.00025
    let nstep = 5
    let klast = 23
  end
  let histv = 1
  if ph = 1
    let histv = 0
  end
  let moved_lo = 0
  let moved_hi = 0
  let step = 0
  while step < nstep
    let mid = (lo + hi) / 2
    let vp = vcm_in + mid / 2
    let vn = vcm_in - mid / 2
    alter vsrcp dc = $&vp
    alter vsrcn dc = $&vn
    let tstop = 121.625e-9 + klast * 156.25e-9
    tran 5n $&tstop
    let half = v(vdd)[0] / 2
    let k = 6
    let declast = -1
    while k <= klast
      let tk = 120.625e-9 + k * 156.25e-9
      let op = -1
      let on = -1
      meas tran op find v(xfe.outp) at=$&tk
      meas tran on find v(xfe.outn) at=$&tk
      let dec = -1
      if op > half
        if on < half
          if on > -0.5
            let dec = 1
          end
        end
      end
      if op < half
        if op > -0.5
          if on > half
            let dec = 0
          end
        end
      end
      if dec < 0
        echo "comp_memory: no valid decision at falling edge $&k, phase $&ph, vd $&mid V"
        quit 1
      end
      if k < 9
        if dec <> histv
          let wrong = wrong + 1
        end
      else
        if abs(mid) >= lsb
          let want = 0
          if mid > 0
            let want = 1
          end
          if dec <> want
            let wrong = wrong + 1
          end
        end
      end
      let declast = dec
      let k = k + 1
    end
    set dlast = "$&declast"
    destroy all
    echo "phase $&ph trial $&step: vd $&mid V, decision at the last repeat read $dlast"
    if $dlast = 1
      let hi = mid
      let moved_hi = 1
    else
      let lo = mid
      let moved_lo = 1
    end
    let step = step + 1
  end
  let thr = (lo + hi) / 2
  if ph = 0
    if moved_lo = 0
      echo "comp_memory: threshold below the search range"
      quit 1
    end
    if moved_hi = 0
      echo "comp_memory: threshold above the search range"
      quit 1
    end
    let thr1a = thr
  end
  if ph = 1
    let thr1b = thr
    if moved_lo = 0
      let edge_b = 1
    end
    if moved_hi = 0
      let edge_b = 1
    end
  end
  if ph = 2
    let thr15a = thr
    if moved_lo = 0
      let edge_c = 1
    end
    if moved_hi = 0
      let edge_c = 1
    end
  end
  let ph = ph + 1
end
if edge_b = 1
  echo "comp_memory: thr1_below lies outside thr1_above +-0.25 mV; mem_shift_abs_mv is a lower bound"
end
if edge_c = 1
  echo "comp_memory: thr15_above lies outside thr1_above +-0.25 mV; drift_abs_mv is a lower bound"
end
let thr1_above_mv = thr1a * 1000
let thr1_below_mv = thr1b * 1000
let thr15_above_mv = thr15a * 1000
let mem_shift_mv = (thr1a - thr1b) * 1000
let drift_mv = (thr15a - thr1a) * 1000
let mem_shift_abs_mv = abs(mem_shift_mv)
let drift_abs_mv = abs(drift_mv)
echo "thr1_above_mv = $&thr1_above_mv"
echo "thr1_below_mv = $&thr1_below_mv"
echo "thr15_above_mv = $&thr15_above_mv"
echo "mem_shift_mv = $&mem_shift_mv"
echo "drift_mv = $&drift_mv"
echo "mem_shift_abs_mv = $&mem_shift_abs_mv"
echo "drift_abs_mv = $&drift_abs_mv"
echo "wrong_decisions = $&wrong"
.endc
.end
