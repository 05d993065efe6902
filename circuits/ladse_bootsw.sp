* ladse_bootsw bootstrapped sampling switch
.subckt ladse_bootsw VIN VOUT VG TRK VDD VSS
* main switch
XMN_SW   VOUT VG VIN VSS  sg13_lv_nmos w=4u   l=0.13u ng=2 $ Ron 533 Ohm worst against 700; no larger (injection); 0.13u leaks least

* boot capacitor: 4 x 8u x 8u, 390 fF, ~7x its 55 fF gate load
XCB1 CT CB cap_cmim w=8u l=8u
XCB2 CT CB cap_cmim w=8u l=8u
XCB3 CT CB cap_cmim w=8u l=8u
XCB4 CT CB cap_cmim w=8u l=8u

* invert TRK: TRKB high in hold
XMP_INV  TRKB TRK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 $ minimum, PMOS 2x: ~2 fF of gates
XMN_INV  TRKB TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* delay TRK into TRKD: falls ~0.5 ns after TRK rises, so MN_CB holds CB while VG first charges
* (a floating CB was dragged 0.3-0.5 V below VSS)
XMP_DA   TN TRK VDD VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN_DA   TN TRK NS VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN_DS   NS VDD VSS VSS   sg13_lv_nmos w=0.15u l=4u ng=1   $ starves the pull-down; gate at VDD: no coupling onto TN
XCTN     TN VSS cap_cmim w=1.145u l=1.145u                   $ 1.145u: the kit's least MIM area is 1.30 um2 (MIM.f)
XMP_DB   TD TN VDD VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_DB   TD TN VSS VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP_NA   TRKD TD VDD VDD  sg13_lv_pmos w=0.15u l=0.5u ng=1   $ weak: MN_CB on gently, VIN kicked 29 mV (234 at minimum)
XMN_NA   TRKD TD VSS VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1

* hold: charge the boot capacitor to VDD by a static path
XMN_CB   CB TRKD VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1   $ CB within 60 mV of VSS while VG charges
XMP_CT   CT VG VDD CT     sg13_lv_pmos w=0.5u l=0.13u ng=1   $ refills Cb, tau ~1.5 ns; well on CT (rises to VIN+VDD)

* track: put CT on VG and VIN on CB
XMP_TOP  VG G3 CT CT      sg13_lv_pmos w=2u   l=0.13u ng=1   $ moves ~55 fF x 1 V in ~0.5 ns; well on CT
XMN_BIN  CB VG VIN VSS    sg13_lv_nmos w=1u   l=0.13u ng=1   $ settles CB within ns
XMN_KICK G3 TRK CB VSS    sg13_lv_nmos w=0.15u l=0.5u ng=1   $ weak: VG rises in ~0.4 ns, MN_CB sinks it
XMN_G3   G3 VG CB VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1   $ holds G3 at CB, also for VIN near VDD
XMP_G3   G3 TRK VDD VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1   $ G3 to VDD in hold: MP_TOP off

* turn off: VG to VSS in hold
XMN_PROT VG VDD PD VSS    sg13_lv_nmos w=4u   l=0.13u ng=2   $ keeps PD <= VDD; 4x MN_PD: 1.55 V peak against 1.70
XMN_PD   PD TRKB VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1   $ VG falls in ~0.3 ns
XMP_PD   PD TRKB VDD VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1   $ PD at VDD in track, so MN_PROT sees ~VIN, not VIN+Vt
.ends ladse_bootsw
