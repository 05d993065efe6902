* ladse_bootsw: gate-bootstrapped NMOS sampling switch (Abo-Gray style), IHP SG13G2 lv devices.
* Pins: VIN  switch input (0..1.0 V through 1 kOhm, or VCM for the two top-plate switches)
*       VOUT switch output (the common bottom-plate node, or a top plate)
*       VG   bootstrapped gate of the main switch; in the macro it also drives the 11 group legs
*       TRK  high = track (switch on), low = hold (switch off); from a kit standard cell
*       VDD, VSS supplies (1.08..1.32 V)
* Hold (TRK low, and so power-down): MN_CB ties CB to VSS and MP_CT (gate VG = VSS) ties CT to
*   VDD: a static path keeps the boot capacitor at VDD however long the hold lasts. VG is held at
*   VSS through MN_PROT and MN_PD; G3 sits at VDD (MP_G3), so MP_TOP is off.
* Track (TRK high): MN_KICK pulls G3 to CB (still held at VSS), MP_TOP puts CT on VG; about
*   0.5 ns later MN_CB lets CB go and MN_BIN puts VIN on CB, so VG = VIN + VDD*Cb/(Cb+Cp) and the
*   switch's Vgs (about 0.85 VDD) does not depend on VIN.
* Reliability: in track and in hold no gate-source, gate-drain or drain-source of any device sees
*   more than VDD (MN_PROT, with PD held at VDD by MP_PD, and MP_TOP, MP_CT with their wells on
*   CT take the VIN+VDD node). Gate-to-bulk of the NMOS under inversion (MN_SW, MN_BIN, MN_G3,
*   legs) and MN_PROT's drain junction see VIN+VDD: channel or junction, not oxide, as in the
*   classic circuit. Known exception: for about 0.1 ns as the switch opens, MN_PROT (conducting)
*   sees up to VIN+VDD-0.5 V drain-source, as the classic protect device does.
.subckt ladse_bootsw VIN VOUT VG TRK VDD VSS
* --- main switch -----------------------------------------------------------------------------
* w=4u l=0.13u: Ron 533 Ohm worst (VIN = 1.0 V, body effect) at ss/1.08 V/-40 C against the
* 700 Ohm budget; no larger, so its injected charge stays small. l=0.13u is also the least
* leaky length (the halo raises Vt at minimum length: l=0.18u leaks 3x more at ff/125 C).
XMN_SW   VOUT VG VIN VSS  sg13_lv_nmos w=4u   l=0.13u ng=2
* --- boot capacitor: 4 x (8u x 8u) cap_cmim = 390 fF at tt ----------------------------------------
* gate load on VG: MN_SW 4u + legs 11 x 2u + MN_BIN, MN_G3, MP_CT gates, MP_TOP/MN_PROT drains
* and wiring: about 55 fF, so Cb is about 7x its load (Vgs = 0.85..0.88 VDD in track)
XCB1 CT CB cap_cmim w=8u l=8u
XCB2 CT CB cap_cmim w=8u l=8u
XCB3 CT CB cap_cmim w=8u l=8u
XCB4 CT CB cap_cmim w=8u l=8u
* --- TRK inverter: TRKB high in hold (MN_PD on, MP_PD off) -------------------------------------
* drives MN_PD and MP_PD gates (about 2 fF): minimum inverter, PMOS 2x for balanced edges
XMP_INV  TRKB TRK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMN_INV  TRKB TRK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- TRKD (MN_CB's gate): falls about 0.5 ns after TRK rises, rises gently after TRK falls ------
* At track start MN_CB must hold CB at VSS while MP_TOP first charges VG: a floating CB was
* dragged 0.3-0.5 V below VSS by that charge sharing (MN_KICK overstressed, VIN pulled negative).
* delay: minimum inverter whose pull-down is starved by MN_DS (l=4u, gate at VDD: no input
* coupling onto TN) into TN's 2 fF MIM (CTN); then a minimum inverter (TD)
XMP_DA   TN TRK VDD VDD   sg13_lv_pmos w=0.15u l=0.13u ng=1
XMN_DA   TN TRK NS VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
XMN_DS   NS VDD VSS VSS   sg13_lv_nmos w=0.15u l=4u ng=1
XCTN     TN VSS cap_cmim w=1.145u l=1.145u   $ 1.145u: the kit's least MIM area is 1.30 um2 (MIM.f)
XMP_DB   TD TN VDD VDD    sg13_lv_pmos w=0.3u l=0.13u ng=1
XMN_DB   TD TN VSS VSS    sg13_lv_nmos w=0.15u l=0.13u ng=1
* inverter TD -> TRKD (drives MN_CB, about 3 fF): the weak PMOS (0.15u/0.5u) turns MN_CB on
* gently in hold, so pulling CB down while MN_BIN is still on kicks the VIN source little
* (29 mV at tt, against 234 mV with a minimum PMOS)
XMP_NA   TRKD TD VDD VDD  sg13_lv_pmos w=0.15u l=0.5u ng=1
XMN_NA   TRKD TD VSS VSS  sg13_lv_nmos w=0.3u l=0.13u ng=1
* --- static charge path in hold ---------------------------------------------------------------
* MN_CB: CB to VSS while TRKD is high; 2u so CB stays within 60 mV of VSS while VG is charged
XMN_CB   CB TRKD VSS VSS  sg13_lv_nmos w=2u   l=0.13u ng=1
* MP_CT: CT to VDD while VG is low (hold); off in track (gate VG = CT); well on CT as CT rises to
* VIN+VDD; 0.5u refills Cb (tau about 1.5 ns) long before the 4.4 us hold ends
XMP_CT   CT VG VDD CT     sg13_lv_pmos w=0.5u l=0.13u ng=1
* --- bootstrap devices in track --------------------------------------------------------------
* MP_TOP: CT to VG; moves the gate charge (about 55 fF x 1 V) in about 0.5 ns; well on CT
XMP_TOP  VG G3 CT CT      sg13_lv_pmos w=2u   l=0.13u ng=1
* MN_BIN: VIN to CB (gate VG, so its Vgs is also the boosted one); 1u settles CB within ns
XMN_BIN  CB VG VIN VSS    sg13_lv_nmos w=1u   l=0.13u ng=1
* MN_KICK: pulls G3 to CB at track start; weak (0.15u/0.5u) so VG rises in about 0.4 ns and
* MN_CB can sink the charging current (a strong kick dragged CB below VSS)
XMN_KICK G3 TRK CB VSS    sg13_lv_nmos w=0.15u l=0.5u ng=1
* MN_G3: keeps G3 at CB (= VIN) through the track, also for VIN near VDD where MN_KICK is off
XMN_G3   G3 VG CB VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1
* MP_G3: G3 to VDD in hold, so MP_TOP is off (CT = VDD)
XMP_G3   G3 TRK VDD VDD   sg13_lv_pmos w=0.5u l=0.13u ng=1
* --- turn-off path: VG to VSS in hold ---------------------------------------------------------
* MN_PROT (gate VDD) keeps MN_PD's drain at or below VDD while VG = VIN+VDD. MN_PROT 4x stronger
* than MN_PD, so PD falls less while VG is still high (turn-off peak across MN_PROT 1.55 V at tt,
* against 1.70 V with equal 2u devices); VG still falls in about 0.3 ns
XMN_PROT VG VDD PD VSS    sg13_lv_nmos w=4u   l=0.13u ng=2
XMN_PD   PD TRKB VSS VSS  sg13_lv_nmos w=1u   l=0.13u ng=1
* MP_PD holds PD at VDD in track, so MN_PROT sees VG-VDD (about VIN) across it, not VIN+Vt
* (PD left floating only leaks up to 0.7..1.0 V at tt, so MN_PROT saw about VIN+Vt in track)
XMP_PD   PD TRKB VDD VDD  sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends ladse_bootsw
