ladse_cdac group capacitances, both arrays (AC at 1 MHz, top plates at AC ground)
* the macro's two arrays, each unit its own cap_cmim (a mismatch header draws each)
XCP topp bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd 0 ladse_cdac
XCN topn bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 bnd 0 ladse_cdac
* hold every pin at the common mode; only the group under test moves
VTP topp 0 DC {vref/2}
VTN topn 0 DC {vref/2}
VBP9 bp9 0 DC {vref/2} AC 0
VBP8 bp8 0 DC {vref/2} AC 0
VBP7 bp7 0 DC {vref/2} AC 0
VBP6 bp6 0 DC {vref/2} AC 0
VBP5 bp5 0 DC {vref/2} AC 0
VBP4 bp4 0 DC {vref/2} AC 0
VBP3 bp3 0 DC {vref/2} AC 0
VBP2 bp2 0 DC {vref/2} AC 0
VBP1 bp1 0 DC {vref/2} AC 0
VBP0 bp0 0 DC {vref/2} AC 0
VBPD bpd 0 DC {vref/2} AC 0
VBN9 bn9 0 DC {vref/2} AC 0
VBN8 bn8 0 DC {vref/2} AC 0
VBN7 bn7 0 DC {vref/2} AC 0
VBN6 bn6 0 DC {vref/2} AC 0
VBN5 bn5 0 DC {vref/2} AC 0
VBN4 bn4 0 DC {vref/2} AC 0
VBN3 bn3 0 DC {vref/2} AC 0
VBN2 bn2 0 DC {vref/2} AC 0
VBN1 bn1 0 DC {vref/2} AC 0
VBN0 bn0 0 DC {vref/2} AC 0
VBND bnd 0 DC {vref/2} AC 0
.control
set num_threads=1
* C = Im(I(top)) / (2 pi f): the bottom plates' wire loads to VSS carry none of it
* group B9
alter @vbp9[acmag] = 1
alter @vbn9[acmag] = 1
ac lin 1 1e6 1e6
let c_p9_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n9_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p9_ff = $&c_p9_ff"
echo "c_n9_ff = $&c_n9_ff"
* group B8
alter @vbp9[acmag] = 0
alter @vbn9[acmag] = 0
alter @vbp8[acmag] = 1
alter @vbn8[acmag] = 1
ac lin 1 1e6 1e6
let c_p8_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n8_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p8_ff = $&c_p8_ff"
echo "c_n8_ff = $&c_n8_ff"
* group B7
alter @vbp8[acmag] = 0
alter @vbn8[acmag] = 0
alter @vbp7[acmag] = 1
alter @vbn7[acmag] = 1
ac lin 1 1e6 1e6
let c_p7_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n7_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p7_ff = $&c_p7_ff"
echo "c_n7_ff = $&c_n7_ff"
* group B6
alter @vbp7[acmag] = 0
alter @vbn7[acmag] = 0
alter @vbp6[acmag] = 1
alter @vbn6[acmag] = 1
ac lin 1 1e6 1e6
let c_p6_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n6_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p6_ff = $&c_p6_ff"
echo "c_n6_ff = $&c_n6_ff"
* group B5
alter @vbp6[acmag] = 0
alter @vbn6[acmag] = 0
alter @vbp5[acmag] = 1
alter @vbn5[acmag] = 1
ac lin 1 1e6 1e6
let c_p5_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n5_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p5_ff = $&c_p5_ff"
echo "c_n5_ff = $&c_n5_ff"
* group B4
alter @vbp5[acmag] = 0
alter @vbn5[acmag] = 0
alter @vbp4[acmag] = 1
alter @vbn4[acmag] = 1
ac lin 1 1e6 1e6
let c_p4_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n4_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p4_ff = $&c_p4_ff"
echo "c_n4_ff = $&c_n4_ff"
* group B3
alter @vbp4[acmag] = 0
alter @vbn4[acmag] = 0
alter @vbp3[acmag] = 1
alter @vbn3[acmag] = 1
ac lin 1 1e6 1e6
let c_p3_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n3_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p3_ff = $&c_p3_ff"
echo "c_n3_ff = $&c_n3_ff"
* group B2
alter @vbp3[acmag] = 0
alter @vbn3[acmag] = 0
alter @vbp2[acmag] = 1
alter @vbn2[acmag] = 1
ac lin 1 1e6 1e6
let c_p2_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n2_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p2_ff = $&c_p2_ff"
echo "c_n2_ff = $&c_n2_ff"
* group B1
alter @vbp2[acmag] = 0
alter @vbn2[acmag] = 0
alter @vbp1[acmag] = 1
alter @vbn1[acmag] = 1
ac lin 1 1e6 1e6
let c_p1_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n1_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p1_ff = $&c_p1_ff"
echo "c_n1_ff = $&c_n1_ff"
* group B0
alter @vbp1[acmag] = 0
alter @vbn1[acmag] = 0
alter @vbp0[acmag] = 1
alter @vbn0[acmag] = 1
ac lin 1 1e6 1e6
let c_p0_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_n0_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_p0_ff = $&c_p0_ff"
echo "c_n0_ff = $&c_n0_ff"
* group BD, the dummy
alter @vbp0[acmag] = 0
alter @vbn0[acmag] = 0
alter @vbpd[acmag] = 1
alter @vbnd[acmag] = 1
ac lin 1 1e6 1e6
let c_pd_ff = imag(i(vtp)) / (2*pi*1e6) * 1e15
let c_nd_ff = imag(i(vtn)) / (2*pi*1e6) * 1e15
echo "c_pd_ff = $&c_pd_ff"
echo "c_nd_ff = $&c_nd_ff"
.endc
.end
