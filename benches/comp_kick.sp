Ladse comp_kick: comparator threshold at the MSB test code against its reverse (tail kick through the drivers)
* Ladse review of the first cut, R-4: when stage 1's tail turns on it pulls both top plates down;
* each bottom plate follows through its driver's on-resistance, to VREF (PMOS, VREF's 50 Ohm) on one
* side and to VSS (NMOS) on the other, so the kick turns into a differential step whose sign follows
* the code. This bench measures the comparator's threshold (the input at which the decision flips) at
* the two codes whose bottom plates differ most, nominal (no mismatch), at every corner:
*   code A, the MSB test code 1000000000: P: G9 at VREF, GR (B8..B0) at VSS; N the complement
*   code B, its reverse 0111111111:       P: G9 at VSS, GR at VREF;          N the complement
* In the lumped array of benches/frontend.inc (ladse_fe2, equal tiles) both thresholds are exactly
* 0 V without the kick (the dummy's unit sits in GR, where the macro puts code B at -1 LSB).
* kick_lsb = |threshold(A) - threshold(B)| in LSB (VREF/512); the row holds it to 0.1 LSB.
* Each trial is a conversion's front part from a hold, as in benches/offset.sp (the whole 625 ns
* track, sampling at rising 4 and 5, drivers on at rising 6 at the code, decision at falling 6, read
* from OUTP/OUTN; a missing decision stops the run). Time points every 0.2 ns over the decision
* (VBRK), so that gear does not damp the latch's regeneration (see benches/offset.sp).
* Bisection: code A over +-4 mV, 8 steps (31 uV, 0.016 LSB); code B over threshold(A) +-2 mV, 7 steps
* (31 uV). A threshold of B outside its window prints kick_lsb at the window's edge (>= 1.02 LSB).
* The clock starts at rising 6, each trial halts at its decision and vd is set with alter, as in
* benches/offset.sp (which says why and what each saves).
* CPU (time around signoff sim, 2026-12-23): about 4-5 s a trial, 15 trials, 1.0 to 1.5 min a corner
* before the three savings; 42 s at tt after them.
.param tclk0 = 957.5n
.include frontend.inc
.param code = 1
BD9 dg9 0 V = {code * vdd}
BDR dgr 0 V = {(1 - code) * vdd}
XFE vinp vinn vcm vref clk tt ti en cen dg9 dgr cmp vdd 0 ladse_fe2
VBRK brk 0 PULSE(0 1 1036n 0.2n 0.2n 0.2n 0.8n 20)
RBRK brk 0 1meg
* the halt: |OUTP - OUTN| as a fraction of VDD (a controlled source with no load)
BDEC bdec 0 V = abs(v(xfe.outp) - v(xfe.outn)) / v(vdd)
* rshunt: the floating plates need a DC path at the operating point (see benches/offset.sp); more
* operating-point iterations and source steps: a trial's op failed with the tail at half width
.options method=gear reltol=1e-4 rshunt=1e12 itl1=1000 itl6=200
.control
set num_threads=1
save xfe.outp xfe.outn vdd bdec
* the input sources' common mode (VREF/2 from the corner's vref)
let vcm_in = @vsrcp[dc]
stop when v(bdec) gt 0.75
let lsb = 1.0 / 512
let thr_a = 0
let edge_b = 0
let c = 0
while c < 2
  if c = 0
    alterparam code = 1
    reset
    let lo = -0.004
    let hi = 0.004
    let nstep = 8
  else
    alterparam code = 0
    reset
    let lo = thr_a - 0.002
    let hi = thr_a + 0.002
    let nstep = 7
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
    destroy all
    if $dec < 0
      echo "comp_kick: no valid decision at code case $&c, vd $&mid V"
      quit 1
    end
    echo "code case $&c trial $&step: vd $&mid V, decision $dec"
    if $dec = 1
      let hi = mid
      let moved_hi = 1
    else
      let lo = mid
      let moved_lo = 1
    end
    let step = step + 1
  end
  if c = 0
    if moved_lo = 0
      echo "comp_kick: threshold of code A below the search range"
      quit 1
    end
    if moved_hi = 0
      echo "comp_kick: threshold of code A above the search range"
      quit 1
    end
    let thr_a = (lo + hi) / 2
  else
    if moved_lo = 0
      let edge_b = 1
    end
    if moved_hi = 0
      let edge_b = 1
    end
    let thr_b = (lo + hi) / 2
  end
  let c = c + 1
end
if edge_b = 1
  echo "comp_kick: the threshold of code B lies outside threshold(A) +-2 mV; kick_lsb is a lower bound"
end
let thr_msb_mv = thr_a * 1000
let thr_rev_mv = thr_b * 1000
let kick_lsb = abs(thr_a - thr_b) / lsb
echo "thr_msb_mv = $&thr_msb_mv"
echo "thr_rev_mv = $&thr_rev_mv"
echo "kick_lsb = $&kick_lsb"
.endc
.end
