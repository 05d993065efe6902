* ladse_drv bottom-plate driver
* ladse_drv_out: the output stage alone, also each dummy's driver (gates from the shared enables)
.subckt ladse_drv_out BOT SIN VG PG NG VREF VSS
+ wp=2u wn=0.65u ws=4u ls=0.13u
XMP BOT PG VREF VREF sg13_lv_pmos w={wp} l=0.13u ng=1      $ source and well on VREF: no body effect; PG = VDD holds it off
XMN BOT NG VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1        $ wn ~0.3 wp: Rn = Rp, the kick stays common mode
XMS BOT VG SIN VSS sg13_lv_nmos w={ws} l={ls} ng=1         $ sampling leg: W/L follows C, equal Ron x C
.ends ladse_drv_out

.subckt ladse_drv BOT SIN VG D EN ENB VREF VDD VSS
+ wp=2u wn=0.65u ws=4u ls=0.13u

* reference devices and sampling leg
XO BOT SIN VG PG NG VREF VSS ladse_drv_out wp={wp} wn={wn} ws={ws} ls={ls}

* PG = NAND(EN, D), skewed: P off fast, on slowly
XPGD PG D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1    $ strong pull-up, est. 4 kOhm: P off before NG moves
XPGE PG EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1  $ hold PG at VDD while EN is low
XPGN PG D ENB VSS sg13_lv_nmos w=0.15u l=0.5u ng=1    $ weak pull-down, est. 25 kOhm: switching point high

* NG = NOR(ENB, D), skewed: N off fast, on slowly
XNGD NG D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    $ strong pull-down, est. 2.5 kOhm: N off in tens of ps
XNGE NG ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ hold NG at 0 while EN is low
XNGP NG D EN VDD sg13_lv_pmos w=0.15u l=0.5u ng=1    $ weak pull-up from EN, est. 80 kOhm: switching point low
.ends ladse_drv
