# extracted ladse_comp, sixth cut (4fc9b74), as signoff supplied it to comp_noise (run build/c0n)
## wire (aF, Magic's coupling capacitors), by neighbour
| DP to | aF | DN to | aF |
|---|---|---|---|
| VSS | 537.7 | VSS | 553.6 |
| dn | 432.7 | dp | 432.7 |
| INN | 152.8 | INP | 157.2 |
| VDD | 106.8 | VDD | 108.4 |
| xs1_s | 79.2 | xs1_s | 59.6 |
| clkd | 63.4 | clkd | 63.2 |
| xn | 32.6 | xp | 33.1 |
| INP | 29.8 | INN | 23.7 |
| CLK | 7.6 | CLK | 6.9 |
| xp | 5.5 | xn | 5.7 |
| clkb | 2.4 | clkb | 1.8 |
| yn | 1.1 | yp | 1.1 |
| all | 1451.3 | all | 1446.9 |
| all but DN | 1018.7 | all but DP | 1014.2 |
## devices with a terminal on D (extracted geometry)
- sensing MR3/MR4 (gate): X0 sg13_lv_nmos w=0.4u l=0.5u, g on DP
- input pair XM1/XM2: X4 sg13_lv_nmos w=0.5u l=6u, s on DN as=0.17p ps=1.68u
- input pair XM1/XM2: X7 sg13_lv_nmos w=0.5u l=6u, s on DP as=0.17p ps=1.68u
- input pair XM1/XM2: X10 sg13_lv_nmos w=0.5u l=6u, d on DP ad=0.17p pd=1.68u
- input pair XM1/XM2: X14 sg13_lv_nmos w=0.5u l=6u, d on DN ad=0.17p pd=1.68u
- precharge MR1/MR2: X26 sg13_lv_pmos w=0.15u l=0.13u, s on DP as=0.1005p ps=1.34u
- precharge MR1/MR2: X27 sg13_lv_pmos w=0.15u l=0.13u, d on DN ad=0.1005p pd=1.34u
- sensing MR3/MR4 (gate): X28 sg13_lv_nmos w=0.4u l=0.5u, g on DN
## tt: D at 0.94 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 889.5 | 889.5 |
| input pair XM1/XM2: of which junction | 304.3 | 304.3 |
| precharge MR1/MR2 | 168.7 | 168.7 |
| precharge MR1/MR2: of which junction | 117.3 | 117.3 |
| sensing MR3/MR4 (gate) | 2496.5 | 2496.6 |
| devices, all (no wires) | 3552.6 | 3552.6 |
| wire, all but the other D (netlist) | 1018.7 | 1014.2 |
| wire (AC: whole less no wires) | 1008.8 | 1004.5 |
| whole, common mode (C_D) | 4561.5 | 4557.1 |
| DP alone driven; DP to DN | 4981.4 | 421.6 |
## slow_cold: D at 0.88 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 885.3 | 885.3 |
| input pair XM1/XM2: of which junction | 325.3 | 325.3 |
| precharge MR1/MR2 | 178.1 | 178.1 |
| precharge MR1/MR2: of which junction | 126.6 | 126.6 |
| sensing MR3/MR4 (gate) | 2425.6 | 2425.6 |
| devices, all (no wires) | 3488.0 | 3488.0 |
| wire, all but the other D (netlist) | 1018.7 | 1014.2 |
| wire (AC: whole less no wires) | 1009.9 | 1005.5 |
| whole, common mode (C_D) | 4497.8 | 4493.5 |
| DP alone driven; DP to DN | 4922.1 | 425.7 |
## fast_hot: D at 1.00 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 907.6 | 907.7 |
| input pair XM1/XM2: of which junction | 286.6 | 286.6 |
| precharge MR1/MR2 | 161.7 | 161.7 |
| precharge MR1/MR2: of which junction | 110.0 | 110.0 |
| sensing MR3/MR4 (gate) | 2570.5 | 2570.6 |
| devices, all (no wires) | 3635.2 | 3635.2 |
| wire, all but the other D (netlist) | 1018.7 | 1014.2 |
| wire (AC: whole less no wires) | 1008.4 | 1004.1 |
| whole, common mode (C_D) | 4643.6 | 4639.3 |
| DP alone driven; DP to DN | 5060.6 | 418.7 |
