* cdac_drift: a floating top plate's drift, a simulator artefact
VCM vcm 0 0.5
* 1 TOhm: drift from it < 0.1 uV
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
