# build/extracted/ladse_comp.spice (tenth cut, the redesigned comparator, layout/ladse_fe.py at 32c6791)
## wire (aF, Magic's coupling capacitors), by neighbour
| DP to | aF | DN to | aF |
|---|---|---|---|
| VSS | 530.0 | VSS | 541.8 |
| dn | 436.7 | dp | 436.7 |
| INN | 145.6 | INP | 149.6 |
| VDD | 106.9 | VDD | 108.4 |
| xs1_s | 76.2 | xs1_s | 57.9 |
| clkd | 63.0 | clkd | 62.6 |
| xn | 32.8 | xp | 33.2 |
| INP | 24.8 | INN | 20.1 |
| CLK | 7.2 | CLK | 7.9 |
| xp | 5.5 | xn | 5.6 |
| clkb | 2.4 | clkb | 1.8 |
| yn | 1.1 | yp | 1.1 |
| all | 1432.3 | all | 1426.6 |
| all but DN | 995.5 | all but DP | 989.9 |
## devices with a terminal on D (extracted geometry)
- sensing MR3/MR4 (gate): X0 sg13_lv_nmos w=0.4u l=0.5u, g on DP
- input pair XM1/XM2: X7 sg13_lv_nmos w=0.5u l=6u, s on DN as=0.17p ps=1.68u
- input pair XM1/XM2: X11 sg13_lv_nmos w=0.5u l=6u, s on DP as=0.17p ps=1.68u
- input pair XM1/XM2: X16 sg13_lv_nmos w=0.5u l=6u, d on DP ad=0.17p pd=1.68u
- input pair XM1/XM2: X21 sg13_lv_nmos w=0.5u l=6u, d on DN ad=0.17p pd=1.68u
- precharge MR1/MR2: X43 sg13_lv_pmos w=0.15u l=0.13u, s on DP as=0.1005p ps=1.34u
- precharge MR1/MR2: X44 sg13_lv_pmos w=0.15u l=0.13u, d on DN ad=0.1005p pd=1.34u
- sensing MR3/MR4 (gate): X45 sg13_lv_nmos w=0.4u l=0.5u, g on DN
## tt: D at 0.94 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 1348.6 | 1348.6 |
| input pair XM1/XM2: of which junction | 304.3 | 304.3 |
| precharge MR1/MR2 | 168.7 | 168.7 |
| precharge MR1/MR2: of which junction | 117.3 | 117.3 |
| sensing MR3/MR4 (gate) | 2496.5 | 2496.6 |
| devices, all (no wires) | 3924.2 | 3924.2 |
| wire, all but the other D (netlist) | 995.5 | 989.9 |
| wire (AC: whole less no wires) | 972.1 | 966.6 |
| whole, common mode (C_D) | 4896.3 | 4890.8 |
| DP alone driven; DP to DN | 5133.0 | 242.7 |
## slow_cold: D at 0.88 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 1039.4 | 1039.4 |
| input pair XM1/XM2: of which junction | 325.3 | 325.3 |
| precharge MR1/MR2 | 178.1 | 178.1 |
| precharge MR1/MR2: of which junction | 126.6 | 126.6 |
| sensing MR3/MR4 (gate) | 2425.6 | 2425.6 |
| devices, all (no wires) | 3617.7 | 3617.7 |
| wire, all but the other D (netlist) | 995.5 | 989.9 |
| wire (AC: whole less no wires) | 976.5 | 970.9 |
| whole, common mode (C_D) | 4594.2 | 4588.6 |
| DP alone driven; DP to DN | 4959.7 | 368.9 |
## fast_hot: D at 1.00 V, CLK high, INP = INN = 0.5 V; AC at 1 MHz (aF)
| part | DP | DN |
|---|---|---|
| input pair XM1/XM2 | 1604.3 | 1604.4 |
| input pair XM1/XM2: of which junction | 286.6 | 286.6 |
| precharge MR1/MR2 | 161.7 | 161.7 |
| precharge MR1/MR2: of which junction | 110.0 | 110.0 |
| sensing MR3/MR4 (gate) | 2570.6 | 2570.6 |
| devices, all (no wires) | 4185.8 | 4185.8 |
| wire, all but the other D (netlist) | 995.5 | 989.9 |
| wire (AC: whole less no wires) | 977.2 | 971.7 |
| whole, common mode (C_D) | 5162.9 | 5157.5 |
| DP alone driven; DP to DN | 5296.0 | 140.9 |
