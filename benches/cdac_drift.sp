* cdac_drift: a floating top plate must hold its charge; shows a simulator artefact.
* The array alone, bottom plates on ideal sources (B9 0.5 -> 1.0 V, B8 0.5 -> 0 V at
* 10 ns, the rest at 0 V), top plate on 1 TOhm to 0.5 V (drift from it < 0.1 uV).
* Prints drift_uv_300ns, the top plate's change from 100 to 400 ns.  Physically ~0;
* the kit's cap_cmim puts 55 mOhm in series with each unit, and the 1024 stiff
* branches make ngspice lose charge on the floating node at every time step
* (-4.7 uV with gear, -36 uV with trap; more with a finer step; none with the
* resistor at 10 Ohm or removed, checked outside the kit).  It scales with the
* number of steps, so long floating holds (the 15 LSB repeats) read a false drift.
VCM vcm 0 0.5
RTOP vcm top 1T
VB9 b9 0 PWL(0 0.5 10n 0.5 11n 1.0)
VB8 b8 0 PWL(0 0.5 10n 0.5 11n 0)
VR b7 0 0
XCDAC top b9 b8 b7 b7 b7 b7 b7 b7 b7 b7 b7 0 ladse_cdac
.options method=gear reltol=1e-4
.control
set num_threads=1
tran 0.1n 400n 0 0.2n
meas tran v1 find v(top) at=100n
meas tran v2 find v(top) at=400n
let drift_uv_300ns = (v2 - v1)*1e6
echo "drift_uv_300ns = $&drift_uv_300ns"
.endc
.end
