Ladse offset: input-referred offset of the front end (sampling switches, comparator), bisection, as in a conversion
* start the clock at rising 6: the earlier edges moved the held input by < 6 uV
.param tclk0 = 957.5n
.include frontend.inc
VD9 dg9 0 {vdd}
VDR dgr 0 0
XFE vinp vinn vcm vref clk tt ti en cen dg9 dgr cmp vdd 0 ladse_fe2
* step at most 0.2 ns for 16 ns from falling edge 6: a longer gear step damps the latch's regeneration
VBRK brk 0 PULSE(0 1 1036n 0.2n 0.2n 0.2n 0.8n 20)
RBRK brk 0 1meg
* halt on the decision: |OUTP - OUTN| / VDD, no load
BDEC bdec 0 V = abs(v(xfe.outp) - v(xfe.outn)) / v(vdd)

* rshunt: the floating plates leave the operating point singular; ~60 GOhm a top plate here,
* under 5 uV of common mode over a trial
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
  * back to the constants plot, where lo, hi, mid and step live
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
